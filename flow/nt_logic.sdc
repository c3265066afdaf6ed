# nt_logic constraints
current_design nt_logic

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.08 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Isolated sampler word and launch polarity
# The delays count from the clk port, not from the mean clock arrival at the
# registers, because the same CLK pin launches q and ph outside the logic.
# The tree's insertion delay is thus charged against their hold, which is
# what decides whether ph is still captured at its previous value.
# Printed by `python3 -m nervetap.timing` from the detect and step run.txt
# tables of the clean-clone sign-off run of commit 1e138e0: min at fast,
# max at slow, rounded outward to 1 ps. The max of q is set by samplers
# near the line's crossing, which resolve late. At fast one such sampler
# resolved at 4.93 ns during a droop, later than the slow corner's max, and
# the fast corner's setup slack (over 4 ns) covers that.
set_input_delay -clock clk -min 1.164 [get_ports {q[*]}]
set_input_delay -clock clk -max 4.298 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.220 [get_ports ph]
set_input_delay -clock clk -max 0.509 [get_ports ph]
set_input_transition -min 0.072 [get_ports {q[*] ph}]
set_input_transition -max 0.687 [get_ports {q[*] ph}]

# Settings from the chip's logic
set_input_delay -clock clk -min 0.0 [get_ports {en sel[*] th[*]}]
set_input_delay -clock clk -max 2.0 [get_ports {en sel[*] th[*]}]
set_input_transition 0.2 [get_ports {en sel[*] th[*]}]

# Outputs
# The chip's logic captures alarm, valid and code on the next edge, and
# sample_en drives the enable buffer of the isolation gates. 2 ns of the
# cycle is left for the wire and the receiving register or buffer.
set_output_delay -clock clk -min 0.0 [get_ports {alarm valid code[*] sample_en}]
set_output_delay -clock clk -max 2.0 [get_ports {alarm valid code[*] sample_en}]
set_load 0.01 [get_ports {alarm valid code[*] sample_en}]
