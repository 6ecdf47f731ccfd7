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

    // Every parameter comes from a characterised corner by plusargs
    // (tools/model_run.py); a missing one stops the run.
    localparam real T     = 3125.0;
    localparam int  STEPS = 32;

    real w_in1, w_d1, w_g, tau_leak1, tau_bw1, x1_clip;
    real w_x1, w_d20, w_d21, w_ff, tau_leak2, tau_bw2, x2_clip;
    real vd1_level, vd2_level, t_rise, t_fall, lag1, lag20, lag21;
    real cmp_offset, cmp_hysteresis, cmp_delay;

    // input: vin_dc + vin_amplitude sin(2 pi vin_cycles (t - input_origin) / (vin_clocks T))
    real vin_dc         = 0.0;
    real vin_amplitude  = 0.0;
    real vin_cycles     = 0.0;
    real vin_clocks     = 1.0;
    real input_origin   = 0.0;     // s, set by the testbench

    task automatic take(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s not given", name);
    endtask

    task automatic take_input(input string name, inout real value);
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
        take_input("vin_dc", vin_dc);     take_input("vin_amplitude", vin_amplitude);
        take_input("vin_cycles", vin_cycles);
        take_input("vin_clocks", vin_clocks);
        if (t_rise + lag1 >= T * 1e-12 || t_fall + lag1 >= T * 1e-12
                || t_rise + lag21 >= T * 1e-12 || t_fall + lag21 >= T * 1e-12)
            $fatal(1, "a DAC edge lags a whole clock, which the model does not hold");
        if (cmp_delay >= T * 1e-12 || cmp_delay < 0.0)
            $fatal(1, "comparator delay %g s is not within one clock", cmp_delay);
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
    // switches do.
    real s1 = 0.0, x1 = 0.0, s2 = 0.0, x2 = 0.0;
    real x1_peak = 0.0, x2_peak = 0.0;
    real reached = 0.0;

    function automatic real clip(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    // one explicit step over [from, to], every DAC level constant in it
    task automatic step(input real from, input real to);
        real width, middle, since, vin, vd1, vd20, vd21;
        width  = to - from;
        middle = (from + to) / 2.0;
        since  = middle - edge_time;
        vin    = vin_dc + vin_amplitude * $sin(2.0 * 3.141592653589793 * vin_cycles
                                               * (middle - input_origin) / (vin_clocks * T * 1e-12));
        vd1    = dac1_sum(since);
        vd20   = dac2_tap(0, lag20, since);
        vd21   = dac2_tap(1, lag21, since);
        if (run !== 1'b1) begin
            s1 = 0.0;  x1 = 0.0;
            s2 = 0.0;  x2 = 0.0;
        end else begin
            s1 = clip(s1 + width * (w_in1 * vin - w_d1 * vd1 - w_g * x2 - s1 / tau_leak1), x1_clip);
            s2 = clip(s2 + width * (w_x1 * x1 - w_d20 * vd20 - w_d21 * vd21 + w_ff * vin
                                    - s2 / tau_leak2), x2_clip);
            x1 = x1 + (s1 - x1) * (1.0 - $exp(-width / tau_bw1));
            x2 = x2 + (s2 - x2) * (1.0 - $exp(-width / tau_bw2));
        end
        if ($abs(x1) > x1_peak) x1_peak = $abs(x1);
        if ($abs(x2) > x2_peak) x2_peak = $abs(x2);
    endtask

    function automatic real sooner(input real next, input real from, input real delay);
        return (edge_time + delay > from && edge_time + delay < next) ? edge_time + delay : next;
    endfunction

    // Integrate up to `target`, split at every DAC edge that falls inside, so
    // that an edge acts at its own time and not at the next grid point.
    task automatic advance(input real target);
        real from, next;
        from = reached;
        while (from < target) begin
            next = target;
            next = sooner(next, from, t_rise + lag1);
            next = sooner(next, from, t_fall + lag1);
            next = sooner(next, from, t_rise + lag20);
            next = sooner(next, from, t_fall + lag20);
            next = sooner(next, from, t_rise + lag21);
            next = sooner(next, from, t_fall + lag21);
            step(from, next);
            from = next;
        end
        reached = target;
    endtask

    // ------------------------------------------------------------------------
    // Clock edge: comparator, DAC edges and the steps of one clock
    // ------------------------------------------------------------------------

    // The steps restart at every rising edge, at the edge time plus k T/32
    // as an exact multiple, so the grid never drifts against the clock. The
    // comparator takes x2 integrated up to the edge. Its flip point moves
    // against the last decision by half the hysteresis, and the SR latch
    // settles cmp_delay after the edge for q0 to take on the next edge.
    logic decision = 1'b0;
    real  threshold, edge_ps;

    always @(posedge clk) begin
        edge_ps = $realtime;
        if (reached == 0.0) reached = edge_ps * 1e-12;
        advance(edge_ps * 1e-12);

        threshold = cmp_offset + (decision ? -0.5 : 0.5) * cmp_hysteresis;
        decision  = x2 > threshold;
        cmp <= #(cmp_delay * 1e12) decision;

        edge_time  = edge_ps * 1e-12;
        dac2_p_old = dac2_p;
        dac2_n_old = dac2_n;
        tap_p_old  = tap_p;
        tap_n_old  = tap_n;

        for (int k = 1; k < STEPS; k++) begin
            #(edge_ps + k * T / STEPS - $realtime);
            advance((edge_ps + k * T / STEPS) * 1e-12);
        end
    end

endmodule
