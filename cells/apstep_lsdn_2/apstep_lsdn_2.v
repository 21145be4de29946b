// apstep_lsdn_2 - behavioural model of the apstep row-cell down level shifter, drive 2
// (3.3 V -> 1.2 V core, IHP SG13G2, one CoreSite row). X follows A (non-inverting).
// The cell has no IOVDD pin: A swings 0..3.3 V into a thick-oxide input stage on VDD.
//
// Plain variant (default): logic only, ports A X.
// Power-aware variant (compile with +define+APSTEP_POWER_PINS, or -DAPSTEP_POWER_PINS):
// ports A X VDD VSS, the order of the cell's CDL. X is a known level only while
// VDD = 1 and VSS = 0; otherwise X. An input that is X or Z gives X.
// (* apstep_signal_level *): the level each signal swings to (A: IOVDD, 3.3 V, a level
// of the library's voltage_map, not a pin of this cell; X: VDD, 1.2 V).
// Checked against ngspice on the extracted layout at tt, ss and ff by
// tests/integration/test_views_logic.py.
`timescale 1ns / 1ps
// USE_POWER_PINS, the define the open flows and the sky130 cell models use,
// asks for the power-aware variant too.
`ifdef USE_POWER_PINS
`ifndef APSTEP_POWER_PINS
`define APSTEP_POWER_PINS
`endif
`endif
`celldefine
module apstep_lsdn_2 (
    (* apstep_signal_level = "IOVDD" *) input  wire A,
    (* apstep_signal_level = "VDD" *)   output wire X
`ifdef APSTEP_POWER_PINS
    ,
    input  wire VDD,
    input  wire VSS
`endif
);
  wire a_level = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
`ifdef APSTEP_POWER_PINS
  wire on = (VDD === 1'b1) && (VSS === 1'b0);
  assign X = on ? a_level : 1'bx;
`else
  assign X = a_level;
`endif
endmodule
`endcelldefine
