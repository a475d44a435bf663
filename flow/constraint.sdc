# mikshape_ctrl constraints
current_design mikshape_ctrl

set period 10.0
set half_period [expr {$period / 2.0}]

# Interface bounds after the launching edge (ns)
set array_bound 2.3
set comparator_clock_bound 1.05
set phase_bound 2.45
set code_bound $phase_bound

# Comparator decision after its clock, output latch included (ns)
set decision_max 2.3
set decision_min 0.3

# Clock
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set array_ports [get_ports {up1[*] dn1[*] up2[*] dn2[*]}]
set comparator_clock_ports [get_ports {clk_comp1 clk_comp2}]
set phase_ports [get_ports {top1 trk1 amp top2 trk2}]
set code_ports [get_ports {dout[*] dvalid}]
set comparator_ports [get_ports {comp1 comp2}]
set bench_ports {}
foreach port [all_inputs -no_clocks] {
  if {[lsearch -exact {comp1 comp2} [get_full_name $port]] < 0} {
    lappend bench_ports $port
  }
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_load 0.01 $code_ports

# Inputs
set_input_delay -clock clk -max [expr {$comparator_clock_bound + $decision_max}] $comparator_ports
set_input_delay -clock clk -min $decision_min $comparator_ports
# The bench changes rst_n 2.0 to 2.1 ns after a rising edge
set_input_delay -clock clk -max 2.5 $bench_ports
set_input_delay -clock clk -min 0.0 $bench_ports

# Bound each output after the edge that launched it
# Each port gets a rising and a falling reference, each a full period after
# its launching edge, so a delay of (period - bound) leaves exactly the bound.
# A path launched on one edge and captured by the other reference is a false
# path, because the other reference bounds it from its own edge.
proc bound_outputs {ports rise_bound fall_bound} {
  global period
  set_output_delay -clock clk [expr {$period - $rise_bound}] $ports
  set_output_delay -clock clk -clock_fall -add_delay [expr {$period - $fall_bound}] $ports
  set_false_path -rise_from [get_clocks clk] -through $ports -fall_to [get_clocks clk]
  set_false_path -fall_from [get_clocks clk] -through $ports -rise_to [get_clocks clk]
}

# Bound the groups
# The comparator clocks are held to their bound on the rising edge only. On
# the falling edge the clock's own fall and the enable, which changes while
# clk is low, must both reach the port before the next rising edge.
bound_outputs $array_ports $phase_bound $array_bound
bound_outputs $comparator_clock_ports $comparator_clock_bound $half_period
bound_outputs $phase_ports $phase_bound $phase_bound
bound_outputs $code_ports $code_bound $code_bound
