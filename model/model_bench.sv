// ----------------------------------------------------------------------------
// model_bench.sv : records the model's output bits
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_bench;

    localparam real T = 3125.0;

    logic clk     = 1'b0;
    logic pd      = 1'b1;
    logic bias_ok = 1'b0;
    logic dout, run, ready;

    modulator_model dut (.*);

    always #(T / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // One line a clock from the release on: DOUT, RUN and READY as the
    // falling edge sees them. The release can wait start_clocks in PD, and
    // the input can step to step_volts for step_clocks, step_at clocks after
    // the release.
    int    clocks       = 1024;
    int    start_clocks = 0;
    int    step_at      = -1;
    int    step_clocks  = 0;
    real   step_volts   = 0.0;
    real   base;
    string out          = "bits.txt";
    int    handle;
    int    count        = 0;

    initial begin
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("start_clocks=%d", start_clocks));
        void'($value$plusargs("step_at=%d", step_at));
        void'($value$plusargs("step_clocks=%d", step_clocks));
        void'($value$plusargs("step_volts=%f", step_volts));
        void'($value$plusargs("out=%s", out));
        handle = $fopen(out, "w");
        if (handle == 0) $fatal(1, "cannot write %s", out);

        repeat (start_clocks) @(posedge clk);
        dut.input_origin = $realtime * 1e-12;
        repeat (3) @(posedge clk);
        pd = 1'b0;
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;

        wait (run === 1'b1);
        base = dut.vin_dc;
        while (count < clocks) begin
            @(negedge clk);
            if (count == step_at) dut.vin_dc = base + step_volts;
            if (count == step_at + step_clocks) dut.vin_dc = base;
            if ($isunknown(dout) || $isunknown(run) || $isunknown(ready)) $fatal(1, "unknown output %b%b%b at clock %0d", dout, run, ready, count);
            $fwrite(handle, "%0d %0d %0d\n", dout, run, ready);
            count++;
        end
        $fclose(handle);
        $display("x1_peak_v = %.5f", dut.x1_peak);
        $display("x2_peak_v = %.5f", dut.x2_peak);
        $finish;
    end

endmodule
