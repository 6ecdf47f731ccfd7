// ----------------------------------------------------------------------------
// tb_control_logic.sv : self-checking testbench of control_logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_control_logic;

    parameter int READY_CLOCKS = 300;
    parameter int STUCK_CLOCKS = 256;
    parameter int PURE_RUNS    = 32;
    parameter int LONG_RUN     = 12;
    parameter int CHECK_CLOCKS = 1024;
    parameter int MEAN_LIMIT   = 16;
    parameter int MIXED_RUNS   = 4;

    localparam int PERIOD    = 3125;
    localparam int CLK_TO_Q  = 300;
    localparam int CYCLES    = 6 * READY_CLOCKS + 16;
    localparam int LOCK_3    = 3 * (PURE_RUNS + 1);
    localparam int LOCK_5    = 5 * (PURE_RUNS + 1);
    localparam int LARGE_RUN = LONG_RUN + 16;
    localparam int WATCH     = 2 * CHECK_CLOCKS;
    localparam int QUARTER   = CHECK_CLOCKS / 4;

    logic clk    = 1'b0;
    logic alive  = 1'bx;
    logic bit_q0 = 1'bx;
    logic run, rearm, ready;

    control_logic dut (.*);

    int passed  = 0;
    int failed  = 0;
    int unknown = 0;

    // ------------------------------------------------------------------------
    // Release synchroniser of loop_logic
    // ------------------------------------------------------------------------

    logic       allow;
    logic [1:0] sync;

    assign allow = alive & ~rearm;
    assign run   = sync[1];

    always @(posedge clk or negedge allow)
        if (!allow) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // ------------------------------------------------------------------------
    // Reference of the lock rules
    // ------------------------------------------------------------------------

    // length counts the equal samples of the current run, starting with the
    // last sample taken while run was low (the preset q0, which belongs to
    // the first run). streak counts the completed runs in a row that are
    // exactly 3 or exactly 5 long and equal to the one before, and
    // PURE_RUNS + 1 of them re-arm.
    //
    // The one-shot check counts since from the clock where a run longer than
    // LONG_RUN ends. balance takes clocks 1 to CHECK_CLOCKS in quarters of
    // QUARTER clocks, each of which must hold within MEAN_LIMIT. mixed takes
    // the runs that end in the last quarter before the deciding clock
    // CHECK_CLOCKS, so a run ending on that clock is left out.
    logic last_bit;
    int   length;
    int   previous;
    int   streak;
    int   clocks;
    bit   armed;
    int   since;
    int   balance;
    bit   balanced;
    int   mixed;
    bit   expect_rearm;
    bit   expect_ready;

    task automatic reference_clear();
        length       = 0;
        previous     = 0;
        streak       = 0;
        clocks       = 0;
        armed        = 1'b0;
        since        = 0;
        balance      = 0;
        balanced     = 1'b0;
        mixed        = 0;
        expect_rearm = 1'b0;
        expect_ready = 1'b0;
    endtask

    function automatic bit odd_length(input int n);
        return n == 3 || n == 5;
    endfunction

    task automatic reference_edge(input logic sampled_run, input logic sampled_bit);
        bit lock;
        bit run_end;
        bit long_end;

        if (!sampled_run) begin
            reference_clear();
            last_bit = sampled_bit;
            length   = 1;
            return;
        end

        clocks++;
        lock     = length > STUCK_CLOCKS;
        run_end  = sampled_bit != last_bit;
        long_end = run_end && length > LONG_RUN;

        // one-shot check
        if (long_end) begin
            armed    = 1'b1;
            since    = 0;
            balance  = 0;
            balanced = 1'b1;
            mixed    = 0;
        end else if (armed) begin
            since++;
            balance += sampled_bit ? 1 : -1;
            if (since % QUARTER == 0) begin
                balanced = balanced && balance <= MEAN_LIMIT && balance >= -MEAN_LIMIT;
                balance  = 0;
            end
            if (since == CHECK_CLOCKS) begin
                lock  |= balanced && mixed == MIXED_RUNS;
                armed  = 1'b0;
            end else if (since > CHECK_CLOCKS - QUARTER && run_end && length != 4
                         && mixed < MIXED_RUNS) begin
                mixed++;
            end
        end

        // pure pattern and run length
        if (run_end) begin
            if (odd_length(length) && length == previous) streak++;
            else                                          streak = odd_length(length);
            previous = length;
            lock    |= streak == PURE_RUNS + 1;
            length   = 1;
        end else if (length <= STUCK_CLOCKS) begin
            length++;
        end
        last_bit = sampled_bit;

        expect_rearm = lock && !expect_rearm;
        expect_ready = clocks > READY_CLOCKS;
    endtask

    // ------------------------------------------------------------------------
    // Output pattern
    // ------------------------------------------------------------------------

    // The pattern plays the runs in lead[] once and then cycles through
    // runs[], starting with a run of zeros, and the level alternates from
    // run to run throughout. Its first two zeros are the preset q0, which q0
    // shows on the edge that releases the chain and on the next. Every
    // release starts the pattern again, except that the first release after
    // a re-arm replaces lead[] and runs[] with later[] when later[] is set.
    int lead[$];
    int runs[];
    int later[];
    int position;

    function automatic logic pattern_bit(input int index);
        int total = 0;
        int cycle;
        int k;

        foreach (lead[n]) begin
            if (index < lead[n]) return 1'(n % 2);
            index -= lead[n];
        end

        foreach (runs[n]) total += runs[n];
        cycle = index / total;
        index = index % total;
        for (k = 0; index >= runs[k]; k++) index -= runs[k];
        return 1'((lead.size() + cycle * runs.size() + k) % 2);
    endfunction

    // PURE_RUNS runs of one odd length, then two other runs
    task automatic odd_then(input int odd, input int first, input int second);
        runs = new[PURE_RUNS + 2];
        foreach (runs[n]) runs[n] = odd;
        runs[PURE_RUNS]     = first;
        runs[PURE_RUNS + 1] = second;
    endtask

    // zero-mean runs of 3 to 5 filling a span of clocks
    task automatic lead_mixed(input int span);
        while (span >= 32) begin
            lead.push_back(4);
            lead.push_back(4);
            lead.push_back(4);
            lead.push_back(3);
            lead.push_back(4);
            lead.push_back(5);
            span -= 24;
        end

        while (span > 8) begin
            lead.push_back(4);
            span -= 4;
        end

        case (span)
            5: lead.push_back(5);
            6: begin lead.push_back(3); lead.push_back(3); end
            7: begin lead.push_back(3); lead.push_back(4); end
            8: begin lead.push_back(4); lead.push_back(4); end
            default: lead.push_back(span);
        endcase
    endtask

    // runs other than 4, in zero-mean groups 3 3 5 5
    task automatic lead_odd(input int count);
        for (int n = 0; n < count; n++) lead.push_back(n % 4 < 2 ? 3 : 5);
    endtask

    // A long run, runs of 4 into the last quarter of the window, then
    // `count` runs other than 4 in zero-mean groups
    task automatic lead_late_odd(input int count);
        lead = '{LARGE_RUN};
        repeat ((CHECK_CLOCKS - QUARTER) / 4 + 4) lead.push_back(4);
        lead_odd(count);
    endtask

    // A long run, runs of 4, then MIXED_RUNS runs other than 4, the last of
    // which ends on the given clock after the long run. The last run takes
    // 5 to 8 clocks so that the runs of 4 fit exactly.
    task automatic lead_last_odd(input int clock);
        int odd[$];
        int span;
        int final_run;

        lead = '{LARGE_RUN};
        for (int n = 0; n < MIXED_RUNS - 1; n++) odd.push_back(n % 4 < 2 ? 3 : 5);
        span = clock;
        foreach (odd[n]) span -= odd[n];
        final_run = 5 + (span - 5) % 4;
        repeat ((span - final_run) / 4) lead.push_back(4);
        foreach (odd[n]) lead.push_back(odd[n]);
        lead.push_back(final_run);
    endtask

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

    task automatic check_outputs(input string when);
        logic [2:0] outputs;

        outputs = {rearm, ready, run};
        if ($isunknown(outputs)) unknown++;
        check(!$isunknown(outputs), $sformatf("unknown output rearm, ready, run %b (%s)", outputs, when));
        check(rearm === expect_rearm, $sformatf("rearm %b, expected %b (%s)", rearm, expect_rearm, when));
        check(ready === expect_ready, $sformatf("ready %b, expected %b (%s)", ready, expect_ready, when));
    endtask

    // ------------------------------------------------------------------------
    // Clocking
    // ------------------------------------------------------------------------

    // A period runs from just after a falling edge. bit_q0 follows a rising
    // edge by a flop's delay: the next pattern bit while run was high at the
    // edge, the preset zero while it was low, and unknown while alive is low.
    int edges;
    int edges_run;
    int first_rearm;
    int first_ready;
    int rearm_count;
    int rearm_edges[$];

    task automatic rise(input string scenario);
        logic sampled_run, sampled_bit;

        #(PERIOD / 2);
        sampled_run = run;
        sampled_bit = bit_q0;
        clk = 1'b1;
        if (alive === 1'b1) reference_edge(sampled_run, sampled_bit);

        #CLK_TO_Q;
        if (alive !== 1'b1)   bit_q0 = 1'bx;
        else if (sampled_run) bit_q0 = pattern_bit(position++);
        else begin
            bit_q0   = 1'b0;
            position = 2;
            if (rearm_count != 0 && later.size() != 0) begin
                lead.delete();
                runs = later;
                later.delete();
            end
        end

        #(PERIOD / 4 - CLK_TO_Q);
        check_outputs({scenario, ", clock high"});
        if (alive === 1'b1)       edges++;
        if (sampled_run === 1'b1) edges_run++;
        if (rearm === 1'b1) begin
            rearm_count++;
            rearm_edges.push_back(edges);
            if (first_rearm == 0) first_rearm = edges_run;
        end
        if (ready === 1'b1 && first_ready == 0) first_ready = edges_run;
    endtask

    task automatic tick(input string scenario);
        rise(scenario);
        #(PERIOD / 4 - 1) clk = 1'b0;
        #1 check_outputs({scenario, ", clock low"});
    endtask

    // alive drops a quarter period after a rising edge, and everything
    // clears at once without waiting for the clock
    task automatic kill(input int cycles, input logic rearm_before, input string scenario);
        rise(scenario);
        check(rearm === rearm_before, $sformatf("rearm %b before alive drops, expected %b (%s)",
                                                rearm, rearm_before, scenario));
        alive  = 1'b0;
        bit_q0 = 1'bx;
        reference_clear();
        #1 check(rearm === 1'b0 && ready === 1'b0 && run === 1'b0,
                 $sformatf("rearm %b ready %b run %b with alive low (%s)", rearm, ready, run, scenario));
        #(PERIOD / 4 - 2) clk = 1'b0;
        #1 check_outputs({scenario, ", alive low"});
        for (int n = 0; n < cycles; n++) tick({scenario, ", alive low"});
        alive  = 1'b1;
        bit_q0 = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    // From alive low: two clocks held, then released with the preset zero
    // on q0, and the pattern for the given number of clocks. lead[] and
    // later[] hold for one scenario only.
    task automatic scenario(input string name, input int cycles);
        alive       = 1'b0;
        bit_q0      = 1'b0;
        position    = 2;
        edges       = 0;
        edges_run   = 0;
        first_rearm = 0;
        first_ready = 0;
        rearm_count = 0;
        rearm_edges.delete();
        reference_clear();
        tick(name);
        tick(name);
        alive = 1'b1;
        for (int n = 0; n < cycles; n++) tick(name);
        lead.delete();
        later.delete();
        $display("%-34s rearm pulses %3d, first on run clock %4d, READY on run clock %4d",
                 name, rearm_count, first_rearm, first_ready);
    endtask

    // READY rises on the READY_CLOCKS + 1st edge with run high, READY_CLOCKS
    // clocks after the chain's first move
    task automatic expect_never(input string name);
        check(rearm_count == 0, $sformatf("%s: %0d rearm pulses, none expected", name, rearm_count));
        check(first_ready == READY_CLOCKS + 1,
              $sformatf("%s: READY on run clock %0d, expected %0d", name, first_ready, READY_CLOCKS + 1));
    endtask

    task automatic expect_lock(input string name, input int clock);
        check(first_rearm == clock,
              $sformatf("%s: first rearm on run clock %0d, expected %0d", name, first_rearm, clock));
        if (clock <= READY_CLOCKS)
            check(first_ready == 0, $sformatf("%s: READY rose on run clock %0d", name, first_ready));
    endtask

    task automatic run_never(input string name, input int cycles);
        scenario(name, cycles);
        expect_never(name);
    endtask

    task automatic run_lock(input string name, input int cycles, input int clock);
        scenario(name, cycles);
        expect_lock(name, clock);
    endtask

    // one re-arm at the given run clock, and none after it
    task automatic run_once(input string name, input int clock);
        scenario(name, clock + WATCH);
        expect_lock(name, clock);
        check(rearm_count == 1, $sformatf("%s: %0d rearm pulses, one expected", name, rearm_count));
    endtask

    // A dead loop re-arms on the same run clock after every release, and
    // the release takes three more edges, so the pulses are clock + 3 edges
    // apart.
    task automatic run_dead(input string name, input int cycles, input int clock);
        scenario(name, cycles);
        expect_lock(name, clock);
        check(first_ready == 0, $sformatf("%s: READY rose on run clock %0d", name, first_ready));
        check(rearm_count == (cycles - 2 - clock) / (clock + 3) + 1,
              $sformatf("%s: %0d rearm pulses, expected %0d",
                        name, rearm_count, (cycles - 2 - clock) / (clock + 3) + 1));
        for (int n = 1; n < rearm_edges.size(); n++)
            check(rearm_edges[n] - rearm_edges[n - 1] == clock + 3,
                  $sformatf("%s: rearm pulses %0d and %0d are %0d edges apart, expected %0d",
                            name, n, n + 1, rearm_edges[n] - rearm_edges[n - 1], clock + 3));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        reference_clear();

        // the rules below are checked at the RTL's own counts; a gate
        // netlist has no parameters left, so it is built with the defaults
`ifndef GATE
        check(dut.READY_CLOCKS == READY_CLOCKS && dut.STUCK_CLOCKS == STUCK_CLOCKS
              && dut.PURE_RUNS == PURE_RUNS,
              $sformatf("control_logic has READY, stuck and pure counts %0d, %0d, %0d, the testbench %0d, %0d, %0d",
                        dut.READY_CLOCKS, dut.STUCK_CLOCKS, dut.PURE_RUNS,
                        READY_CLOCKS, STUCK_CLOCKS, PURE_RUNS));
        check(dut.LONG_RUN == LONG_RUN && dut.CHECK_CLOCKS == CHECK_CLOCKS
              && dut.MEAN_LIMIT == MEAN_LIMIT && dut.MIXED_RUNS == MIXED_RUNS,
              $sformatf("control_logic has check counts %0d, %0d, %0d, %0d, the testbench %0d, %0d, %0d, %0d",
                        dut.LONG_RUN, dut.CHECK_CLOCKS, dut.MEAN_LIMIT, dut.MIXED_RUNS,
                        LONG_RUN, CHECK_CLOCKS, MEAN_LIMIT, MIXED_RUNS));
`endif

        // power-up with every input unknown
        #(PERIOD / 8) alive = 1'b0;
        #1 check_outputs("alive low at power-up");

        // idle cycle
        runs = '{4, 4};
        run_never("4/4", CYCLES);

        // pure odd patterns: the last run of 3 or 5 in a row ends on run
        // clock LOCK_3 or LOCK_5
        runs = '{3, 3};
        run_lock("3/3", 2 * LOCK_3 + 30, LOCK_3);
        runs = '{5, 5};
        run_lock("5/5", 2 * LOCK_5 + 30, LOCK_5);

        // offsets: runs of 3, 4 and 5 mixed, and one equal odd run too few
        runs = '{3, 4, 5, 4, 3, 5, 5, 4, 3, 3, 4, 5, 4, 4};
        run_never("3/4/5 mixed", CYCLES);
        runs = '{3, 5};
        run_never("3/5 alternating", CYCLES);
        odd_then(3, 4, 4);
        run_never("3s, then 4/4", CYCLES);
        odd_then(5, 3, 4);
        run_never("5s, then 3, 4", CYCLES);

        // large inputs
        runs = '{2, 13};
        run_never("13/2", CYCLES);
        runs = '{2, 14};
        run_never("14/2", CYCLES);
        runs = '{14, 2};
        run_never("2/14", CYCLES);
        runs = '{41, 4, 4, 4};
        run_never("41, then 4/4", CYCLES);
        runs = '{2, 124};
        run_never("124/2", CYCLES);

        // near full scale: every long run restarts the check window
        runs = '{2, 136};
        run_never("136/2", CYCLES);
        runs = '{136, 3};
        run_never("3/136", CYCLES);

        // stuck output: a run of STUCK_CLOCKS holds, one clock more re-arms
        // on the edge after its last bit
        runs = '{STUCK_CLOCKS, STUCK_CLOCKS};
        run_never("stuck limit", 8 * STUCK_CLOCKS + 2 * READY_CLOCKS);
        runs = '{STUCK_CLOCKS + 1, 4, 4, 4};
        run_lock("one over, then 4/4", 100 + STUCK_CLOCKS, STUCK_CLOCKS + 1);
        runs = '{4, 4, 4, 4, 4, 4, STUCK_CLOCKS + 1, 4};
        run_lock("4/4, then one over", 200 + STUCK_CLOCKS, 24 + STUCK_CLOCKS + 1);

        // dead loop: READY never rises
        runs = '{8 * STUCK_CLOCKS};
        run_dead("dead loop, q0 low", 5 * STUCK_CLOCKS, STUCK_CLOCKS + 1);
        runs = '{2, 8 * STUCK_CLOCKS};
        run_dead("dead loop, q0 high", 5 * STUCK_CLOCKS, STUCK_CLOCKS + 3);

        // mixed cycle after a large input: the long run ends on run clock
        // LARGE_RUN and the check decides CHECK_CLOCKS clocks later
        lead  = '{LARGE_RUN};
        runs  = '{4, 4, 4, 3, 4, 5};
        later = '{4, 4};
        run_once("long, 4 4 4 3 4 5, then 4/4", LARGE_RUN + CHECK_CLOCKS);
        lead  = '{LARGE_RUN};
        runs  = '{4, 4, 4, 3, 4, 5};
        later = '{4, 4, 4, 3, 4, 5};
        run_once("long, 4 4 4 3 4 5 kept", LARGE_RUN + CHECK_CLOCKS);
        lead  = '{LARGE_RUN};
        runs  = '{3, 4, 5, 4};
        later = '{3, 4, 5, 4};
        run_once("long, 3 4 5 4", LARGE_RUN + CHECK_CLOCKS);
        lead  = '{LARGE_RUN};
        runs  = '{3, 5, 5, 4, 5, 5, 5, 4};
        later = '{3, 5, 5, 4, 5, 5, 5, 4};
        run_once("long, 36-clock cycle", LARGE_RUN + CHECK_CLOCKS);

        // after a large input: runs of 4, an offset, too few odd runs
        lead = '{LARGE_RUN};
        runs = '{4, 4};
        run_never("long, then 4/4", LARGE_RUN + WATCH);
        lead = '{LARGE_RUN};
        runs = '{5, 3};
        run_never("long, then 5 ones, 3 zeros", LARGE_RUN + WATCH);
        lead = '{LARGE_RUN};
        runs = '{3, 5};
        run_never("long, then 3 ones, 5 zeros", LARGE_RUN + WATCH);
        lead_late_odd(MIXED_RUNS - 1);
        runs = '{4, 4};
        run_never($sformatf("long, %0d late odd runs, 4/4", MIXED_RUNS - 1), LARGE_RUN + WATCH);
        lead_late_odd(MIXED_RUNS);
        runs  = '{4, 4};
        later = '{4, 4};
        run_once($sformatf("long, %0d late odd runs, 4/4", MIXED_RUNS), LARGE_RUN + CHECK_CLOCKS);

        // odd runs early in the window do not count
        lead = '{LARGE_RUN};
        lead_odd(4 * MIXED_RUNS);
        runs = '{4, 4};
        run_never($sformatf("long, %0d early odd runs, 4/4", 4 * MIXED_RUNS), LARGE_RUN + WATCH);

        // zero-mean over the window but not in its quarters, as a slow sine
        // through zero gives
        lead = '{LARGE_RUN};
        repeat (QUARTER / 8) begin lead.push_back(5); lead.push_back(3); end
        repeat (QUARTER / 8) begin lead.push_back(3); lead.push_back(5); end
        runs = '{4, 4, 4, 3, 4, 5};
        run_never("long, +1/4 then -1/4, then mixed", LARGE_RUN + WATCH);

        // a run ending on the deciding clock is not counted
        lead_last_odd(CHECK_CLOCKS - 1);
        runs  = '{4, 4};
        later = '{4, 4};
        run_once("last odd run one clock early", LARGE_RUN + CHECK_CLOCKS);
        lead_last_odd(CHECK_CLOCKS);
        runs = '{4, 4};
        run_never("last odd run on the last clock", LARGE_RUN + WATCH);

        // the check looks once, so a mixed cycle after a quiet window holds
        lead = '{LARGE_RUN};
        repeat (CHECK_CLOCKS / 4 + 2) lead.push_back(4);
        runs = '{4, 4, 4, 3, 4, 5};
        run_never("long, 4/4 window, then mixed", LARGE_RUN + 2 * WATCH);

        // a second long run restarts the window, also on its last clock
        lead  = '{LARGE_RUN};
        lead_mixed(CHECK_CLOCKS / 2);
        lead.push_back(LONG_RUN + 1);
        runs  = '{4, 4, 4, 3, 4, 5};
        later = '{4, 4};
        run_once("second long run in the window",
                 LARGE_RUN + CHECK_CLOCKS / 2 + LONG_RUN + 1 + CHECK_CLOCKS);
        lead  = '{LARGE_RUN};
        lead_mixed(CHECK_CLOCKS - LONG_RUN - 1);
        lead.push_back(LONG_RUN + 1);
        runs  = '{4, 4, 4, 3, 4, 5};
        later = '{4, 4};
        run_once("second long run on the last clock", LARGE_RUN + 2 * CHECK_CLOCKS);

        // long run threshold
        lead = '{4, 4, LONG_RUN};
        runs = '{4, 4, 4, 3, 4, 5};
        run_never($sformatf("run of %0d, then 4 4 4 3 4 5", LONG_RUN), 8 + LONG_RUN + WATCH);
        lead  = '{4, 4, LONG_RUN + 1};
        runs  = '{4, 4, 4, 3, 4, 5};
        later = '{4, 4};
        run_once($sformatf("run of %0d, then 4 4 4 3 4 5", LONG_RUN + 1), 8 + LONG_RUN + 1 + CHECK_CLOCKS);

        // alive low in the middle of a run, with READY high
        runs = '{4, 4};
        scenario("4/4, alive drops", READY_CLOCKS + 26);
        kill(3, 1'b0, "alive low in a run");
        edges_run   = 0;
        first_ready = 0;
        for (int n = 0; n < READY_CLOCKS + 16; n++) tick("after alive returns");
        check(first_ready == READY_CLOCKS + 1,
              $sformatf("READY on run clock %0d after alive returns, expected %0d",
                        first_ready, READY_CLOCKS + 1));

        // alive low a quarter period after a rearm pulse rose
        runs = '{3, 3};
        scenario("3/3, alive drops", LOCK_3 + 1);
        kill(2, 1'b1, "alive low with rearm high");
        edges_run   = 0;
        first_rearm = 0;
        for (int n = 0; n < LOCK_3 + 13; n++) tick("after alive returns, 3/3");
        check(first_rearm == LOCK_3, $sformatf("first rearm on run clock %0d after alive returns, expected %0d",
                                               first_rearm, LOCK_3));

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "control_logic testbench failed");
        $finish;
    end

endmodule
