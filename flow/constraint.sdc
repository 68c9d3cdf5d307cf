# lo_align_ctrl beside the calibration core

set clk_period 2.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
# OpenSTA takes one of -early and -late for each command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The core's own inputs are a few um of gate each. Every trim bit switches 2 x 2^k units of
# 2.5 um and every coarse bit 4 um units in one or two phase-shifter stages, so the wide bits
# carry most of the load. We take 1.7 fF per um of gate (kit nMOS at l = 0.13 um) and 20 fF of
# wire, about 100 um from the controller to the core and the banks.
set gate_pf_per_um 0.0017
set wire_pf 0.020
set gate_width_um {
    swap 9  hold_a 3  hold_b 3  strobe 1.5  cal_en 4  done 0
    trim[0] 5  trim[1] 10  trim[2] 20  trim[3] 40  trim[4] 80
    coarse_eff[0] 8  coarse_eff[1] 16  coarse_eff[2] 32  coarse_eff[3] 64
}
foreach {port width} $gate_width_um {
    set_load [expr {$wire_pf + $width * $gate_pf_per_um}] [get_ports $port]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk reset_n enable coarse[*]}]
# dec comes from the comparator's output inverter (0.5 um nMOS, 1 um pMOS), a little weaker than inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]

# Asynchronous inputs
# reset_n, enable and coarse each enter a two-flop synchroniser, so we drop their hold and
# removal checks and keep one period as a bound on the wiring to the first stage. coarse_eff
# only follows two equal samples of the bus, so a skew between its bits costs a clock at most.
set async_inputs [get_ports {reset_n enable coarse[*]}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Corner
# A session that loads one corner alone names it in TIMING_CORNER. The flow repairs both corners
# in one session, so it takes the slow corner's external delays for both.
set corner slow
if {[info exists ::env(TIMING_CORNER)]} {
    set corner $::env(TIMING_CORNER)
}

# Core timing lines
# The core sequences its holds, swap network and comparator from these edges, so every one of
# them must reach it within core_budget of the clock edge at the clk port. That is what the
# clock tree, a flop and a port buffer take at each corner.
set core_budget [dict get {slow 0.9 fast 0.5} $corner]
set core_lines [get_ports {swap hold_a hold_b strobe cal_en}]
set_output_delay -max [expr {$clk_period - $core_budget}] -clock clk $core_lines
set_output_delay -min 0 -clock clk $core_lines

# Comparator decision
# dec follows strobe at the core by the core's strobe driver (four inverters and a NAND, from
# ngspice) and the comparator, which resolves within 1.0 ns at the slow corner. We take no
# faster a comparator at the fast corner. The controller takes dec on the second edge after
# strobe rises, and dec then holds until strobe rises again, so its path gets two periods.
set strobe_driver [dict get {slow 0.26 fast 0.12} $corner]
set comparator_resolve 1.0
set_input_delay -max [expr {$core_budget + $strobe_driver + $comparator_resolve}] -clock clk \
    [get_ports dec]
set_input_delay -min $strobe_driver -clock clk [get_ports dec]
set_multicycle_path -setup 2 -from [get_ports dec]
set_multicycle_path -hold 1 -from [get_ports dec]

# Trim and coarse lines
# The phase shifter settles over the clocks before hold A closes, so one period is enough.
set_output_delay -max 0 -clock clk [get_ports {trim[*] coarse_eff[*] done}]
set_output_delay -min 0 -clock clk [get_ports {trim[*] coarse_eff[*] done}]
