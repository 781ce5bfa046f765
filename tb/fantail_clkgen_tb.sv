// Self-checking testbench of fantail_clkgen on its kit-cell netlist, with random resets

`timescale 1ns / 1ps
`default_nettype none

module fantail_clkgen_tb;

    localparam realtime PERIOD = 100.0;
    localparam realtime HALF = PERIOD / 2;
    localparam int RESETS = 400;
    localparam int HOLDS = 8;

    // Outputs must settle this long after an input edge (unit-delay flops, zero-delay gates).
    localparam realtime SETTLE = 3.0;

    // A release this close to a falling edge of clk may or may not count that hold.
    localparam realtime RACE = 1.0;

    logic clk;
    logic rst_n;
    logic clock_running = 1'b1;
    wire p1;
    wire p1e;
    wire p1r;
    wire p2;
    wire init;
    wire ready;

    fantail_clkgen dut (
        .clk(clk),
        .rst_n(rst_n),
        .p1(p1),
        .p1e(p1e),
        .p1r(p1r),
        .p2(p2),
        .init(init),
        .ready(ready)
    );

    int seed = 1;
    int failures = 0;
    int unknown_outputs = 0;
    int reported = 0;
    bit reset_seen = 1'b0;
    realtime last_input = 0.0;

    task automatic fail(input string message);
        failures++;
        if (reported < 20) begin
            $display("FAIL at %0.3f ns: %s", $realtime, message);
            reported++;
        end
    endtask

    function automatic realtime random_time(input realtime low, input realtime high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (draw % 1000001) / 1000000.0;
    endfunction

    // clock, unknown until the first reset has settled
    initial begin
        clk = 1'bx;
        #(3 * HALF);
        clk = 1'b0;
        forever begin
            #(HALF);
            if (clock_running) clk = ~clk;
        end
    end

    // reference model of ready
    // Two counts cover a release that races a falling edge: the count of holds since the
    // release takes that hold and the late count does not. Away from falling edges they
    // agree. One block sees both inputs, so edges in one time step are taken in a fixed order.
    logic previous_clk = 1'bx;
    logic previous_rst_n = 1'bx;
    int holds_late = 0;
    int holds_since_release = 0;
    bit ready_early = 1'b0;
    bit ready_late = 1'b0;
    bit release_raced = 1'b0;
    realtime release_time = -1.0e9;
    realtime last_fall = -1.0e9;
    realtime last_rise = -1.0e9;

    always @(clk or rst_n) begin
        bit fall;
        bit rise;
        bit asserted;
        bit released;
        fall = previous_clk === 1'b1 && clk === 1'b0;
        rise = previous_clk === 1'b0 && clk === 1'b1;
        asserted = previous_rst_n !== 1'b0 && rst_n === 1'b0;
        released = previous_rst_n !== 1'b1 && rst_n === 1'b1;
        previous_clk = clk;
        previous_rst_n = rst_n;

        if (asserted) begin
            holds_late = 0;
            holds_since_release = 0;
            ready_early = 1'b0;
            ready_late = 1'b0;
            release_raced = 1'b0;
        end

        if (released) begin
            release_time = $realtime;
            release_raced = $realtime - last_fall < RACE;
            holds_late = 0;
            holds_since_release = release_raced;
        end

        if (fall) begin
            last_fall = $realtime;
            if (rst_n === 1'b1) begin
                holds_since_release++;
                if ($realtime - release_time < RACE) begin
                    release_raced = 1'b1;
                end else begin
                    holds_late++;
                end
            end
        end

        if (rise) begin
            last_rise = $realtime;
            if (rst_n === 1'b1) begin
                ready_early = holds_since_release >= HOLDS;
                ready_late = holds_late >= HOLDS;
            end
        end
    end

    // level checks after every input edge
    // Icarus gives $isunknown of a concatenation as 1, so the XOR reduction is used.
    function automatic bit unknown(input logic [5:0] outputs);
        return ^outputs === 1'bx;
    endfunction

    task automatic check_levels();
        logic track;
        track = clk | ~rst_n;
        if (unknown({p1, p1e, p1r, p2, init, ready})) begin
            unknown_outputs++;
            fail($sformatf("unknown output: p1 %b p1e %b p1r %b p2 %b init %b ready %b",
                           p1, p1e, p1r, p2, init, ready));
        end else begin
            if (init !== ~rst_n) fail($sformatf("init %b with rst_n %b", init, rst_n));
            if (p1 !== track || p1e !== track || p1r !== track || p2 !== ~track) begin
                fail($sformatf("phases p1 %b p1e %b p1r %b p2 %b with clk %b rst_n %b",
                               p1, p1e, p1r, p2, clk, rst_n));
            end
            if (ready !== ready_early && ready !== ready_late) begin
                fail($sformatf("ready %b, model %b (or %b), %0d holds counted", ready,
                               ready_early, ready_late, holds_since_release));
            end
        end
    endtask

    always @(clk or rst_n) begin
        last_input = $realtime;
        if (rst_n === 1'b0 && !reset_seen) begin
            fork
                begin
                    #(SETTLE);
                    reset_seen = 1'b1;
                end
            join_none
        end
        fork
            begin
                #(SETTLE);
                if (reset_seen && $realtime - last_input >= SETTLE) check_levels();
            end
        join_none
    end

    // phase order at every output edge
    // The kit's functional models have zero-delay gates, so the p1e lead shows as event
    // order here; its length in time is measured by the transistor benches.
    always @(p1 or p1e or p1r or p2 or init or ready) begin
        if (reset_seen) begin
            if (unknown({p1, p1e, p1r, p2, init, ready})) begin
                unknown_outputs++;
                fail($sformatf("unknown output: p1 %b p1e %b p1r %b p2 %b init %b ready %b",
                               p1, p1e, p1r, p2, init, ready));
            end
            if ((p1 === 1'b1 || p1e === 1'b1 || p1r === 1'b1) && p2 === 1'b1) begin
                fail($sformatf("overlap: p1 %b p1e %b p1r %b p2 %b", p1, p1e, p1r, p2));
            end
            if ($realtime - last_input > SETTLE) fail("an output moved with no input edge");
        end
    end

    always @(negedge p1) if (reset_seen && p1e !== 1'b0) fail("p1 fell before p1e");
    always @(posedge p1) if (reset_seen && p1e !== 1'b1) fail("p1 rose before p1e");

    // ready against the rule itself: on a rising edge of clk, after exactly eight holds
    // that started at or after the release (nine when the release raced a falling edge)
    int ready_rises = 0;
    realtime ready_delay_least = 1.0e9;
    realtime ready_delay_most = 0.0;

    always @(posedge ready) begin
        if (reset_seen) begin
            ready_rises++;
            if (rst_n !== 1'b1) fail("ready rose in reset");
            if ($realtime - last_rise > SETTLE) fail("ready rose away from a rising edge of clk");
            if (holds_since_release != HOLDS
                    && !(release_raced && holds_since_release == HOLDS + 1)) begin
                fail($sformatf("ready rose after %0d holds", holds_since_release));
            end
            if ($realtime - release_time < ready_delay_least) begin
                ready_delay_least = $realtime - release_time;
            end
            if ($realtime - release_time > ready_delay_most) begin
                ready_delay_most = $realtime - release_time;
            end
        end
    end

    // random resets
    int releases_at_fall = 0;
    int releases_at_rise = 0;
    int resets_clock_stopped = 0;
    int ready_falls = 0;

    always @(negedge ready) if (reset_seen) ready_falls++;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        rst_n = 1'bx;
        #(HALF / 2);
        rst_n = 1'b0;
        #(4 * PERIOD);

        for (int index = 0; index < RESETS; index++) begin
            int kind;
            kind = $random(seed) & 7;

            // release: at a falling edge, at a rising edge, or anywhere
            // A release in the time step of a rising edge makes a zero-width hold here,
            // because the gates have no delay and the NAND sees rst_n before clock_n falls.
            // In silicon that is a runt shorter than one inverter delay, the same partial
            // hold as any release while clk is low, so we release 50 ps after the edge, as
            // the transistor benches do.
            if (kind == 0) begin
                @(negedge clk);
                releases_at_fall++;
            end else if (kind == 1) begin
                @(posedge clk);
                #0.05;
                releases_at_rise++;
            end else begin
                #(random_time(0.001, PERIOD));
            end
            rst_n = 1'b1;

            // run, then reset again, sometimes with the clock stopped
            #(random_time(0.001, 16 * PERIOD));
            if (kind == 2) begin
                clock_running = 1'b0;
                #(random_time(PERIOD, 2 * PERIOD));
                rst_n = 1'b0;
                resets_clock_stopped++;
                #(random_time(PERIOD, 2 * PERIOD));
                clock_running = 1'b1;
            end else begin
                rst_n = 1'b0;
            end
            #(random_time(0.001, 3 * PERIOD));
        end
        rst_n = 1'b1;
        #(12 * PERIOD);

        // every case must have happened
        if (ready_rises < RESETS / 8) fail($sformatf("ready rose only %0d times", ready_rises));
        if (ready_falls < RESETS / 8) fail($sformatf("ready fell only %0d times", ready_falls));
        if (releases_at_fall == 0) fail("no release at a falling edge");
        if (releases_at_rise == 0) fail("no release at a rising edge");
        if (resets_clock_stopped == 0) fail("no reset with the clock stopped");

        $display("releases %0d (at falling edges %0d, at rising edges %0d)", RESETS + 1,
                 releases_at_fall, releases_at_rise);
        $display("resets with the clock stopped %0d", resets_clock_stopped);
        $display("ready rose %0d times, %0.2f to %0.2f periods after the release",
                 ready_rises, ready_delay_least / PERIOD, ready_delay_most / PERIOD);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
