current_design pawl_chop_clock

# 80 MHz is the fastest clk allowed, timed at 100 MHz for margin
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# clk behind its two gates: without a clock of their own there, the divider's latency is traced
# through run's register as well, as if run were a clock
proc gate_output {net} {
    return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}
create_generated_clock -name divider_clock -combinational -source [get_ports clk] [gate_output divider_clock]
create_generated_clock -name sync_clock -combinational -source [get_ports clk] [gate_output sync_clock]

# ripple divider, every stage a clock of its own: count0 toggles on rising edges of the gated clk,
# the later stages on falling edges of the one before
proc stage_output {bit} {
    return [gate_output "count\\\[$bit\\\]"]
}
proc stage_clock {bit} {
    set register [get_cells -of_objects [stage_output $bit]]
    return [get_pins -of_objects $register -filter "is_clock"]
}

create_generated_clock -name count0 -master_clock divider_clock -source [stage_clock 0] -divide_by 2 [stage_output 0]
foreach bit {1 2 3 4} {
    create_generated_clock -name count$bit -master_clock count[expr {$bit - 1}] -source [stage_clock $bit] \
        -edges {2 4 6} [stage_output $bit]
}

# chop, en and cdiv are asynchronous: the request is synchronised, and cdiv is taken where ph is
# insensitive to it
set_false_path -from [get_ports {chop en cdiv[0] cdiv[1]}]

# ph drives the choppers' drivers, about 10 fF
set_load 0.010 [get_ports ph]
