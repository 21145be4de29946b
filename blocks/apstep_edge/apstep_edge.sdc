# apstep_edge: one 1.2 V core clock; the 3.3 V pins are timed against it through
# the level shifters (inputs through apstep_lsdn_*, outputs through apstep_lsup*); the
# VDDL-domain inputs through apstep_lswr_*.
current_design apstep_edge
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set hv_in  [get_ports {rst_n_hv en_hv load_hv seed_hv[*] iso_hv[*]}]
set_input_delay  2.0 -clock clk $hv_in
set_output_delay 2.0 -clock clk [get_ports {out_hv[*]}]
set_input_transition 0.2 $hv_in
set lv_in [get_ports {tap_lv[*]}]
set_input_delay  2.0 -clock clk $lv_in
set_input_transition 0.2 $lv_in
set_load 0.01 [get_ports {out_hv[*]}]
