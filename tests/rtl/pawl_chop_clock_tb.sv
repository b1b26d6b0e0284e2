`timescale 1ns / 1ps

module pawl_chop_clock_tb;

    localparam real PERIOD = 12.5;
    // toggle instants a clk period
    localparam int STEPS = 16;
    // clk edges a cdiv change may take to reach ph: the next wrap, then one whole new phase
    localparam int APPLY_EDGES = 80;

    logic clk = 1'b0, running = 1'b1;
    logic chop, en;
    logic [1:0] cdiv = 2'd0;
    wire ph;
    wire request = chop & en;

    pawl_chop_clock dut (.clk(clk), .cdiv(cdiv), .chop(chop), .en(en), .ph(ph));

    // clk on a fixed lattice of half periods; a stopped clk holds its level
    always begin
        #(PERIOD / 2);
        if (running) clk = ~clk;
    end

    int edges = 0;
    realtime last_rise = 0;
    always @(posedge clk) begin
        edges++;
        last_rise = $realtime;
    end

    // reference: the division in effect and one taken from cdiv but not yet seen on ph
    int division = 4, pending = 0, pending_since = 0;
    int last_change = 0, request_edge = 0;
    int failures = 0, phases = 0, restarts = 0;
    bit known = 0, restarting = 1;

    function automatic int divide(input logic [1:0] code);
        return 4 << code;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t, cdiv %0d, division %0d: %s", $realtime, cdiv, division, what);
    endtask

    always @(cdiv) begin
        if (divide(cdiv) == division) pending = 0;
        else begin
            pending = divide(cdiv);
            pending_since = edges;
        end
    end

    always @(posedge request) begin
        request_edge = edges;
        if (pending != 0) pending_since = edges;
    end

    always @(negedge request) begin
        restarting = 1;
        #0.001 if (ph !== 1'b0) fail("ph not parked");
    end

    always @(clk) #0.001 if (known && !request && ph !== 1'b0) fail("ph not 0 while parked");

    // ph must move within a phase of the longer division, or of a restart, while clk runs
    function automatic int longest();
        return pending > division ? pending : division;
    endfunction

    always @(posedge clk)
        if (request === 1'b1 && edges - (last_change > request_edge ? last_change : request_edge) > longest() / 2 + 3) begin
            fail("ph stuck");
            last_change = edges;
        end

    // a whole phase is division / 2 clk edges, or pending / 2 once cdiv reaches ph
    task automatic whole(input int length);
        if (length == division / 2) begin
            phases++;
            if (pending != 0 && edges - pending_since > APPLY_EDGES) begin
                fail($sformatf("cdiv not applied after %0d edges", edges - pending_since));
                pending_since = edges;
            end
        end else if (pending != 0 && length == pending / 2) begin
            phases++;
            division = pending;
            pending = 0;
        end else fail($sformatf("phase of %0d clk edges", length));
    endtask

    always @(ph) begin
        if (ph !== 1'b0 && ph !== 1'b1) begin
            if (known) fail("ph unknown");
        end else begin
            // a clean gate passes only whole clk pulses, so a running ph moves on rising clk edges alone
            if (request && $realtime != last_rise) fail("ph moved between rising clk edges");
            if (ph && !request) fail("ph rose while parked");
            else if (ph && restarting) begin
                // restart: one or two falling edges to synchronise, then a whole low phase
                if (edges - request_edge < (pending != 0 ? pending : division) / 2
                    || edges - request_edge > (pending != 0 ? pending : division) / 2 + 3)
                    fail($sformatf("restart took %0d clk edges", edges - request_edge));
                restarting = 0;
                restarts++;
            end else if (request) whole(edges - last_change);
            last_change = edges;
        end
    end

    // stimulus
    task automatic settle(input int periods);
        repeat (periods * divide(cdiv) + 8) @(posedge clk);
    endtask

    task automatic start(input logic [1:0] code);
        cdiv = code;
        #(PERIOD * 1.3);
        chop = 1'b1;
        en = 1'b1;
        settle(3);
    endtask

    task automatic pulse_low(input int which, input real low);
        if (which == 0) chop = 1'b0;
        else en = 1'b0;
        #(low);
        if (which == 0) chop = 1'b1;
        else en = 1'b1;
    endtask

    task automatic pulse_high(input int which, input real high);
        if (which == 0) chop = 1'b1;
        else en = 1'b1;
        #(high);
        if (which == 0) chop = 1'b0;
        else en = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        chop = 1'bx;
        en = 1'bx;
        #0.5;
        chop = 1'b0;
        en = 1'b0;
        known = 1;
        #(PERIOD * 3.7);

        // chop or en low at every instant of a ph period, for a short glitch up to six clk periods
        for (int code = 0; code < 4; code++) begin
            start(code);
            for (int which = 0; which < 2; which++)
                for (int step = 0; step < divide(code) * STEPS; step++) begin
                    @(posedge ph);
                    #(step * PERIOD / STEPS);
                    pulse_low(which, PERIOD * (0.3 + 1.9 * (step % 4)));
                    settle(2);
                end
            chop = 1'b0;
        end

        // from a long park, chop or en raised at every instant of a clk period, after a high pulse of
        // up to three clk periods that may end before or after the synchroniser lets the divider run
        for (int code = 0; code < 4; code++) begin
            start(code);
            for (int which = 0; which < 2; which++)
                for (int step = 0; step < 2 * STEPS; step++) begin
                    if (which == 0) chop = 1'b0;
                    else en = 1'b0;
                    #(PERIOD * 4.1);
                    @(posedge clk);
                    #((step % STEPS) * PERIOD / STEPS);
                    pulse_high(which, PERIOD * (0.2 + 0.35 * (step % 8)));
                    #(PERIOD * 3.3);
                    @(posedge clk);
                    #((step + 5) % STEPS * PERIOD / STEPS);
                    if (which == 0) chop = 1'b1;
                    else en = 1'b1;
                    settle(2);
                end
            chop = 1'b0;
        end

        // cdiv from every division to every other, changed at every instant of a ph period
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    start(from);
                    for (int step = 0; step < divide(from) * STEPS; step += 3) begin
                        @(posedge ph);
                        #(step * PERIOD / STEPS);
                        cdiv = to;
                        repeat (APPLY_EDGES) @(posedge clk);
                        settle(2);
                        @(posedge ph);
                        #(step * PERIOD / STEPS);
                        cdiv = from;
                        repeat (APPLY_EDGES) @(posedge clk);
                        settle(2);
                    end
                    // and while parked
                    chop = 1'b0;
                    #(PERIOD * 2.2);
                    cdiv = to;
                    #(PERIOD * 1.9);
                    chop = 1'b1;
                    settle(3);
                    chop = 1'b0;
                end

        // clk stopped high or low at every half period of a ph period, and chop toggled while it is stopped
        for (int code = 0; code < 4; code++) begin
            start(code);
            for (int half = 0; half < 2 * divide(code); half++) begin
                @(posedge ph);
                #(half * PERIOD / 2 + PERIOD / 4);
                running = 1'b0;
                #(PERIOD * (1 + half % 5));
                if (half % 3 == 1) pulse_low(0, PERIOD * 0.7);
                if (half % 3 == 2) pulse_low(1, PERIOD * 2.1);
                #(PERIOD * 1.5);
                running = 1'b1;
                settle(2);
            end
            chop = 1'b0;
        end

        // en low for a long time, then the last start
        en = 1'b0;
        #(PERIOD * 40);
        start(2'd3);
        chop = 1'b0;
        #(PERIOD * 4);

        $display("phases = %0d", phases);
        $display("restarts = %0d", restarts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
