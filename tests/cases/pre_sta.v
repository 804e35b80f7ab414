module pre_sta (A, B, C, G, RN, Z, ZN, GE);
    input A, B, C, G, RN;
    output Z, ZN, GE;

    wc_pre_1 u_pre (.A(A), .B(B), .C(C), .G(G), .RN(RN), .Z(Z), .ZN(ZN), .GE(GE));
endmodule
