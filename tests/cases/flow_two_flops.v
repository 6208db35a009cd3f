module flow_two_flops (CLK, D, Q);
    input CLK;
    input D;
    output Q;

    wire high;
    wire first;

    sg13g2_tiehi tie (.L_HI(high));
    sg13g2_dfrbpq_1 first_stage (.CLK(CLK), .D(D), .RESET_B(high), .Q(first));
    sg13g2_dfrbpq_1 second_stage (.CLK(CLK), .D(first), .RESET_B(high), .Q(Q));
endmodule
