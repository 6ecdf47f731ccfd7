// ----------------------------------------------------------------------------
// loop_logic.sv : register chain, DAC flops and loop release
// ----------------------------------------------------------------------------

module loop_logic #(
    parameter int         TAP_FIRST = 1,
    parameter logic [4:0] PRESET    = 5'b01100
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       cmp,
    input  logic       rearm,
    output logic [1:0] dac2_p,
    output logic [1:0] dac2_n,
    output logic [3:0] tap_p,
    output logic [3:0] tap_n,
    output logic       dout,
    output logic       run
);

    localparam int LAST = TAP_FIRST + 3;

    if (TAP_FIRST != 0 && TAP_FIRST != 1) begin : g_bad_tap_first
        $error("TAP_FIRST must be 0 or 1");
    end

    // ------------------------------------------------------------------------
    // Release synchroniser
    // ------------------------------------------------------------------------

    logic       allow;
    logic [1:0] sync;

    // rearm comes from a flop of control_logic, so the clear is glitch-free
    assign allow = bias_ok & ~pd & ~rearm;

    always_ff @(posedge clk or negedge allow)
        if (!allow) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // ------------------------------------------------------------------------
    // Register chain and its complement
    // ------------------------------------------------------------------------

    // Every DAC output has a flop of its own, so that no two output ports
    // share a net and the P and N flops of a pair see equal loads. The
    // synthesis script maps flops before any merging, which keeps the copies.
    // The preset is loaded on every edge while run is low. The chain needs
    // the clock running during wake-up, which the release needs anyway, and
    // in exchange every flop is the same plain cell driving from Q.
    logic [LAST:0] chain_p;
    logic [LAST:0] chain_n;
    logic [1:0]    dac2_p_q;
    logic [1:0]    dac2_n_q;
    logic          dout_q;

    always_ff @(posedge clk)
        if (!run) begin
            chain_p <= PRESET[LAST:0];
            chain_n <= ~PRESET[LAST:0];
        end else begin
            chain_p <= {chain_p[LAST-1:0], cmp};
            chain_n <= {chain_n[LAST-1:0], ~cmp};
        end

    // ------------------------------------------------------------------------
    // Inner DAC taps (q0, q1) and output copy of q0
    // ------------------------------------------------------------------------

    always_ff @(posedge clk)
        if (!run) begin
            dac2_p_q <= PRESET[1:0];
            dac2_n_q <= ~PRESET[1:0];
            dout_q   <= PRESET[0];
        end else begin
            dac2_p_q <= {chain_p[0], cmp};
            dac2_n_q <= {chain_n[0], ~cmp};
            dout_q   <= cmp;
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign dac2_p = dac2_p_q;
    assign dac2_n = dac2_n_q;
    assign tap_p  = chain_p[LAST -: 4];
    assign tap_n  = chain_n[LAST -: 4];
    assign dout   = dout_q;

endmodule
