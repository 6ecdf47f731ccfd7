// ----------------------------------------------------------------------------
// control_cosim.v : control logic gate netlist for d_cosim
// ----------------------------------------------------------------------------

// vlnggen lists the ports of the top module in the order Verilator gives
// them, so they are packed into one input and one output vector. d_cosim
// takes the first pin of each vector as its highest bit.
module control_cosim (
    input  [3:0] pins_in,
    output [1:0] pins_out
);

    control_logic gates (
        .clk   (pins_in[3]),
        .alive (pins_in[2]),
        .run   (pins_in[1]),
        .bit_q0(pins_in[0]),
        .rearm (pins_out[1]),
        .ready (pins_out[0])
    );

endmodule
