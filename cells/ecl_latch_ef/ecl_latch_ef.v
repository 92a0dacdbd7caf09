// ecl_latch_ef: differential D latch with clock followers, transparent while CLK is high
`timescale 1ps/1fs

module ecl_latch_ef (D, DN, CLK, CLKN, Q, QN, VCC, VEE, VB);
    input D, DN, CLK, CLKN;
    output Q, QN;
    inout VCC, VEE, VB;

    reg state;

    // A pair that is not complementary leaves the tail split, so the output is unknown
    always @(D or DN or CLK or CLKN)
        if (CLK === 1'b1 && CLKN === 1'b0)
            state = (D ^ DN) === 1'b1 ? D : 1'bx;
        else if (!(CLK === 1'b0 && CLKN === 1'b1))
            state = 1'bx;

    assign Q = state;
    assign QN = ~state;

    // No Liberty is characterised yet, so the paths carry no delay
    specify
        (D => Q) = 0;
        (D => QN) = 0;
        (DN => Q) = 0;
        (DN => QN) = 0;
        (CLK => Q) = 0;
        (CLK => QN) = 0;
        (CLKN => Q) = 0;
        (CLKN => QN) = 0;
    endspecify
endmodule
