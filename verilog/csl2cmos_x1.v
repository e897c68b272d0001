// -----------------------------------------------------------------------------
// csl2cmos_x1.v    functional model of the CSL to CMOS restorer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module csl2cmos_x1 (
    input  A,
    output Y
);
    assign Y = A;
endmodule
