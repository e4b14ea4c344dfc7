// -----------------------------------------------------------------------------
// nilda_seq_clock_gate.sv  Latch-based clock gate for the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// The kit's own gate (sg13g2_lgcp_1) is used where NILDA_KIT_CLOCK_GATE is
// defined. Otherwise the latch below maps to sg13g2_dllrq_1 through the flow's
// latch map, with an AND gate after it.
module nilda_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

`ifdef NILDA_KIT_CLOCK_GATE
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clock)
    );
`else
    logic enable_latched;

    // transparent while the clock is low, so the gate cannot glitch
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clock = clk & enable_latched;
`endif

endmodule
