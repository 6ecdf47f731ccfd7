// ----------------------------------------------------------------------------
// control_logic.sv : READY and the limit-cycle lock detector
// ----------------------------------------------------------------------------

module control_logic #(
    parameter int READY_CLOCKS = 300,
    parameter int STUCK_CLOCKS = 256,
    parameter int PURE_RUNS    = 32,
    parameter int LONG_RUN     = 12,
    parameter int CHECK_CLOCKS = 1024,
    parameter int MEAN_LIMIT   = 16,
    parameter int MIXED_RUNS   = 4
) (
    input  logic clk,
    input  logic alive,
    input  logic run,
    input  logic bit_q0,
    output logic rearm,
    output logic ready
);

    localparam int RUN_BITS   = $clog2(STUCK_CLOCKS + 2);
    localparam int READY_BITS = $clog2(READY_CLOCKS + 1);
    localparam int PURE_BITS  = $clog2(PURE_RUNS + 1);
    localparam int QUARTER    = CHECK_CLOCKS / 4;
    localparam int CHECK_BITS = $clog2(CHECK_CLOCKS);
    localparam int MEAN_BITS  = $clog2(QUARTER + 1) + 1;
    localparam int MIXED_BITS = $clog2(MIXED_RUNS + 1);

    if (CHECK_CLOCKS != 2 ** CHECK_BITS || CHECK_CLOCKS < 16) begin : g_bad_check_clocks
        $error("CHECK_CLOCKS must be a power of two, 16 or more");
    end

    // ------------------------------------------------------------------------
    // Run length
    // ------------------------------------------------------------------------

    // length counts the clocks of the current run, 1 on the first, and
    // stops at STUCK_CLOCKS + 1
    logic                last;
    logic                edge_seen;
    logic [RUN_BITS-1:0] length;
    logic                stuck;

    assign edge_seen = bit_q0 != last;
    assign stuck     = length > RUN_BITS'(STUCK_CLOCKS);

    always_ff @(posedge clk or negedge alive)
        if (!alive) begin
            last   <= 1'b0;
            length <= '0;
        end else if (!run) begin
            last   <= bit_q0;
            length <= RUN_BITS'(1);
        end else begin
            last <= bit_q0;
            if (edge_seen)  length <= RUN_BITS'(1);
            else if (!stuck) length <= length + 1'b1;
        end

    // ------------------------------------------------------------------------
    // Pure 3/3 or 5/5 pattern
    // ------------------------------------------------------------------------

    // The first run after a release is cut by the preset, so it only sets
    // the reference length and never counts.
    logic                 odd_run;
    logic                 same_run;
    logic                 counted;
    logic [1:0]           previous;
    logic [PURE_BITS-1:0] repeats;

    assign odd_run  = length == RUN_BITS'(3) || length == RUN_BITS'(5);
    assign same_run = odd_run && counted && length[2:1] == previous;

    always_ff @(posedge clk or negedge alive)
        if (!alive) begin
            counted   <= 1'b0;
            previous  <= 2'b00;
            repeats   <= '0;
        end else if (!run) begin
            counted   <= 1'b0;
            previous  <= 2'b00;
            repeats   <= '0;
        end else if (edge_seen) begin
            counted   <= 1'b1;
            previous  <= odd_run ? length[2:1] : 2'b00;
            repeats   <= same_run ? repeats + 1'b1 : '0;
        end

    // ------------------------------------------------------------------------
    // One-shot check after a large input
    // ------------------------------------------------------------------------

    // A run longer than LONG_RUN, which no input within +/-0.3 V gives,
    // arms the check and restarts its window. The window fires on
    // the mixed cycle that a large input can leave behind: every quarter of
    // it zero-mean within MEAN_LIMIT, and at least MIXED_RUNS runs other
    // than 4 ending in its last quarter. Quarters rather than the whole
    // window keep a large slow sine that crosses zero from firing it. The
    // check looks at one window and disarms, so it fires at most once a
    // large input.
    logic                        armed;
    logic                        long_end;
    logic                        quarter_end;
    logic                        window_end;
    logic [CHECK_BITS-1:0]       window;
    logic signed [MEAN_BITS-1:0] balance;
    logic signed [MEAN_BITS-1:0] balance_next;
    logic                        balanced;
    logic                        quarter_zero_mean;
    logic [MIXED_BITS-1:0]       mixed;
    logic                        mixed_cycle;

    assign long_end          = edge_seen && length > RUN_BITS'(LONG_RUN);
    assign quarter_end       = armed && &window[CHECK_BITS-3:0];
    assign window_end        = armed && &window;
    assign balance_next      = bit_q0 ? balance + 1'sb1 : balance - 1'sb1;
    assign quarter_zero_mean = balance_next <= MEAN_BITS'(MEAN_LIMIT)
                               && balance_next >= -MEAN_BITS'(MEAN_LIMIT);
    assign mixed_cycle       = window_end && !long_end && balanced && quarter_zero_mean
                               && mixed == MIXED_BITS'(MIXED_RUNS);

    always_ff @(posedge clk or negedge alive)
        if (!alive) begin
            armed    <= 1'b0;
            window   <= '0;
            balance  <= '0;
            balanced <= 1'b0;
            mixed    <= '0;
        end else if (!run) begin
            armed    <= 1'b0;
            window   <= '0;
            balance  <= '0;
            balanced <= 1'b0;
            mixed    <= '0;
        end else if (long_end) begin
            armed    <= 1'b1;
            window   <= '0;
            balance  <= '0;
            balanced <= 1'b1;
            mixed    <= '0;
        end else if (armed) begin
            armed    <= !window_end;
            window   <= window + 1'b1;
            balance  <= quarter_end ? '0 : balance_next;
            balanced <= balanced && (!quarter_end || quarter_zero_mean);
            if (window >= CHECK_BITS'(CHECK_CLOCKS - QUARTER) && edge_seen
                    && length != RUN_BITS'(4) && mixed != MIXED_BITS'(MIXED_RUNS))
                mixed <= mixed + 1'b1;
        end

    // ------------------------------------------------------------------------
    // Re-arm and READY
    // ------------------------------------------------------------------------

    // rearm is a one-clock pulse from a flop, so the asynchronous clear of
    // the release synchroniser sees no glitch. The release then needs two
    // more edges, which holds the integrator switches closed for three
    // clocks. READY_CLOCKS is longer than the stuck limit, so a dead loop is
    // re-armed before READY can rise, and only a re-arm restarts the count.
    logic                  lock_lost;
    logic [READY_BITS-1:0] count;

    assign lock_lost = run && (stuck || mixed_cycle
                               || repeats == PURE_BITS'(PURE_RUNS - 1) && same_run && edge_seen);

    always_ff @(posedge clk or negedge alive)
        if (!alive) rearm <= 1'b0;
        else        rearm <= lock_lost && !rearm;

    always_ff @(posedge clk or negedge alive)
        if (!alive) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!run) begin
            count <= '0;
            ready <= 1'b0;
        end else if (count != READY_BITS'(READY_CLOCKS)) begin
            count <= count + 1'b1;
        end else begin
            ready <= 1'b1;
        end

endmodule
