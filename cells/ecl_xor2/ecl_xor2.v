// ecl_xor2: differential exclusive OR, Y = A xor B
`timescale 1ps/1fs

module ecl_xor2 (A, AN, B, BN, Y, YN, VCC, VEE, VB);
    input A, AN, B, BN;
    output Y, YN;
    inout VCC, VEE, VB;

    // A pair that is not complementary leaves its current split, so the output is unknown
    wire valid = ((A ^ AN) === 1'b1) && ((B ^ BN) === 1'b1);

    assign Y = valid ? A ^ B : 1'bx;
    assign YN = valid ? ~(A ^ B) : 1'bx;

    // No Liberty is characterised yet, so the paths carry no delay
    specify
        (A => Y) = 0;
        (A => YN) = 0;
        (AN => Y) = 0;
        (AN => YN) = 0;
        (B => Y) = 0;
        (B => YN) = 0;
        (BN => Y) = 0;
        (BN => YN) = 0;
    endspecify
endmodule
