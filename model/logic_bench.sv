// ----------------------------------------------------------------------------
// logic_bench.sv : loop and control logic checked around the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_bench;

    localparam real T = 3125.0;

    // counts of the RTL under test
    int ready_clocks;
    int stuck_limit;
    int check_clocks;

    logic clk     = 1'b0;
    logic pd      = 1'b1;
    logic bias_ok = 1'b0;
    logic dout, run, ready;

    modulator_model dut (.*);

    always #(T / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Counted on the falling edge: re-arm pulses, clocks since the release,
    // and the lengths of the runs of DOUT.
    int   rearms       = 0;
    int   since_run    = 0;
    int   ready_clock  = -1;
    int   run_length   = 0;
    int   longest      = 0;
    int   clean_runs   = 0;
    logic last_dout    = 1'b0;

    always @(negedge clk) begin
        if (dut.logic_block.rearm === 1'b1) rearms++;
        if (run !== 1'b1) begin
            since_run   = 0;
            ready_clock = -1;
            run_length  = 0;
            clean_runs  = 0;
        end else begin
            since_run++;
            if (ready === 1'b1 && ready_clock < 0) ready_clock = since_run;
            if (dout === last_dout) run_length++;
            else begin
                if (run_length > longest) longest = run_length;
                clean_runs = run_length == 4 ? clean_runs + 1 : 0;
                run_length = 1;
            end
        end
        last_dout = dout;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic set_input(input real volts);
        dut.vin_dc = volts;
    endtask

    task automatic power_down(input int clocks);
        pd = 1'b1;
        bias_ok = 1'b0;
        repeat (clocks) @(posedge clk);
        check(dout === 1'b0 && ready === 1'b0 && run === 1'b0,
              $sformatf("outputs %b%b%b in PD, 000 expected", dout, run, ready));
    endtask

    task automatic release_loop();
        pd = 1'b0;
        repeat (3) @(posedge clk);
        bias_ok = 1'b1;
        wait (run === 1'b1);
        longest = 0;
        rearms  = 0;
    endtask

    // READY must rise exactly ready_clocks after the release, with no re-arm
    task automatic expect_ready(input string when);
        repeat (ready_clocks + 8) @(negedge clk);
        check(rearms == 0, $sformatf("%0d re-arms after the release (%s)", rearms, when));
        check(ready === 1'b1, $sformatf("READY low %0d clocks after the release (%s)",
                                        ready_clocks + 8, when));
        check(ready_clock >= ready_clocks && ready_clock <= ready_clocks + 2,
              $sformatf("READY at clock %0d, %0d expected (%s)", ready_clock, ready_clocks, when));
    endtask

    // runs of exactly 4 again, at most `clocks` after now
    task automatic expect_cycle(input int clocks, input string when);
        int waited;
        waited = 0;
        while (clean_runs < 16 && waited < clocks) begin
            @(negedge clk);
            waited++;
        end
        check(clean_runs >= 16, $sformatf("no 16 runs of 4 within %0d clocks (%s)", clocks, when));
    endtask

    task automatic hold(input int clocks, input string when);
        repeat (clocks) @(negedge clk);
        check(rearms == 0, $sformatf("%0d re-arms while held (%s)", rearms, when));
        check(ready === 1'b1, $sformatf("READY fell while held (%s)", when));
        check(longest <= stuck_limit,
              $sformatf("a run of %0d clocks while held (%s)", longest, when));
    endtask

    // a held input from the release: READY up at the end, at most one re-arm
    task automatic hold_from_release(input real volts, input int clocks);
        string when;
        when = $sformatf("held at %+.3f V from the release", volts);
        power_down(8);
        set_input(volts);
        release_loop();
        repeat (clocks) @(negedge clk);
        check(rearms <= 1, $sformatf("%0d re-arms (%s)", rearms, when));
        check(ready === 1'b1, $sformatf("READY low after %0d clocks (%s)", clocks, when));
        check(longest <= stuck_limit, $sformatf("a run of %0d clocks (%s)", longest, when));
    endtask

    // the comparator forced high for a long run, then through the run
    // lengths of pattern over and over
    int   pattern[];
    logic forced_level;

    task automatic force_runs(input int long_run, input int clocks);
        int position, left;
        position     = -1;
        left         = long_run;
        forced_level = 1'b1;
        repeat (clocks) begin
            force dut.cmp = forced_level;
            @(posedge clk);
            #(T / 2.0);
            left--;
            if (left == 0) begin
                position     = (position + 1) % pattern.size();
                left         = pattern[position];
                forced_level = !forced_level;
            end
        end
    endtask

    // From a fresh release, a forced long run, then pattern over the check
    // window and beyond; the loop must come back to runs of 4 afterwards.
    task automatic forced_after_long_run(input string what, input int expected);
        power_down(8);
        set_input(0.0);
        release_loop();
        expect_ready({"before a long run and ", what});
        force_runs(40, check_clocks + 1200);
        check(rearms == expected, $sformatf("%0d re-arms on a long run and %s, %0d expected",
                                            rearms, what, expected));
        release dut.cmp;
        expect_cycle(2000, {"after a long run and ", what});
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real levels[3]  = '{-0.45, 0.0, 0.45};
    real offsets[3] = '{-1.0e-3, 1.0e-3, -0.3e-3};
    real held[10]   = '{-0.595, -0.5, -0.3, -0.1, -0.02, 0.02, 0.1, 0.3, 0.5, 0.595};
    real big[4]     = '{-0.45, 0.45, -0.72, 0.72};
    int  forced[3]  = '{3, 5, 0};
    int  start_clocks = 0;

    initial begin
        ready_clocks = dut.logic_block.control.READY_CLOCKS;
        stuck_limit  = dut.logic_block.control.STUCK_CLOCKS;
        check_clocks = dut.logic_block.control.CHECK_CLOCKS;
        void'($value$plusargs("start_clocks=%d", start_clocks));
        repeat (4 + start_clocks) @(posedge clk);

        // release at each DC level, held for 2000 clocks
        foreach (levels[i]) begin
            power_down(8);
            set_input(levels[i]);
            release_loop();
            expect_ready($sformatf("release at %+.2f V", levels[i]));
            hold(2000, $sformatf("at %+.2f V", levels[i]));
        end

        // a part's own offset
        foreach (offsets[i]) begin
            power_down(8);
            set_input(offsets[i]);
            release_loop();
            expect_ready($sformatf("offset %+.1f mV", offsets[i] * 1e3));
            hold(2000, $sformatf("offset %+.1f mV", offsets[i] * 1e3));
        end

        // held inputs over the legal range
        foreach (held[i]) hold_from_release(held[i], ready_clocks + check_clocks + 1200);

        // return from large inputs and from overload, at four clock phases
        foreach (big[i]) begin
            for (int phase = 0; phase < 4; phase++) begin
                power_down(8);
                set_input(0.0);
                release_loop();
                expect_ready("before the step");
                repeat (phase) @(posedge clk);
                set_input(big[i]);
                repeat (400) @(posedge clk);
                set_input(0.0);
                rearms = 0;
                expect_cycle(check_clocks + 1200, $sformatf("back from %+.2f V, phase %0d", big[i], phase));
                check(rearms <= 1, $sformatf("%0d re-arms after the return from %+.2f V, phase %0d",
                                             rearms, big[i], phase));
            end
        end

        // forced comparator patterns: 3/3, 5/5 and stuck must re-arm
        foreach (forced[i]) begin
            power_down(8);
            set_input(0.0);
            release_loop();
            expect_ready("before the forced pattern");
            for (int k = 0; k < 400; k++) begin
                force dut.cmp = forced[i] == 0 ? 1'b1 : (k / forced[i]) % 2;
                @(posedge clk);
                #(T / 2.0);
            end
            release dut.cmp;
            check(rearms > 0, $sformatf("no re-arm on a forced pattern of %0d", forced[i]));
            rearms = 0;
            expect_cycle(2000, $sformatf("after a forced pattern of %0d", forced[i]));
        end

        // a long run, then a zero-mean mixed cycle (one re-arm) or runs of 4
        pattern = '{4, 4, 4, 3, 4, 5};
        forced_after_long_run("the 24-clock cycle", 1);
        pattern = '{3, 4, 5, 4};
        forced_after_long_run("the 16-clock cycle", 1);
        pattern = '{4, 4};
        forced_after_long_run("runs of 4", 0);

        // comparator stuck from the release: READY never rises
        power_down(8);
        force dut.cmp = 1'b1;
        release_loop();
        repeat (4 * stuck_limit) begin
            @(negedge clk);
            check(ready !== 1'b1, "READY high with the comparator stuck from the release");
        end
        check(rearms >= 3, $sformatf("%0d re-arms with the comparator stuck from the release", rearms));
        release dut.cmp;
        expect_cycle(2000, "after the stuck comparator");

        // PD in the middle of a run, then a second release
        power_down(8);
        set_input(0.0);
        release_loop();
        repeat (202) @(posedge clk);
        #(T / 4.0);
        power_down(2);
        release_loop();
        expect_ready("second release");
        expect_cycle(200, "second release");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
