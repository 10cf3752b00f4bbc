current_design noovar_decimator

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Each bank's clock gate passes one high half of clk in four, bank k the k-th of each four, and the bank's flops
# take the falling edge at its end behind the gate's three delay cells, which are clock latency here. The group gate
# passes bank 2's pulse without the delay, and the counts, sums and integrators ride on these clocks' falling edges.
# The combs' gate passes the third rising edge after bank 2's falling edge once in 16 cycles.
for {set bank 0} {$bank < 4} {incr bank} {
    set rise [expr {2 * $bank + 1}]
    create_generated_clock -name bank_clk_$bank -source [get_ports clk] -edges [list $rise [expr {$rise + 1}] \
        [expr {$rise + 8}]] [get_pins bank_gate_$bank/GCLK]
}
create_generated_clock -name group_clk -source [get_ports clk] -edges {5 6 13} [get_pins group_gate/GCLK]
create_generated_clock -name comb_clk -source [get_ports clk] -edges {11 12 43} [get_pins comb_gate/GCLK]

# The group count changes on bank 2's falling edge, and the comb gate's enable and valid take it only with the
# phase that comes two and a half cycles later, so its paths there have two cycles at least.
set group_count [get_cells group_count*]
set_multicycle_path 2 -setup -from $group_count -to [list [get_pins comb_gate/GATE] [get_cells valid*]]
set_multicycle_path 1 -hold -from $group_count -to [list [get_pins comb_gate/GATE] [get_cells valid*]]

# bits at the sampler's buffers after the rising edge at its clk pin, rounded outward. The sampler and the decimator
# share one die, so each Liberty corner is timed with the bit timing that the swept bench gives at that Liberty
# corner's own process, supply and temperature (make bit_timing): the latest change with the ring phases stepped through
# rank 1's sampling instant, and the early rank's clearing. The implementation run, which loads both Liberty corners at
# once, takes the latest change of the fast corner and the clearing of the slow one, so that it neither buffers nor
# sizes the bit paths for a pairing that cannot occur. The sign-off timing runs each corner alone (DECIMATOR_SIDE).
# The slews are those that the earlier bit-timing deck gave at slow_cold and fast_hot (commit 10c11f0), whose bit
# buffers and loads were the same.
set bit_timing {
    slow {latest 1.85 earliest 0.70 slew_max 0.07 slew_min 0.05}
    fast {latest 0.71 earliest 0.30 slew_max 0.05 slew_min 0.03}
}
if {[info exists ::env(DECIMATOR_SIDE)]} {
    set side [dict get $bit_timing $::env(DECIMATOR_SIDE)]
    set bits_latest_ns [dict get $side latest]
    set bits_earliest_ns [dict get $side earliest]
    set bits_slew_max_ns [dict get $side slew_max]
    set bits_slew_min_ns [dict get $side slew_min]
} else {
    set bits_latest_ns [dict get $bit_timing fast latest]
    set bits_earliest_ns [dict get $bit_timing slow earliest]
    set bits_slew_max_ns [dict get $bit_timing slow slew_max]
    set bits_slew_min_ns [dict get $bit_timing fast slew_min]
}
set bits [get_ports {bits[*]}]
set_input_delay -clock clk -max $bits_latest_ns $bits
set_input_delay -clock clk -min $bits_earliest_ns $bits
set_input_transition -max $bits_slew_max_ns $bits
set_input_transition -min $bits_slew_min_ns $bits

# rst_n is released with no relation to clk. Its tree is bounded to half a period and its hold check is dropped.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports rst_n]
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# a downstream sg13g2_dfrbpq_1 on clk: its setup at the slow corner and its hold at the fast one
set outputs [get_ports {data[*] valid}]
set_output_delay -clock clk -max 0.40 $outputs
set_output_delay -clock clk -min -0.10 $outputs
set_load 0.005 $outputs

set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
