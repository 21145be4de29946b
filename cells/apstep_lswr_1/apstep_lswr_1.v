// apstep_lswr_1 - behavioural model of the apstep wide-range core level shifter, drive 1
// (A in a VDDL domain, 0.4 .. 1.32 V -> X in VDD, thin oxide, IHP SG13G2, one CoreSite
// row). X follows A (non-inverting).
//
// Plain variant (default): logic only, ports A X.
// Power-aware variant (compile with +define+APSTEP_POWER_PINS, or -DAPSTEP_POWER_PINS):
// ports A X VDD VDDL VSS, the order of the cell's CDL. X follows A while VDD = 1,
// VDDL = 1 and VSS = 0. With VDD on and VDDL off (0) and A = 0 (a driver in the VDDL
// domain has no supply to drive A high) the cell holds X = 0 (measured by the power-
// sequencing bench of reports/widerange_study.md). Otherwise X. An input that is X or Z
// gives X.
// (* apstep_signal_level *): the supply each signal swings to (A: VDDL; X: VDD); the
// Liberty's input_signal_level / related_power_pin are read from it.
// Checked against ngspice on the extracted layout at the cell's operating points by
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
module apstep_lswr_1 (
    (* apstep_signal_level = "VDDL" *) input  wire A,
    (* apstep_signal_level = "VDD" *)  output wire X
`ifdef APSTEP_POWER_PINS
    ,
    input  wire VDD,
    input  wire VDDL,
    input  wire VSS
`endif
);
  wire a_level = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
`ifdef APSTEP_POWER_PINS
  wire out_on = (VDD === 1'b1) && (VSS === 1'b0);
  assign X = !out_on ? 1'bx : (VDDL === 1'b1) ? a_level : (VDDL === 1'b0 && A === 1'b0) ? 1'b0 : 1'bx;
`else
  assign X = a_level;
`endif
endmodule
`endcelldefine
