`timescale 1ns / 1ps

module pawl_chop_clock (
    input  logic       clk,
    input  logic [1:0] cdiv,
    input  logic       chop,
    input  logic       en,
    output logic       ph
);

    logic request, sync_clock, run_meta, run, divider_clock, wrap;
    logic [4:0] count;
    logic [1:0] select;

    // run request, synchronised on falling edges of a clock that stops once run is high
    assign request = chop & en;
    assign sync_clock = clk & request & ~run;

    always_ff @(negedge sync_clock or negedge request)
        if (!request) {run, run_meta} <= 2'b00;
        else {run, run_meta} <= {run_meta, 1'b1};

    // run rises only while clk is low, so the gate passes whole pulses
    assign divider_clock = clk & run;

    // ripple divider
    always_ff @(posedge divider_clock or negedge run)
        if (!run) count[0] <= 1'b0;
        else count[0] <= ~count[0];

    genvar stage;
    generate
        for (stage = 1; stage < 5; stage++) begin : ripple
            always_ff @(negedge count[stage - 1] or negedge run)
                if (!run) count[stage] <= 1'b0;
                else count[stage] <= ~count[stage];
        end
    endgenerate

    // division select, taken as run rises and where the count wraps
    // every tap is low at both edges and stays low for two clk periods after them, so ph cannot
    // glitch on a late or metastable select, and one register is enough for the asynchronous cdiv
    assign wrap = count[4] | ~run;

    // cleared while the request is low, so that with chopping off no register is left without a
    // defined state; the request rises two clk periods before run, so the clear never meets the capture
    always_ff @(negedge wrap or negedge request)
        if (!request) select <= 2'b00;
        else select <= cdiv;

    // the request gates ph, so that ph falls with it before the clear can move the select
    assign ph = request & (select[1] ? (select[0] ? count[4] : count[3]) : (select[0] ? count[2] : count[1]));

endmodule
