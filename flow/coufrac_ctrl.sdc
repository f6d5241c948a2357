# ------------------------------------------------------------------------------
# coufrac_ctrl.sdc    clocks, ports and crossings of the control logic
# ------------------------------------------------------------------------------

current_design coufrac_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# fb is the divider's output. Its shortest period is the oscillator's highest
# frequency over the smallest ratio, 14: 870.3 MHz with slow devices (at
# -40 C) gives 16.1 ns and 1437.8 MHz with fast devices 9.7 ns. The periods
# below are shorter, so the oscillator may move by 17% and 8%. The logic
# shares the oscillator's process, so each Liberty corner takes its own, and
# the flow itself repairs against the slow corner's.
set ref_period 25.0
if {[info exists ::env(CORNER_NAME)] && $::env(CORNER_NAME) eq "fast"} {
  set fb_period 9.0
} else {
  set fb_period 13.7
}

create_clock -name ref -period $ref_period [get_ports {in_vec[0]}]
create_clock -name fb  -period $fb_period  [get_ports {in_vec[1]}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The two clocks have no fixed relation out of lock, so every path between
# them is bounded here, never by the clocks' waveforms.

# D, D_mash and p leave on fb and are read on the falling ref edge. In lock fb
# rises within 2.5 cycles of 1.5625 ns (3.9 ns) of the rising ref edge (D
# spans -0.956 to +1.969 cycles in the logic bench), so 12.5 ns less that is
# left. The same bound holds the synchronizers' first stages and count_fb,
# which the reference side reads after its reply.
set_max_delay 8.5 -from [get_clocks fb] -to [get_clocks ref]

# The setting word is held from its request until fb has taken it two fb
# edges later, so one fb period bounds it and the request and window
# synchronizers.
set_max_delay $fb_period -from [get_clocks ref] -to [get_clocks fb]

# Synchronized paths need no hold check, and a path read in lock has its
# nearest capture edge half a reference period away.
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Reset asserts at any time. Its release passes a two-flop synchronizer in
# each domain, whose outputs are timed as ordinary paths.
set_input_delay -clock ref 0.0 [get_ports {in_vec[3]}]
set_false_path -from [get_ports {in_vec[3]}]

# early comes from the early/late flop on the rising ref edge, 0.9 ns at ss.
set_input_delay -clock ref -max 1.5 [get_ports {in_vec[2]}]
set_input_delay -clock ref -min 0.2 [get_ports {in_vec[2]}]

# Host port: write strobe, address and data
set_input_delay -clock ref -max 5.0 [get_ports {in_vec[33:4]}]
set_input_delay -clock ref -min 0.0 [get_ports {in_vec[33:4]}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set_load 0.01 [all_outputs]

# The divider reads the ratio from three tap cycles after fb (3.75 ns at
# 800 MHz), so 3.0 ns from the fb pin leaves 0.75 ns for its buffers.
set_output_delay -clock fb -max [expr {$fb_period - 3.0}] [get_ports {out_vec[4:0] out_vec[109]}]
set_output_delay -clock fb -min 0.0                       [get_ports {out_vec[4:0] out_vec[109]}]

# The DAC code leaves on the falling ref edge. A window can open 3.5 tap
# cycles (4.4 ns) before the rising ref edge, so 6 ns from the falling edge
# leaves 2 ns for the buffers. Trims, alarm, settings, read data and status
# take the same bound, which leaves 18.5 ns to those that leave on the rising
# edge.
set_output_delay -clock ref -max 6.5 [get_ports {out_vec[108:5]}]
set_output_delay -clock ref -min 0.0 [get_ports {out_vec[108:5]}]
