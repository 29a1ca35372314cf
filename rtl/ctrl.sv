// -----------------------------------------------------------------------------
// ctrl.sv    gain and channel register with power-up settle
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module ctrl #(
    // The clamped nodes reach vmid through the switches within tens of
    // microseconds (the slowest is vmid_f, 22 pF behind the divider's 150 kOhm).
    // The power-up bench releases settle 1 ms after the supply is up, so 32
    // clocks (1 ms) keep that margin and cost nothing noticeable at power-up.
    parameter int SETTLE_CLOCKS = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] g_in,
    input  logic       sel_in,
    output logic [3:0] g,
    output logic       sel,
    output logic       settle
);

    localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS);

    // Every register runs on the falling edge of clk, where the ADC ends its
    // track and holds its sample, so a new code has the whole conversion to
    // settle before the next track starts.

    // ---- reset release synchroniser ---------------------------------------------
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // ---- settle count -------------------------------------------------------------
    logic [COUNT_BITS-1:0] settle_count;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            settle_count <= '0;
            settle       <= 1'b1;
        end else if (settle) begin
            settle_count <= settle_count + 1'b1;
            if (settle_count == COUNT_BITS'(SETTLE_CLOCKS - 1)) settle <= 1'b0;
        end

    // ---- code and channel register ------------------------------------------------
    // One register for all five bits, so they reach the channel on the same edge.
    // It holds mute and channel A while settle is high and loads from the clock
    // after the release.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n)      {sel, g} <= 5'b0_0000;
        else if (!settle) {sel, g} <= {sel_in, g_in};

endmodule
