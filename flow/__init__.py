"""apstep's tool glue: KLayout Python (klayout/), Magic (magic/), netgen (netgen/),
SPICE benches (spice/), view generation (views/), and the one description of
the kit every part reads (kit.py), coded faults (errors.py) and one logger per
module, apstep.flow.<tool>.<module> (log.py)."""
