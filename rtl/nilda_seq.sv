// -----------------------------------------------------------------------------
// nilda_seq.sv  Wake sequencer for the amplifier's EN and PRE
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module nilda_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [3:0] pre_cycles,
    input  logic [5:0] ready_cycles,
    output logic       en,
    output logic       pre,
    output logic       ready
);

    // wake synchroniser, on the free-running clock
    logic wake_meta;
    logic wake_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // clock gate
    // The sequence flops see a clock only while they have work: a wake to
    // start, a count to finish or a wake to end. Idle and settled awake, only
    // the synchroniser's two flops are clocked.
    logic       [6:0] count_next;
    logic             pre_done;
    logic             ready_done;
    logic             clock_enable;
    logic             gated_clock;
    logic       [5:0] count;

    assign clock_enable = en ? (pre | ~ready | ~wake_sync) : wake_sync;

    nilda_seq_clock_gate clock_gate (
        .clk         (clk),
        .enable      (clock_enable),
        .gated_clock (gated_clock)
    );

    // sequence
    // A wake that ends while PRE is high is stretched to the end of the pulse,
    // and EN, PRE and READY fall together there. PRE is therefore whole or
    // absent, and never high while EN is low, so the bias boost never fights
    // the power-down pull-downs.
    assign count_next = {1'b0, count} + 7'd1;
    assign pre_done   = (count_next == {3'b000, pre_cycles});
    assign ready_done = (count_next == {1'b0, ready_cycles});

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            en    <= 1'b0;
            pre   <= 1'b0;
            ready <= 1'b0;
            count <= 6'd0;
        end else if (!en) begin
            if (wake_sync) begin
                en    <= 1'b1;
                pre   <= (pre_cycles != 4'd0);
                ready <= (ready_cycles == 6'd0);
                count <= 6'd0;
            end
        end else if (!wake_sync && (!pre || pre_done)) begin
            en    <= 1'b0;
            pre   <= 1'b0;
            ready <= 1'b0;
            count <= 6'd0;
        end else begin
            if (pre && pre_done)
                pre <= 1'b0;
            if (!ready && ready_done)
                ready <= 1'b1;
            if (count != 6'h3f)
                count <= count_next[5:0];
        end
    end

endmodule
