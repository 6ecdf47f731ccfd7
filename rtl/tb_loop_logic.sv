// ----------------------------------------------------------------------------
// tb_loop_logic.sv : self-checking testbench of loop_logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_loop_logic;

    parameter int         TAP_FIRST = 1;
    parameter logic [4:0] PRESET    = 5'b01100;
    parameter int         SEED      = 7;

    localparam int PERIOD = 3125;

    // Inputs start unknown, as on a rail that has just come up.
    logic       clk     = 1'b0;
    logic       pd      = 1'bx;
    logic       bias_ok = 1'bx;
    logic       cmp     = 1'bx;
    logic       rearm   = 1'bx;
    logic       dout, run;
    logic [1:0] dac2_p, dac2_n;
    logic [3:0] tap_p, tap_n;

`ifdef GATE
    loop_logic dut (.*);
`else
    loop_logic #(.TAP_FIRST(TAP_FIRST), .PRESET(PRESET)) dut (.*);
`endif

    int         passed  = 0;
    int         failed  = 0;
    int         unknown = 0;
    int         seed    = SEED;
    logic [4:0] chain;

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

    task automatic check_outputs(input bit running, input string when);
        logic [13:0] outputs;
        logic [3:0]  taps;

        outputs = {dac2_p, dac2_n, tap_p, tap_n, dout, run};
        taps    = chain[TAP_FIRST +: 4];
        if ($isunknown(outputs)) unknown++;

        check(!$isunknown(outputs), $sformatf("unknown output %b (%s)", outputs, when));
        check(run === running, $sformatf("run %b, expected %b (%s)", run, running, when));
        check(dac2_p === chain[1:0] && dout === chain[0],
               $sformatf("dac2_p %b dout %b, expected %b (%s)", dac2_p, dout, chain[1:0], when));
        check(tap_p === taps, $sformatf("tap_p %b, expected %b (%s)", tap_p, taps, when));
        check(dac2_n === ~dac2_p, $sformatf("dac2_n %b with dac2_p %b (%s)", dac2_n, dac2_p, when));
        check(tap_n === ~tap_p, $sformatf("tap_n %b with tap_p %b (%s)", tap_n, tap_p, when));
    endtask

    // The release drops at once, while the chain takes its preset on the
    // next rising edge.
    task automatic check_stopped(input string when);
        check(run === 1'b0, $sformatf("run %b, expected 0 (%s)", run, when));
    endtask

    // ------------------------------------------------------------------------
    // Clocking
    // ------------------------------------------------------------------------

    // One period from a falling edge to the next. cmp is set half a period
    // before the rising edge and flipped while the clock is high, so a flop
    // that samples on the wrong edge or passes data through is caught.
    task automatic tick(input logic next_cmp, input bit shifting, input bit running);
        cmp = next_cmp;
        #(PERIOD / 2) clk = 1'b1;
        chain = shifting ? {chain[3:0], next_cmp} : PRESET;
        #(PERIOD / 4);
        check_outputs(running, "after the rising edge");
        cmp = ~next_cmp;
        #(PERIOD / 4 - 1) clk = 1'b0;
        #1;
        check_outputs(running, "after the falling edge");
    endtask

    function automatic logic random_bit();
        return 1'($urandom(seed) >> 11);
    endfunction

    // Pattern of the idle cycle, four ones then four zeros.
    function automatic logic idle_bit(input int n);
        return 1'((n / 4) % 2 == 0);
    endfunction

    // Release from a held state with the request already up: run rises on
    // the second rising edge and the chain first moves on the third.
    task automatic start_loop(input int cycles);
        tick(random_bit(), 1'b0, 1'b0);
        tick(random_bit(), 1'b0, 1'b1);
        for (int n = 0; n < cycles; n++)
            tick(n < 16 ? idle_bit(n) : random_bit(), 1'b1, 1'b1);
    endtask

    task automatic hold(input int cycles);
        for (int n = 0; n < cycles; n++) tick(random_bit(), 1'b0, 1'b0);
    endtask

    // rearm as from a flop: up just after one rising edge, down just after
    // the next. The chain takes its preset on that next edge, and run rises
    // two edges later, so run is low for three clocks.
    task automatic rearm_pulse();
        cmp = random_bit();
        #(PERIOD / 2) clk = 1'b1;
        chain = {chain[3:0], cmp};
        #(PERIOD / 8) rearm = 1'b1;
        #1 check_stopped("rearm raised");
        #(PERIOD / 8 - 1);
        cmp = ~cmp;
        #(PERIOD / 4 - 1) clk = 1'b0;
        #1;

        cmp = random_bit();
        #(PERIOD / 2) clk = 1'b1;
        chain = PRESET;
        #(PERIOD / 8) rearm = 1'b0;
        #(PERIOD / 8) check_outputs(1'b0, "rearm dropped");
        cmp = ~cmp;
        #(PERIOD / 4 - 1) clk = 1'b0;
        #1;
        check_outputs(1'b0, "after rearm, falling edge");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        chain = PRESET;

        // power-up in PD
        #(PERIOD / 8);
        pd      = 1'b1;
        bias_ok = 1'b0;
        cmp     = 1'b0;
        rearm   = 1'b0;
        #(PERIOD / 8);
        check_stopped("PD at power-up");
        #(PERIOD / 4);
        hold(4);

        // PD released, bias not ready
        pd = 1'b0;
        hold(6);

        // first release
        bias_ok = 1'b1;
        start_loop(40);

        // PD asserted while the clock is low
        #(PERIOD / 5) pd = 1'b1;
        chain = PRESET;
        #1 check_stopped("PD asserted, clock low");
        hold(3);
        pd = 1'b0;
        start_loop(24);

        // PD asserted while the clock is high
        cmp = random_bit();
        #(PERIOD / 2) clk = 1'b1;
        chain = {chain[3:0], cmp};
        #(PERIOD / 4) pd = 1'b1;
        chain = PRESET;
        #1 check_stopped("PD asserted, clock high");
        #(PERIOD / 4 - 1) clk = 1'b0;
        hold(2);
        pd = 1'b0;
        start_loop(24);

        // bias-ready glitch
        #(PERIOD / 5) bias_ok = 1'b0;
        chain = PRESET;
        #1 check_stopped("bias-ready dropped mid-run");
        #(PERIOD / 5 - 1) bias_ok = 1'b1;
        start_loop(24);

        // a request over one edge only never starts the loop
        pd = 1'b1;
        chain = PRESET;
        hold(2);
        pd = 1'b0;
        tick(random_bit(), 1'b0, 1'b0);
        pd = 1'b1;
        hold(1);
        pd = 1'b0;
        start_loop(64);

        // rearm pulse, then once more right after the loop restarts
        rearm_pulse();
        start_loop(30);
        rearm_pulse();
        start_loop(1);
        rearm_pulse();
        start_loop(24);

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "loop_logic testbench failed");
        $finish;
    end

endmodule
