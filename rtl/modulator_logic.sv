// ----------------------------------------------------------------------------
// modulator_logic.sv : loop logic with its lock detector
// ----------------------------------------------------------------------------

module modulator_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [1:0] dac2_p,
    output logic [1:0] dac2_n,
    output logic [3:0] tap_p,
    output logic [3:0] tap_n,
    output logic       dout,
    output logic       run,
    output logic       ready
);

    logic rearm;

    loop_logic loop (
        .clk    (clk),
        .pd     (pd),
        .bias_ok(bias_ok),
        .cmp    (cmp),
        .rearm  (rearm),
        .dac2_p (dac2_p),
        .dac2_n (dac2_n),
        .tap_p  (tap_p),
        .tap_n  (tap_n),
        .dout   (dout),
        .run    (run)
    );

    control_logic control (
        .clk   (clk),
        .alive (bias_ok & ~pd),
        .run   (run),
        .bit_q0(dout),
        .rearm (rearm),
        .ready (ready)
    );

endmodule
