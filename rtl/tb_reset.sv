// ----------------------------------------------------------------------------
// tb_reset.sv : reset test of modulator_logic, RTL or gates
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_reset;

    localparam int         PERIOD       = 3125;
    localparam int         RESET_CLOCKS = 4;
    localparam int         IDLE_CLOCKS  = 400;     // longer than READY's count of 300
    localparam logic [4:0] PRESET       = 5'b01100;

    // every input starts unknown, and the flops with them
    logic       clk     = 1'bx;
    logic       pd      = 1'bx;
    logic       bias_ok = 1'bx;
    logic       cmp     = 1'bx;
    logic [1:0] dac2_p, dac2_n;
    logic [3:0] tap_p, tap_n;
    logic       dout, run, ready;

    modulator_logic dut (.*);

    int  passed   = 0;
    int  failed   = 0;
    int  unknown  = 0;
    bit  counting = 1'b0;
    int  clocks   = 0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic int unknown_bits(input logic [14:0] outputs);
        int count = 0;

        foreach (outputs[n]) count += $isunknown(outputs[n]);
        return count;
    endfunction

    task automatic count_unknown(input string when);
        logic [14:0] outputs;
        int          bits;

        outputs = {dac2_p, dac2_n, tap_p, tap_n, dout, run, ready};
        bits    = unknown_bits(outputs);
        unknown += bits;
        check(bits == 0, $sformatf("%0d unknown outputs %b (%s)", bits, outputs, when));
    endtask

    task automatic check_preset(input string when);
        check({dac2_p, tap_p, dout, run, ready} === {PRESET[1:0], PRESET[4:1], PRESET[0], 2'b00}
              && dac2_n === ~PRESET[1:0] && tap_n === ~PRESET[4:1],
              $sformatf("outputs %b %b %b %b %b %b %b, expected the preset (%s)",
                        dac2_p, dac2_n, tap_p, tap_n, dout, run, ready, when));
    endtask

    // ------------------------------------------------------------------------
    // Clocking
    // ------------------------------------------------------------------------

    // One period from a falling edge. cmp changes half a period before the
    // rising edge, and every output is looked at in both clock phases once
    // the reset has had RESET_CLOCKS edges to act.
    task automatic tick(input logic next_cmp, input string when);
        cmp = next_cmp;
        #(PERIOD / 4);
        if (counting) count_unknown({when, ", clock low"});
        #(PERIOD / 4) clk = 1'b1;
        clocks++;
        #(PERIOD / 4);
        if (counting) count_unknown({when, ", clock high"});
        #(PERIOD / 4) clk = 1'b0;
    endtask

    function automatic logic pattern(input int n, input int length);
        return 1'((n / length) % 2);
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int run_rise;
    int ready_rise;
    int run_drops;

    initial begin

        // clock starts with PD and bias_ok still unknown
        #(PERIOD / 4) clk = 1'b0;
        for (int n = 0; n < 2; n++) tick(1'bx, "inputs unknown");

        // PD with the clock running; cmp stays unknown, as from a dead comparator
        pd = 1'b1;
        for (int n = 0; n < RESET_CLOCKS; n++) tick(1'bx, "PD");
        counting = 1'b1;
        check_preset("after the reset clocks");
        for (int n = 0; n < 4; n++) tick(1'bx, "PD held");
        check_preset("PD held");

        // PD released before the bias is ready
        bias_ok = 1'b0;
        tick(1'bx, "bias_ok low");
        pd = 1'b0;
        for (int n = 0; n < 4; n++) tick(1'bx, "bias not ready");
        check_preset("bias not ready");

        // release, then the idle cycle
        bias_ok    = 1'b1;
        clocks     = 0;
        run_rise   = 0;
        ready_rise = 0;
        for (int n = 0; n < IDLE_CLOCKS; n++) begin
            tick(pattern(n, 4), "4/4");
            if (run === 1'b1 && run_rise == 0) run_rise = clocks;
            if (ready === 1'b1 && ready_rise == 0) ready_rise = clocks;
        end
        check(run_rise == 2, $sformatf("run rose on edge %0d after the release, expected 2", run_rise));
        check(ready_rise > run_rise, $sformatf("READY did not rise (run on edge %0d)", run_rise));
        $display("run on edge %0d, READY on edge %0d after the release", run_rise, ready_rise);

        // a pure 3/3 pattern re-arms the preset, which drops run
        run_drops = 0;
        for (int n = 0; n < 300; n++) begin
            tick(pattern(n, 3), "3/3");
            run_drops += run === 1'b0;
        end
        check(run_drops > 0, "run never dropped on a pure 3/3 pattern");
        check(ready === 1'b0, $sformatf("READY %b on a pure 3/3 pattern", ready));

        // PD again while running, with cmp unknown
        #(PERIOD / 3) pd = 1'b1;
        #1 check(run === 1'b0 && ready === 1'b0,
                 $sformatf("run %b READY %b just after PD", run, ready));
        for (int n = 0; n < RESET_CLOCKS; n++) tick(1'bx, "PD again");
        check_preset("PD again");
        pd = 1'b0;
        for (int n = 0; n < IDLE_CLOCKS; n++) tick(pattern(n, 4), "4/4 again");
        check(run === 1'b1 && ready === 1'b1, $sformatf("run %b READY %b after the second release", run, ready));

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown != 0) $fatal(1, "reset test failed");
        $finish;
    end

endmodule
