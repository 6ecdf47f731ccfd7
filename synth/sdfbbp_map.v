// ----------------------------------------------------------------------------
// sdfbbp_map.v : every flop onto the set/reset scan flop
// ----------------------------------------------------------------------------

// The scan path is tied off. A preset-to-1 flop and its preset-to-0
// complement both become sg13g2_sdfbbp_1 and both drive from Q, so a DAC
// pair is one cell type with one output pin. Any other flop type is left
// unmapped and stops the synthesis script.

module \$_DFF_PN0_ (input C, input R, input D, output Q);
    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0),
        .SET_B(1'b1), .RESET_B(R), .Q(Q), .Q_N()
    );
endmodule

module \$_DFF_PN1_ (input C, input R, input D, output Q);
    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0),
        .SET_B(R), .RESET_B(1'b1), .Q(Q), .Q_N()
    );
endmodule

module \$_DFF_PP0_ (input C, input R, input D, output Q);
    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0),
        .SET_B(1'b1), .RESET_B(~R), .Q(Q), .Q_N()
    );
endmodule
