// ----------------------------------------------------------------------------
// dfrbpq_map.v : every flop onto the plain reset flop
// ----------------------------------------------------------------------------

// The chain flops have a synchronous preset and no reset pin of their own,
// so both flops of a DAC pair become sg13g2_dfrbpq_1 with RESET_B tied high.
// Any other flop type is left unmapped and stops the synthesis script.

module \$_DFF_P_ (input C, input D, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(1'b1), .Q(Q));
endmodule

module \$_DFF_PN0_ (input C, input R, input D, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule
