// -----------------------------------------------------------------------------
// csl_buf_x2.v    functional model of the CSL buffer, drive 2
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module csl_buf_x2 (
    input  A,
    output Y
);
    assign Y = A;
endmodule
