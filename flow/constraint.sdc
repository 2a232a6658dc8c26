# HUTIN sequencer constraints

current_design sequencer

# Clock, 200 MHz
create_clock -name clk -period 5.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Load the outputs with the phases block's gates and wiring, about 20 fF
set_load 0.02 [all_outputs]

# Count the port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Reset input, released up to a fifth of the period after the clock
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# Comparator decision
# cmp leaves the SR latch a fixed delay after the falling clock edge that opens
# the strobe, so its input delay counts from that edge. The delays come from the
# cmp_delay bench with the comparator and the phases block extracted: -max is
# the slower sign at 1 mV (ss_cold, 2.749 ns), -min the fastest decision, 0.6 V
# at ff_hot (1.027 ns), and the transitions are cmp's 10 to 90% edges (ss_cold
# and ff_hot). The bench runs from the sequencer's clock
# pin on the gate netlist with the flow's port buffer on strobe. That netlist has
# no clock tree, so counting the delay from the mean clock arrival at the
# registers adds the tree's insertion delay.
set_input_delay {*}$outside -clock_fall -max 2.75 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 1.02 [get_ports cmp]
set_input_transition -max 0.264 [get_ports cmp]
set_input_transition -min 0.102 [get_ports cmp]

# Two-cycle path from cmp to fire, the only register that cmp reaches
# cmp leaves the comparator's SR latch 1.0 to 2.8 ns after the falling edge that
# opens the strobe, before the tree's insertion delay. fire takes it only at the
# rising edge that ends tick 0, 7.5 ns after that falling edge, because its
# enable is low at the rising edge that ends tick 7. A single-cycle check
# against that earlier edge, 2.5 ns after the falling one, would be false.
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]
