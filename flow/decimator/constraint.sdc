current_design noovar_decimator

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Each bank's clock gate passes one high half of clk in four, bank k the k-th of each four, and the bank's flops
# take the falling edge at its end. The counts, sums and integrators ride on these clocks' falling edges. The combs'
# gate passes the third rising edge after bank 2's falling edge once in 16 cycles.
for {set bank 0} {$bank < 4} {incr bank} {
    set rise [expr {2 * $bank + 1}]
    create_generated_clock -name bank_clk_$bank -source [get_ports clk] -edges [list $rise [expr {$rise + 1}] \
        [expr {$rise + 8}]] [get_pins bank_gate_$bank/GCLK]
}
create_generated_clock -name comb_clk -source [get_ports clk] -edges {11 12 43} [get_pins comb_gate/GCLK]

# The group count changes on bank 2's falling edge, and the comb gate's enable and valid take it only with the
# phase that comes two and a half cycles later, so its paths there have two cycles at least.
set group_count [get_cells group_count*]
set_multicycle_path 2 -setup -from $group_count -to [list [get_pins comb_gate/GATE] [get_cells valid*]]
set_multicycle_path 1 -hold -from $group_count -to [list [get_pins comb_gate/GATE] [get_cells valid*]]

# bits at the sampler's buffers after the rising edge at its clk pin (noovar/bit_timing.py): the latest change is
# 0.951 ns at slow_cold and the earliest clearing 0.350 ns at fast_hot, rounded outward. The decimator's banks take
# them on falling edges with no logic ahead, so setup is checked half a period after launch and hold against the next
# edge's clearing.
set bits_latest_ns 0.96
set bits_earliest_ns 0.34
set bits_slew_max_ns 0.07
set bits_slew_min_ns 0.03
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
