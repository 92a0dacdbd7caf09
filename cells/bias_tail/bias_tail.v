// bias_tail: bias for the VB rail, with no logic
`timescale 1ps/1fs

module bias_tail (VCC, VEE, VB);
    inout VCC, VEE;
    output VB;

    // The rail is an analog level set by the reference, which the model does not carry
    assign VB = 1'bz;
endmodule
