// -----------------------------------------------------------------------------
// csl_inv_x1.v    functional model of the CSL inverter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module csl_inv_x1 (
    input  A,
    output Y
);
    assign Y = !A;
endmodule
