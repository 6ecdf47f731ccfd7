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
    // falling edge sees them.
    int    clocks = 1024;
    string out    = "bits.txt";
    int    handle;
    int    count  = 0;

    initial begin
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("out=%s", out));
        handle = $fopen(out, "w");
        if (handle == 0) $fatal(1, "cannot write %s", out);

        repeat (3) @(posedge clk);
        pd = 1'b0;
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;

        wait (run === 1'b1);
        while (count < clocks) begin
            @(negedge clk);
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
