# test_seq constraints

set period 100.0
create_clock -name PH2 -period $period [get_ports PH2]
set_clock_uncertainty -setup 0.2 [get_clocks PH2]
set_clock_uncertainty -hold 0.05 [get_clocks PH2]

# Derate cells and nets early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN TEST}]
set_load 0.01 [all_outputs]

# EN and TEST are asynchronous and enter through two-flop synchronisers.
# Their bounds keep the first stage's setup and hold checks in place.
set_input_delay -clock PH2 -max 20.0 [get_ports {EN TEST}]
set_input_delay -clock PH2 -min 0.0 [get_ports {EN TEST}]

# HOLD and F must settle within the PH2 window (46.8 ns high) less clkgen's
# smallest non-overlap gap (2.63 ns, ss_cold), because a HOLD that falls after
# PH2 keeps P2 high into the next PH1 and holds P1 off.
set ph2_high 46.8
set phase_gap 2.63
set_output_delay -clock PH2 -max [expr {$period - $ph2_high + $phase_gap}] [all_outputs]
set_output_delay -clock PH2 -min 0.0 [all_outputs]
