// apstep_ls_iso - behavioural model of the isolation-clamped cross-coupled up level
// shifter (1.2 V core -> 3.3 V I/O, IHP SG13G2). X = A while ISO = 0; ISO = 1 (a 3.3 V
// control) clamps X to 0 whatever A and the core supply do.
//
// Plain variant (default): logic only, ports A X ISO.
// Power-aware variant (compile with +define+APSTEP_POWER_PINS, or -DAPSTEP_POWER_PINS):
// ports A X ISO VDD IOVDD VSS, the order of the lab's CDL. With the output domain up
// (IOVDD = 1, VSS = 0): ISO = 1 gives X = 0 even with VDD off or A unknown (the point
// of the clamp); ISO = 0 needs VDD = 1 for X = A. Otherwise X. An input that is X or Z
// gives X where it matters. Checked against ngspice on the extracted layout at tt and
// ss by tests/integration/test_views_logic.py.
`timescale 1ns / 1ps
// USE_POWER_PINS, the define the open flows and the sky130 cell models use,
// asks for the power-aware variant too.
`ifdef USE_POWER_PINS
`ifndef APSTEP_POWER_PINS
`define APSTEP_POWER_PINS
`endif
`endif
`celldefine
module apstep_ls_iso (
    input  wire A,
    output wire X,
    input  wire ISO
`ifdef APSTEP_POWER_PINS
    ,
    input  wire VDD,
    input  wire IOVDD,
    input  wire VSS
`endif
);
  wire a_level = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
  wire shifted = (ISO === 1'b1) ? 1'b0 : (ISO === 1'b0) ? a_level : (a_level === 1'b0) ? 1'b0 : 1'bx;
`ifdef APSTEP_POWER_PINS
  wire out_on = (IOVDD === 1'b1) && (VSS === 1'b0);
  wire in_on  = (VDD === 1'b1);
  assign X = !out_on ? 1'bx : (ISO === 1'b1) ? 1'b0 : in_on ? shifted : 1'bx;
`else
  assign X = shifted;
`endif
endmodule
`endcelldefine
