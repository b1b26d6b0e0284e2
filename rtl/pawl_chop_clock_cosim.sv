`timescale 1ns / 1ps

// d_cosim passes one input vector and one output vector; its first node is the highest bit
module pawl_chop_clock_cosim (
    input  wire [4:0] pins,
    output wire [0:0] phase
);

    pawl_chop_clock clock_logic (
        .clk(pins[4]),
        .cdiv(pins[3:2]),
        .chop(pins[1]),
        .en(pins[0]),
        .ph(phase[0])
    );

endmodule
