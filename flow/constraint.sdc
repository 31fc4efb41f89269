current_design rocpet_logic

# CORNER
# The flow repairs with both corners in one session and takes the slow latencies there. The
# report session loads one corner at a time and names it in ROCPET_CORNER.
set rocpet_corner slow
if {[info exists ::env(ROCPET_CORNER)]} {
  set rocpet_corner $::env(ROCPET_CORNER)
}
if {$rocpet_corner ni {slow fast}} {
  error "ROCPET_CORNER is $rocpet_corner, not slow or fast"
}

# CLOCKS
# Source latencies come from the transistor benches at ss (slow) and ff (fast): ck1 and ck2q from the
# bench phase ph0 to the logic's ports (handoff), rck2 from the RX clock pad to its port (des).
set source_latency {
  slow {ck1 160.0 ck2q 113.5 rck2 138.5}
  fast {ck1 98.7 ck2q 70.6 rck2 73.4}
}

create_clock -name ck1 -period 1000 [get_ports ck1]
create_clock -name ck2q -period 500 [get_ports ck2q]
create_clock -name rck2 -period 500 [get_ports rck2]
foreach clock {ck1 ck2q rck2} {
  set_clock_latency -source [dict get $source_latency $rocpet_corner $clock] [get_clocks $clock]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set clock_ports [get_ports {ck1 ck2q rck2}]
set data_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] tx_word[*] rd[*] zq_cmp}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y $clock_ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 2.0 [all_outputs]

# HALF-WORD TO HW_LAUNCH
# hw_launch's setup at ss and the larger of its holds at ss and ff (hwlaunch bench).
set_output_delay -clock ck2q -max 13.5 [get_ports {hw_next[*]}]
set_output_delay -clock ck2q -min -6.9 [get_ports {hw_next[*]}]

# HALF-WORD FROM DES_2TO4
# rd settles this long after the rck2 edge at the port, latest at ss and earliest at ff (des bench).
set_input_delay -clock rck2 -max 328.1 [get_ports {rd[*]}]
set_input_delay -clock rck2 -min 219.9 [get_ports {rd[*]}]

# APB AND USER WORDS
# The bus master and the user logic take 30 % of the period on each side and hold for 50 ps.
set ck1_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] tx_word[*]}]
set ck1_outputs [get_ports {prdata[*] pready pslverr}]
set rck2_outputs [get_ports {rx_word[*] rx_valid}]
set_input_delay -clock ck1 -max 300 $ck1_inputs
set_input_delay -clock ck1 -min 50 $ck1_inputs
set_output_delay -clock ck1 -max 300 $ck1_outputs
set_output_delay -clock ck1 -min -50 $ck1_outputs
set_output_delay -clock rck2 -max 150 $rck2_outputs
set_output_delay -clock rck2 -min -50 $rck2_outputs

# RECEIVE CLOCK CROSSINGS
# rck2 has no fixed phase to ck1. Each crossing is a two-flop synchroniser or a value held still by a
# toggle handshake until the far side has synchronised it, so the data delay is bounded to one rck2
# period and no hold check applies.
foreach {from to} {ck1 rck2 rck2 ck1} {
  set_max_delay 500 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# WORD BUFFERS TO THE HALF-WORD
# ck2q reads each ping-pong buffer at least a quarter ck1 period after its write and before the
# next one, whatever the phase of ck2q to ck1, so these paths get that quarter period as data delay.
set word_buffers [get_cells {serializer.buffer_a* serializer.buffer_b*}]
set half_word [get_cells {serializer.hw_next*}]
set_max_delay 250 -ignore_clock_latency -from $word_buffers -to $half_word
set_false_path -hold -from $word_buffers -to $half_word

# START SYNCHRONISER
# started crosses from ck1 into the first flop of start_chain, which synchronises it.
set start_flag [get_cells {serializer.started*}]
set start_first [get_cells {serializer.start_chain[0]*}]
set_max_delay 500 -ignore_clock_latency -from $start_flag -to $start_first
set_false_path -hold -from $start_flag -to $start_first

# COMPARATOR INPUT
# zq_cmp is held by the comparator's latch from the strobe's end and synchronised by two flops in
# zq_cal, the first sampling a cycle after the strobe falls.
set_input_delay -clock ck1 0 [get_ports zq_cmp]
set_max_delay 1000 -ignore_clock_latency -from [get_ports zq_cmp]
set_false_path -hold -from [get_ports zq_cmp]

# RESET
# rst_n clears the three reset chains at once and is released through them, one chain a clock, so
# only its asserting edge reaches the flops directly.
set_input_delay -clock ck1 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CODES AND ENABLES
# The codes and enables are static levels that change only while the path they steer is idle, with
# a settle of 16 words after each change, so they are bounded to one ck1 period without a hold check.
set static_outputs [get_ports {zpu[*] zpd[*] pe1[*] pe2[*] pe3[*] phsel[*] fine[*] zq_en zq_sel zq_swap link_up}]
set_output_delay -clock ck1 0 $static_outputs
set_max_delay 1000 -ignore_clock_latency -to $static_outputs
set_false_path -hold -to $static_outputs

# COMPARATOR STROBE
# zq_strobe rises ZQ.SETTLE cycles after a code change and stays high for a whole cycle, and zq_cmp
# is sampled a cycle after it falls, so it gets the same bound as the codes.
set_output_delay -clock ck1 0 [get_ports zq_strobe]
set_max_delay 1000 -ignore_clock_latency -to [get_ports zq_strobe]
set_false_path -hold -to [get_ports zq_strobe]
