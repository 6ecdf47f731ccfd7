// ----------------------------------------------------------------------------
// control_logic.sv : READY and the limit-cycle lock detector
// ----------------------------------------------------------------------------

module control_logic #(
    parameter int READY_CLOCKS = 128,
    parameter int STUCK_CLOCKS = 256,
    parameter int PURE_RUNS    = 32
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
    // Re-arm and READY
    // ------------------------------------------------------------------------

    // rearm is a one-clock pulse from a flop, so the asynchronous clear of
    // the release synchroniser sees no glitch. The release then needs two
    // more edges, which holds the integrator switches closed for three
    // clocks.
    logic                  lock_lost;
    logic [READY_BITS-1:0] count;

    assign lock_lost = run && (stuck || repeats == PURE_BITS'(PURE_RUNS - 1) && same_run && edge_seen);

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
