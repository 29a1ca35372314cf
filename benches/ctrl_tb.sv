// -----------------------------------------------------------------------------
// ctrl_tb.sv    self-checking testbench of ctrl around the channel model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module ctrl_tb;

    // ---- timing and stimulus constants -------------------------------------------
    // The falling edges sit 125 ns off the model's 1 us grid, so that no model
    // step coincides with a capture.
    localparam real    PERIOD_NS     = 31250.0;
    localparam real    TRACK_NS      = 2000.0;
    localparam real    PHASE_NS      = 125.0;
    localparam integer SYNC_CLOCKS   = 2;
    localparam integer SETTLE_CLOCKS = 32;
    localparam real    VMID          = 0.9;
    localparam real    AMPLITUDE_A   = 0.3e-3;
    localparam real    AMPLITUDE_B   = 0.2e-3;
    localparam real    FREQUENCY_A   = 1000.0;
    localparam real    FREQUENCY_B   = 2000.0;
    localparam real    NOMINAL_GAIN  = 100.0;
    localparam integer HOLD_CLOCKS   = 36;
    localparam integer SKEW_CHANGES  = 300;
    localparam real    PI            = 3.14159265358979;

    // ---- signals -----------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] g_in = 4'd9;
    logic       sel_in = 1'b1;
    wire  [3:0] g;
    wire        sel, settle;
    real        src_a = 0.0, src_b = 0.0;
    real        out, out_expected;

    // expected register contents, as the testbench works them out
    logic [3:0] g_expected = 4'd0;
    logic       sel_expected = 1'b0;
    logic       settle_expected = 1'b1;
    integer     edges_since_release = 0;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    integer seed = 7;

    // ---- design and models --------------------------------------------------------
    // The model's noise is switched off, so that every capture can be judged on
    // one clock period. The reference model follows the expected register.
    ctrl dut (
        .clk(clk), .rst_n(rst_n), .g_in(g_in), .sel_in(sel_in),
        .g(g), .sel(sel), .settle(settle)
    );

    himpreamp_model #(.noise_white(0.0)) channel (
        .src_a(src_a), .src_b(src_b), .sel(sel), .g(g), .settle(settle), .out(out)
    );

    himpreamp_model #(.noise_white(0.0)) reference (
        .src_a(src_a), .src_b(src_b), .sel(sel_expected), .g(g_expected),
        .settle(settle_expected), .out(out_expected)
    );

    // ---- clock and sources ---------------------------------------------------------
    initial begin
        #(PHASE_NS);
        forever begin
            clk = 1'b1;
            #(TRACK_NS);
            clk = 1'b0;
            #(PERIOD_NS - TRACK_NS);
        end
    end

    // The sources move half a step ahead of the model, at 0.5 us, 1.5 us and so on.
    initial begin
        #500;
        forever begin
            src_a = AMPLITUDE_A * $sin(2.0 * PI * FREQUENCY_A * $realtime * 1e-9);
            src_b = AMPLITUDE_B * $sin(2.0 * PI * FREQUENCY_B * $realtime * 1e-9);
            #1000;
        end
    end

    // ---- failure report -------------------------------------------------------------
    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %t: %s", $realtime, message);
    endtask

    // ---- expected register ----------------------------------------------------------
    // Inputs never change within 0.2 ns of an edge, so sampling them here is free
    // of races.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_release <= 0;
            g_expected      <= 4'd0;
            sel_expected    <= 1'b0;
            settle_expected <= 1'b1;
        end else begin
            edges_since_release <= edges_since_release + 1;
            if (edges_since_release + 1 >= SYNC_CLOCKS + SETTLE_CLOCKS) settle_expected <= 1'b0;
            if (edges_since_release + 1 >  SYNC_CLOCKS + SETTLE_CLOCKS) {sel_expected, g_expected} <= {sel_in, g_in};
        end
    end

    // ---- register check after each edge ------------------------------------------------
    always @(negedge clk) begin
        #500;
        checks = checks + 1;
        if ({settle, sel, g} !== {settle_expected, sel_expected, g_expected})
            fail($sformatf("settle, sel, g = %b %b %0d, expected %b %b %0d",
                           settle, sel, g, settle_expected, sel_expected, g_expected));
        if (settle_expected && {sel, g} !== 5'b0)
            fail("code or channel applied while settle is held");
    end

    // ---- unknown outputs, every model step -------------------------------------------
    // Reset is asserted at 1 ns, so every output must be known from the first
    // sample on, through reset, settle and normal operation. The reduction XOR
    // stands in for $isunknown, which Icarus reports wrongly on a concatenation
    // of nets.
    initial begin
        #10;
        forever begin
            if ((^{g, sel, settle}) === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 5 || unknown_outputs % 50000 == 0) $display("UNKNOWN at %t: g %b sel %b settle %b", $realtime, g, sel, settle);
            end
            #250;
        end
    end

    // ---- channel output against the reference, one clock period at a time ----------------
    // The period is judged at its end: the two outputs must agree at every model
    // step, and their ratio, fitted over the period, must be 1. A muted or settling
    // channel must sit at vmid once the VGA's pole has let go of the last code,
    // 20 us into the period.
    real sum_product = 0.0, sum_reference = 0.0, worst_difference = 0.0, worst_offset = 0.0;
    real period_start = 0.0;
    logic [3:0] period_code;
    logic       period_mute;

    always @(negedge clk) begin
        if (checks > 0) begin
            if (period_mute) begin
                if (worst_offset > 1e-3)
                    fail($sformatf("muted output %.3g mV from vmid", 1e3 * worst_offset));
            end else begin
                if (worst_difference > 1e-3)
                    fail($sformatf("output %.3g mV from the reference at code %0d", 1e3 * worst_difference, period_code));
                if (sum_reference <= 0.0 || $abs(sum_product / sum_reference - 1.0) > 0.01)
                    fail($sformatf("output gain %.4f of the reference at code %0d", sum_product / sum_reference, period_code));
            end
        end
        #1;
        sum_product = 0.0;  sum_reference = 0.0;
        worst_difference = 0.0;  worst_offset = 0.0;
        period_code = g_expected;
        period_start = $realtime;
        period_mute = settle_expected || g_expected == 4'd0;
    end

    always @(out) begin
        sum_product      = sum_product + (out - VMID) * (out_expected - VMID);
        sum_reference    = sum_reference + (out_expected - VMID) * (out_expected - VMID);
        worst_difference = ($abs(out - out_expected) > worst_difference) ? $abs(out - out_expected) : worst_difference;
        if ($realtime > period_start + 20000.0 && $abs(out - VMID) > worst_offset) worst_offset = $abs(out - VMID);
    end

    // ---- gain against each source over a held code --------------------------------------
    // One millisecond holds whole periods of both tones, so the other tone and
    // the phase lag project to nothing.
    task automatic measure_gain(input logic channel_b, input logic [3:0] code);
        real sum_a, sum_b, norm_a, norm_b, gain_a, gain_b, wanted, other;
        sum_a = 0.0;  sum_b = 0.0;  norm_a = 0.0;  norm_b = 0.0;
        repeat (1000) begin
            #1000;
            sum_a  = sum_a + (out - VMID) * src_a;
            sum_b  = sum_b + (out - VMID) * src_b;
            norm_a = norm_a + src_a * src_a;
            norm_b = norm_b + src_b * src_b;
        end
        gain_a = sum_a / norm_a / NOMINAL_GAIN;
        gain_b = sum_b / norm_b / NOMINAL_GAIN;
        wanted = channel_b ? gain_b : gain_a;
        other  = channel_b ? gain_a : gain_b;
        checks = checks + 1;
        if ($abs(wanted - code) > 0.03 * code + 0.02 || $abs(other) > 0.05)
            fail($sformatf("code %0d on channel %s: gain %.3f on it and %.3f on the other, in codes",
                           code, channel_b ? "B" : "A", wanted, other));
    endtask

    // ---- random draws, fixed seed --------------------------------------------------------
    function automatic integer draw(input integer count);
        return $unsigned($random(seed)) % count;
    endfunction

    // ---- input changes straddling an edge ---------------------------------------------
    // Each bit that changes moves either 2 to 20 ns before the next falling edge
    // or 0.2 to 20 ns after it, in a random draw.
    task automatic skewed_change(input logic [4:0] target);
        logic [4:0] early;
        integer early_ns, late_ns;
        early    = draw(32);
        early_ns = 2 + draw(19);
        late_ns  = draw(200);
        @(negedge clk);
        #(PERIOD_NS - early_ns);
        {sel_in, g_in} = ({sel_in, g_in} & ~early) | (target & early);
        @(negedge clk);
        #(0.2 + late_ns * 0.1);
        {sel_in, g_in} = target;
    endtask

    // ---- settle sequence after a reset release ------------------------------------------
    task automatic check_settle_sequence();
        integer high_edges;
        high_edges = 0;
        while (settle === 1'b1 && high_edges < 100) begin
            @(negedge clk);
            #500;
            high_edges = high_edges + 1;
        end
        checks = checks + 1;
        if (high_edges != SYNC_CLOCKS + SETTLE_CLOCKS)
            fail($sformatf("settle fell %0d edges after the release, expected %0d",
                           high_edges, SYNC_CLOCKS + SETTLE_CLOCKS));
    endtask

    // ---- test sequence -----------------------------------------------------------------
    integer code, change;
    logic [4:0] target;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1;
        rst_n = 1'b0;

        // reset released mid-period, while a code is already requested
        #9999;
        rst_n = 1'b1;
        check_settle_sequence();

        // every code on each channel, held
        for (int channel = 0; channel < 2; channel++)
            for (code = 0; code < 16; code++) begin
                @(negedge clk);
                #10000;
                {sel_in, g_in} = {channel[0], code[3:0]};
                @(negedge clk);
                #(125000 - 500);
                measure_gain(channel[0], code[3:0]);
            end

        // the usual hazards first: 7 to 8, 15 to 0, a channel switch with a code change
        skewed_change({1'b0, 4'd7});
        skewed_change({1'b0, 4'd8});
        skewed_change({1'b0, 4'd15});
        skewed_change({1'b0, 4'd0});
        skewed_change({1'b1, 4'd15});
        skewed_change({1'b0, 4'd1});
        for (change = 0; change < SKEW_CHANGES; change++) begin
            target = draw(32);
            skewed_change(target);
            repeat (draw(3)) @(negedge clk);
        end

        // reset asserted mid-period: mute, channel A and settle at once
        @(negedge clk);
        #7000;
        rst_n = 1'b0;
        #5;
        checks = checks + 1;
        if ({settle, sel, g} !== 6'b1_0_0000)
            fail($sformatf("reset asserted, yet settle, sel, g = %b %b %0d", settle, sel, g));
        #20000;
        rst_n = 1'b1;
        check_settle_sequence();
        for (change = 0; change < 20; change++) begin
            target = draw(32);
            skewed_change(target);
        end
        repeat (3) @(negedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
