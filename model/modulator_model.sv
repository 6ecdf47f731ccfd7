// ----------------------------------------------------------------------------
// modulator_model.sv : real-number model of the analog loop
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module modulator_model (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    output logic dout,
    output logic run,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // Defaults are the loop's design values at nominal passives, so that a
    // testbench runs without a parameter set. A characterised corner
    // overrides every one of them by plusargs (tools/model_run.py).
    localparam real T     = 3125.0;
    localparam int  STEPS = 32;

    real w_in1          = 2.200e7;     // 1/s per V of input
    real w_d1           = -5.440e6;     // 1/s per V of each DAC1 tap
    real w_g            = 3.080e6;     // 1/s per V of x2
    real tau_leak1      = 10.0e-6;     // s
    real tau_bw1        = 0.5e-9;      // s
    real x1_clip        = 0.5;         // V
    real w_x1           = 2.382e7;
    real w_d20          = -1.170e7;
    real w_d21          = -2.571e6;
    real w_ff           = 1.548e7;
    real tau_leak2      = 10.0e-6;
    real tau_bw2        = 0.5e-9;
    real x2_clip        = 0.5;
    real vd1_level      = 0.6;         // V, differential
    real vd2_level      = 0.6;
    real t_rise         = 0.58e-9;     // s, clock edge to a rising DAC output
    real t_fall         = 0.59e-9;
    real lag1           = 0.56e-9;     // s, DAC1 unit chain
    real lag20          = 0.044e-9;    // s, DAC2 T networks
    real lag21          = 0.209e-9;
    real cmp_offset     = 0.0;         // V
    real cmp_hysteresis = 0.0;         // V, between the two flip points
    real cmp_delay      = 0.5e-9;      // s

    // input: vin_dc + vin_amplitude sin(2 pi vin_cycles t / (vin_clocks T))
    real vin_dc         = 0.0;
    real vin_amplitude  = 0.0;
    real vin_cycles     = 0.0;
    real vin_clocks     = 1.0;

    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
    endtask

    initial begin
        take("w_in1", w_in1);             take("w_d1", w_d1);
        take("w_g", w_g);                 take("tau_leak1", tau_leak1);
        take("tau_bw1", tau_bw1);         take("x1_clip", x1_clip);
        take("w_x1", w_x1);               take("w_d20", w_d20);
        take("w_d21", w_d21);             take("w_ff", w_ff);
        take("tau_leak2", tau_leak2);     take("tau_bw2", tau_bw2);
        take("x2_clip", x2_clip);         take("vd1_level", vd1_level);
        take("vd2_level", vd2_level);     take("t_rise", t_rise);
        take("t_fall", t_fall);           take("lag1", lag1);
        take("lag20", lag20);             take("lag21", lag21);
        take("cmp_offset", cmp_offset);   take("cmp_hysteresis", cmp_hysteresis);
        take("cmp_delay", cmp_delay);
        take("vin_dc", vin_dc);           take("vin_amplitude", vin_amplitude);
        take("vin_cycles", vin_cycles);   take("vin_clocks", vin_clocks);
        if (t_rise + lag1 >= T * 1e-12 || t_fall + lag1 >= T * 1e-12
                || t_rise + lag21 >= T * 1e-12 || t_fall + lag21 >= T * 1e-12)
            $fatal(1, "a DAC edge lags a whole clock, which the model does not hold");
    end

    // ------------------------------------------------------------------------
    // Loop logic and control logic, RTL
    // ------------------------------------------------------------------------

    logic       cmp = 1'b0;
    logic [1:0] dac2_p, dac2_n;
    logic [3:0] tap_p, tap_n;

    modulator_logic logic_block (
        .clk    (clk),
        .pd     (pd),
        .bias_ok(bias_ok),
        .cmp    (cmp),
        .dac2_p (dac2_p),
        .dac2_n (dac2_n),
        .tap_p  (tap_p),
        .tap_n  (tap_n),
        .dout   (dout),
        .run    (run),
        .ready  (ready)
    );

    // ------------------------------------------------------------------------
    // DAC edges
    // ------------------------------------------------------------------------

    // The flops move on the rising edge. Each DAC half then follows after
    // its driver's rise or fall delay plus its tap's rsil lag, so during an
    // edge both halves of a tap can sit at the same level. A tap's voltage
    // is taken at the driver outputs (P minus N), so the DAC gains w_d* are
    // negative.
    real        edge_time = -1.0e-6;
    logic [1:0] dac2_p_old, dac2_n_old;
    logic [3:0] tap_p_old, tap_n_old;

    always @(posedge clk) begin
        edge_time  = $realtime * 1e-12;
        dac2_p_old = dac2_p;
        dac2_n_old = dac2_n;
        tap_p_old  = tap_p;
        tap_n_old  = tap_n;
    end

    // level of a driver output, which inverts its flop
    function automatic real half(input logic level, input logic previous, input real lag,
                                 input real elapsed);
        logic rising;
        real  delay;
        rising = !level;
        delay  = (rising ? t_rise : t_fall) + lag;
        return (elapsed >= delay ? !level : !previous) ? 1.0 : 0.0;
    endfunction

    function automatic real dac1_sum(input real elapsed);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 4; i++)
            sum += vd1_level * (half(tap_p[i], tap_p_old[i], lag1, elapsed)
                                - half(tap_n[i], tap_n_old[i], lag1, elapsed));
        return sum;
    endfunction

    function automatic real dac2_tap(input int i, input real lag, input real elapsed);
        return vd2_level * (half(dac2_p[i], dac2_p_old[i], lag, elapsed)
                            - half(dac2_n[i], dac2_n_old[i], lag, elapsed));
    endfunction

    // ------------------------------------------------------------------------
    // Integrators
    // ------------------------------------------------------------------------

    // s1, s2 are the ideal integrator states and x1, x2 the opamp outputs,
    // one pole behind. Both are shorted while run is low, as the reset
    // switches do. Steps sit half a step off the clock edges.
    real s1 = 0.0, x1 = 0.0, s2 = 0.0, x2 = 0.0;
    real x1_peak = 0.0, x2_peak = 0.0;
    real vin, vd1, vd20, vd21, since, dt, now;

    function automatic real clip(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    initial begin
        dt = T * 1e-12 / STEPS;
        #(T / STEPS / 2.0);
        forever begin
            now   = $realtime * 1e-12;
            since = now - edge_time;
            vin   = vin_dc + vin_amplitude
                    * $sin(2.0 * 3.141592653589793 * vin_cycles * now / (vin_clocks * T * 1e-12));
            vd1   = dac1_sum(since);
            vd20  = dac2_tap(0, lag20, since);
            vd21  = dac2_tap(1, lag21, since);

            if (run !== 1'b1) begin
                s1 = 0.0;  x1 = 0.0;
                s2 = 0.0;  x2 = 0.0;
            end else begin
                s1 = clip(s1 + dt * (w_in1 * vin - w_d1 * vd1 - w_g * x2 - s1 / tau_leak1), x1_clip);
                s2 = clip(s2 + dt * (w_x1 * x1 - w_d20 * vd20 - w_d21 * vd21 + w_ff * vin
                                     - s2 / tau_leak2), x2_clip);
                x1 = x1 + (s1 - x1) * (1.0 - $exp(-dt / tau_bw1));
                x2 = x2 + (s2 - x2) * (1.0 - $exp(-dt / tau_bw2));
            end
            if ($abs(x1) > x1_peak) x1_peak = $abs(x1);
            if ($abs(x2) > x2_peak) x2_peak = $abs(x2);
            #(T / STEPS);
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // The flip point moves against the last decision by half the hysteresis.
    // The SR latch settles cmp_delay after the edge; q0 takes it on the next
    // edge, so a delay of a whole clock or more would lose the decision.
    logic decision = 1'b0;
    real  threshold;

    always @(posedge clk) begin
        threshold = cmp_offset + (decision ? -0.5 : 0.5) * cmp_hysteresis;
        decision  = x2 > threshold;
        cmp <= #(cmp_delay * 1e12) decision;
    end

endmodule
