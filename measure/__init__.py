"""Measurements and studies (layer 3 of docs/layers.json): what apstep measures of its cells
with the tools of flow/ (the cells report, the VDDL sweep, Monte Carlo, drive sweeps) and the
one set of metrics they and the grader share (metrics.py). Never imports the grader: the lab
references and the kit's cell that the grader measured come in as data
(`python3 -m grader.subjects --json FILE`)."""
