current_design gempix_seq

# ---- CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- PORTS
# en, rst_n and dchk are asynchronous and enter through synchronisers; the delays only bound their wires.
set inputs [list [get_ports en] [get_ports rst_n] [get_ports dchk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay 5.0 -clock clk $inputs
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# ---- CLOCK GATES
# The timer infers no gating check on these enables. The o211a's Liberty function is a sum of products,
# the flops behind u_gate_sync's enable and u_gate_main's A2 are clocked by the gate's own output (a loop
# that the timer breaks at the enable), and ready is cut from the hold gate's output below. Each enable is
# written as a data check against its gate's clock pin. An AND gate's enable settles before CLK rises and
# holds past CLK's fall, the hold gate's before CLK falls and past its rise. OpenSTA times a data check
# against the clock edge at or before the launch, so the multicycle pair moves both checks to the next edge.
set gate_checks {
  u_gate_sync/B   rise fall {u_gate_sync/A_N}
  u_gate_main/C1  rise fall {u_gate_main/A1 u_gate_main/A2 u_gate_main/B1}
  u_gate_hold/A   fall rise {u_gate_hold/B_N}
}
set gate_enables {}
foreach {clock_pin setup_edge hold_edge enables} $gate_checks {
  foreach enable $enables {
    set_data_check -${setup_edge}_from [get_pins $clock_pin] -to [get_pins $enable] -setup 0
    set_data_check -${hold_edge}_from [get_pins $clock_pin] -to [get_pins $enable] -hold 0
    lappend gate_enables $enable
  }
}
set_multicycle_path -setup 1 -to [get_pins $gate_enables]
set_multicycle_path -hold -1 -to [get_pins $gate_enables]

# ready reaches the counter's clock only as the hold gate's enable. Without the cut, the stages' clock
# delay from CLK is traced through ready's flop and the phase clock's tree.
set_disable_timing -from B_N -to Y [get_cells u_gate_hold]

# ---- HOLD COUNTER
# Stage 0 runs on clk_hold. Stage k runs on the fall of stage k-1, and hold_done on that of stage TAP,
# so each clock pin gets two clocks with the same edges. hold_k is generated from CLK through the
# ripple and times setup, recovery and every path to or from CLK. local_k starts at the pin and times
# the hold checks inside the counter. OpenSTA takes a generated clock's ripple delay at the fast corner
# from the slow corner's paths, without reconvergence removal, which reads as up to 6 ns of false hold
# violation on the upper stages.
proc clock_pins {cells} {
  get_pins -of_objects $cells -filter "direction == input && is_clock"
}

set period [get_property [get_clocks clk] period]
set stage_count [llength [get_cells {hold_cnt[*]$*}]]
set stage_clocks {}
set local_clocks {}
for {set k 1} {$k < $stage_count} {incr k} {
  set source [clock_pins [get_cells "hold_cnt\[[expr {$k - 1}]\]\$*"]]
  set sinks [clock_pins [get_nets -of_objects [clock_pins [get_cells "hold_cnt\[$k\]\$*"]]]]
  set master [expr {$k == 1 ? "clk" : "hold_[expr {$k - 1}]"}]
  set rise [expr {$period / 2.0 * (2**$k - 1)}]
  set fall [expr {$period / 2.0 * (2**($k + 1) - 1)}]
  create_generated_clock -name hold_$k -source $source -master_clock $master -edges {2 4 6} -add $sinks
  create_clock -name local_$k -period [expr {$period * 2**$k}] -waveform [list $rise $fall] -add $sinks
  lappend stage_clocks hold_$k
  lappend local_clocks local_$k
}
set ripple_clocks [concat clk $stage_clocks]

# holds inside the counter on the local clocks, where the ripple's delay from CLK cancels
set_false_path -hold -from [get_clocks $stage_clocks] -to [get_clocks $stage_clocks]

# setups inside the counter on the generated clocks, which carry the ripple above stage TAP
set_false_path -setup -from [get_clocks $local_clocks] -to [get_clocks $local_clocks]

# the local clocks leave out the delay from CLK, so paths to and from CLK use the generated clocks
set_false_path -from [get_clocks $local_clocks] -to [get_clocks $ripple_clocks]
set_false_path -from [get_clocks $ripple_clocks] -to [get_clocks $local_clocks]

# ---- COUNTER RESETS
# ready releases the stages and hold_done after holding them for at least 80 clocks (refresh to THR), with
# clk_hold gated off, so no stage edge comes before the release and removal cannot fail. Recovery stays
# timed: stage 0 may toggle on the first falling edge after the release.
set counter_resets [get_pins -quiet {hold_cnt[*]$*/RESET_B hold_cnt[*]$*/SET_B hold_done$*/RESET_B}]
set_false_path -hold -from [get_cells {ready$*}] -to $counter_resets

# hold_q only asserts hold_done's reset, on the falling edge after READY ends. The release comes from ready.
set_false_path -from [get_cells {hold_q$*}] -to [get_pins {hold_done$*/RESET_B}]
