// -----------------------------------------------------------------------------
// nilda_seq_cosim.sv  Sequencer top for ngspice d_cosim runs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps the digital vectors onto this module's inputs, then its
// outputs, in declaration order: keep clk rst_n wake, then en pre ready.
module nilda_seq_cosim #(
    parameter int PRE_CYCLES   = 8,
    parameter int READY_CYCLES = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic en,
    output logic pre,
    output logic ready
);

    nilda_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .wake         (wake),
        .pre_cycles   (4'(PRE_CYCLES)),
        .ready_cycles (6'(READY_CYCLES)),
        .en           (en),
        .pre          (pre),
        .ready        (ready)
    );

endmodule
