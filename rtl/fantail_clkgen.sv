// Phase generator and start-up sequencer for the track-and-hold. Two cross-coupled NOR gates
// of kit cells, each with a pair of delay cells in its loop, turn clk into the non-overlapping
// track (p1) and hold (p2) phases, with the early phase p1e taken ahead of the p1 delay cells.
// While rst_n is low the T/H tracks and init presets the CMFB, and after the release a small
// counter raises ready once the CMFB has had eight full holds to settle.

`default_nettype none

module fantail_clkgen (
    input  wire clk,
    input  wire rst_n,
    output wire p1,
    output wire p1e,
    output wire p1r,
    output wire p2,
    output wire init,
    output logic ready
);

    wire clock_n;
    wire track;
    wire track_n;
    wire early_p1;
    wire early_p2;
    wire delayed_p1;
    wire delayed_p2;
    wire late_p1;
    wire late_p2;
    wire reset;

    // track request, forced by reset
    sky130_fd_sc_hd__inv_1 u_clock_inv (.A(clk), .Y(clock_n));
    sky130_fd_sc_hd__nand2_1 u_track (.A(clock_n), .B(rst_n), .Y(track));
    sky130_fd_sc_hd__inv_1 u_track_inv (.A(track), .Y(track_n));

    // non-overlap latch
    // Each NOR takes the other phase from its output buffer, so the gap covers the
    // buffers as well as the delay cells.
    sky130_fd_sc_hd__nor2_1 u_nor_p1 (.A(track_n), .B(p2), .Y(early_p1));
    sky130_fd_sc_hd__nor2_1 u_nor_p2 (.A(track), .B(p1), .Y(early_p2));

    // Two delay cells per phase set both the p1e lead and the gap. dlygate4sd3_1 is
    // avoided because its 0.42/0.5 hvt PMOS falls in a model bin that ngspice rejects at ss.
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay_long_p1 (.A(early_p1), .X(delayed_p1));
    sky130_fd_sc_hd__clkdlybuf4s25_1 u_delay_short_p1 (.A(delayed_p1), .X(late_p1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay_long_p2 (.A(early_p2), .X(delayed_p2));
    sky130_fd_sc_hd__clkdlybuf4s25_1 u_delay_short_p2 (.A(delayed_p2), .X(late_p2));

    // phase buffers
    sky130_fd_sc_hd__buf_4 u_buffer_p1e (.A(early_p1), .X(p1e));
    sky130_fd_sc_hd__buf_4 u_buffer_p1 (.A(late_p1), .X(p1));

    // output short from the p2 side
    // p1r stays closed through both gaps and opens as p2 closes, so the OTA is never left open
    // loop while the input gates kick the floating plates. The NOR takes p2 itself as well, so
    // p1r cannot close before p2 has opened at the end of a hold.
    sky130_fd_sc_hd__nor2_2 u_short_p1r (.A(late_p2), .B(p2), .Y(p1r));
    sky130_fd_sc_hd__buf_4 u_buffer_p2 (.A(late_p2), .X(p2));

    // CMFB preset
    sky130_fd_sc_hd__inv_1 u_reset_inv (.A(rst_n), .Y(reset));
    sky130_fd_sc_hd__buf_2 u_buffer_init (.A(reset), .X(init));

    // hold counter
    // A hold counts when rst_n is already high at the falling edge of clk that starts it, and
    // ready rises on the rising edge that ends the eighth counted hold, so the hold after it is
    // the first valid one. A release at a rising edge (as in the benches, at 100 ns) thus gives
    // ready exactly eight periods later. A release within the flops' recovery time of a falling
    // edge may miss that hold, and ready then rises one period later; only the lowest bit moves
    // on the first count, so such a release can shift the count but never corrupt it.
    localparam int unsigned HOLDS = 8;

    logic [3:0] holds;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holds <= '0;
        end else if (holds != HOLDS) begin
            holds <= holds + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
        end else begin
            ready <= holds == HOLDS;
        end
    end

endmodule

`default_nettype wire
