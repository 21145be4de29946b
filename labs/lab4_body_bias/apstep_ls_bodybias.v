// apstep_ls_bodybias - behavioural model of the body-biased up level shifter (LSBB)
// (1.2 V core -> 3.3 V I/O, IHP SG13G2). X follows A (non-inverting).
//
// Plain variant (default): logic only, ports A X.
// Power-aware variant (compile with +define+APSTEP_POWER_PINS, or -DAPSTEP_POWER_PINS):
// ports A X VDD IOVDD VSS, the order of the lab's CDL. X is a known level only while
// IOVDD = 1 and VSS = 0 (the output domain) and VDD = 1 (the input domain); otherwise X.
// An input that is X or Z gives X. Checked against ngspice on the extracted layout at
// tt and ss by tests/integration/test_views_logic.py.
`timescale 1ns / 1ps
// USE_POWER_PINS, the define the open flows and the sky130 cell models use,
// asks for the power-aware variant too.
`ifdef USE_POWER_PINS
`ifndef APSTEP_POWER_PINS
`define APSTEP_POWER_PINS
`endif
`endif
`celldefine
module apstep_ls_bodybias (
    input  wire A,
    output wire X
`ifdef APSTEP_POWER_PINS
    ,
    input  wire VDD,
    input  wire IOVDD,
    input  wire VSS
`endif
);
  wire a_level = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
`ifdef APSTEP_POWER_PINS
  wire out_on = (IOVDD === 1'b1) && (VSS === 1'b0);
  wire in_on  = (VDD === 1'b1);
  assign X = (out_on && in_on) ? a_level : 1'bx;
`else
  assign X = a_level;
`endif
endmodule
`endcelldefine
