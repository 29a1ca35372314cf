// ------------------------------------------------------------------------------
// himpreamp.sv    real-number model of the two-channel front end
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

// Defaults are the model bench's own fit at tt, so the model runs without a
// parameter file.
module himpreamp_model #(
    // ---- time step and mid-rail ----------------------------------------------
    parameter real time_step      = 1e-6,      // s
    parameter real vmid           = 0.9,       // V

    // ---- preamplifier ----------------------------------------------------------
    parameter real c_sensor       = 100e-12,   // F, sensor capacitance in series with C1
    parameter real c1             = 24.8e-12,  // F, 124 units
    parameter real c2             = 0.2e-12,   // F
    parameter real pre_loop_error = -16.0e-3,  // fraction of Cser/C2 lost to the loop, negative when gained
    parameter real f_low          = 0.213,     // Hz, high-pass corner
    parameter real f_high         = 39.3e3,    // Hz, low-pass corner
    parameter real release_k      = 1.04,      // in's time constant over the time since release
    parameter real pre_low        = 0.010,     // V, preamplifier output clip
    parameter real pre_high       = 1.776,     // V

    // ---- ladder and VGA ----------------------------------------------------------
    parameter real vga_scale      = 1.00012,   // Rf against 16 units of R
    parameter real gate_error     = 1.68e-4,   // gate resistance against 16 units of R
    parameter real vga_loop_error = 2.67e-4,   // inverse loop gain, per unit of noise gain
    parameter real f_vga          = 82.4e3,    // Hz, VGA pole
    parameter real out_low        = -0.0014,   // V, output clip
    parameter real out_high       = 1.785,     // V

    // ---- noise, input-referred -----------------------------------------------------
    parameter real noise_white    = 27.8e-9,   // V/rtHz
    parameter real noise_corner   = 2750.0,    // Hz, flicker corner
    parameter integer default_seed = 1
) (
    input  real       src_a,    // sensor A source, V
    input  real       src_b,    // sensor B source, V
    input  wire       sel,      // 0 selects channel A
    input  wire [3:0] g,        // gain code, 0 mutes
    input  wire       settle,   // held high: in clamped to vss, inn and inp to vmid
    output real       out       // ADC input, V
);

    localparam real PI = 3.14159265358979;

    // Flicker noise is a sum of first-order processes, one pole a decade from
    // 0.1 Hz to 100 kHz, which follows 1/f within 0.3 dB.
    localparam integer FLICKER_POLES = 7;
    localparam real    FLICKER_LOW   = 0.1;
    localparam real    POLE_RATIO    = 10.0;

    // ---- working values, overridden by +model_params -----------------------------
    real step, mid;
    real cs, cap1, cap2, pre_err, fl, fh, rk, pre_lo, pre_hi;
    real scale, gate_err, vga_err, fv, out_lo, out_hi;
    real white, corner;
    integer seed;

    initial begin
        step = time_step;        mid = vmid;
        cs = c_sensor;           cap1 = c1;            cap2 = c2;
        pre_err = pre_loop_error;
        fl = f_low;              fh = f_high;          rk = release_k;
        pre_lo = pre_low;        pre_hi = pre_high;
        scale = vga_scale;       gate_err = gate_error;  vga_err = vga_loop_error;
        fv = f_vga;              out_lo = out_low;       out_hi = out_high;
        white = noise_white;     corner = noise_corner;
        seed = default_seed;
    end

    // ---- parameter file ----------------------------------------------------------
    task automatic read_params(input string path);
        integer fd, count, line_no;
        string  name;
        real    value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "himpreamp_model: cannot open %s", path);
        line_no = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            line_no = line_no + 1;
            if (count == -1) break;
            if (count != 2) $fatal(1, "himpreamp_model: %s line %0d is not 'name value'", path, line_no);
            // Icarus cannot switch on a string, so the names are compared in turn.
            if      (name == "time_step"     ) step = value;
            else if (name == "vmid"          ) mid = value;
            else if (name == "c_sensor"      ) cs = value;
            else if (name == "c1"            ) cap1 = value;
            else if (name == "c2"            ) cap2 = value;
            else if (name == "pre_loop_error") pre_err = value;
            else if (name == "f_low"         ) fl = value;
            else if (name == "f_high"        ) fh = value;
            else if (name == "release_k"     ) rk = value;
            else if (name == "pre_low"       ) pre_lo = value;
            else if (name == "pre_high"      ) pre_hi = value;
            else if (name == "vga_scale"     ) scale = value;
            else if (name == "gate_error"    ) gate_err = value;
            else if (name == "vga_loop_error") vga_err = value;
            else if (name == "f_vga"         ) fv = value;
            else if (name == "out_low"       ) out_lo = value;
            else if (name == "out_high"      ) out_hi = value;
            else if (name == "noise_white"   ) white = value;
            else if (name == "noise_corner"  ) corner = value;
            else $fatal(1, "himpreamp_model: unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
    endtask

    // ---- gains ---------------------------------------------------------------------
    function automatic real pre_gain();
        real c_series;
        c_series = cs * cap1 / (cs + cap1);
        return c_series / cap2 * (1.0 - pre_err);
    endfunction

    // Each set leg adds its weight against Rf; the gate in series with a leg
    // costs it w*gate_err, and the loop loses (1 + gain)*vga_err.
    function automatic real vga_gain(input [3:0] code);
        real legs, weight;
        legs = 0.0;
        for (int k = 0; k < 4; k++) begin
            weight = 1 << k;
            if (code[k]) legs = legs + weight / (1.0 + weight * gate_err);
        end
        return scale * legs / (1.0 + vga_err * (1.0 + scale * legs));
    endfunction

    // ---- first-order sections, bilinear with the pole prewarped ------------------------
    function automatic real warp(input real f);
        return $tan(PI * f * step);
    endfunction

    // ---- Gaussian source ------------------------------------------------------------------
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---- per-channel state ---------------------------------------------------------------
    real hp_in[2], hp_out[2], lp_in[2], lp_out[2], pre[2];
    real flicker[2][FLICKER_POLES];
    real vga_in, vga_out;
    real released;              // s since settle fell

    // ---- coefficients, set once the parameters are known ----------------------------------
    real k_low, k_high, k_vga, gain_pre, sigma_white;
    real decay[FLICKER_POLES], drive[FLICKER_POLES];
    real code_gain[16];

    task automatic prepare();
        real pole;
        k_low  = warp(fl);
        k_high = warp(fh);
        k_vga  = warp(fv);
        gain_pre = pre_gain();
        sigma_white = white * $sqrt(0.5 / step);
        for (int p = 0; p < FLICKER_POLES; p++) begin
            pole = FLICKER_LOW * POLE_RATIO ** p;
            decay[p] = $exp(-2.0 * PI * pole * step);
            // Each pole carries white^2*corner*ln(r) of variance, which sums to white^2*corner/f.
            drive[p] = white * $sqrt(corner * $ln(POLE_RATIO) * (1.0 - decay[p] * decay[p]));
        end
        for (int code = 0; code < 16; code++) code_gain[code] = vga_gain(code);
    endtask

    // ---- one time step ----------------------------------------------------------------
    task automatic advance();
        real source, noise, x, k_now;
        released = settle ? 0.0 : released + step;
        for (int ch = 0; ch < 2; ch++) begin
            source = (ch == 0) ? src_a : src_b;

            // input-referred noise, white plus flicker
            noise = sigma_white * normal();
            for (int p = 0; p < FLICKER_POLES; p++) begin
                flicker[ch][p] = decay[p] * flicker[ch][p] + drive[p] * normal();
                noise = noise + flicker[ch][p];
            end
            x = source + noise;

            // high-pass at f_low. settle holds in, so nothing reaches the preamplifier.
            // After the release the input clamp's conductance falls as 1/t, which
            // keeps the corner at 1/(2*pi*rk*t) until it reaches f_low.
            if (settle) begin
                hp_in[ch]  = x;
                hp_out[ch] = 0.0;
            end else begin
                k_now = k_low;
                if (released * 2.0 * PI * rk * fl < 1.0)
                    k_now = warp(1.0 / (2.0 * PI * rk * (released > 4.0 * step ? released : 4.0 * step)));
                hp_out[ch] = ((x - hp_in[ch]) - (k_now - 1.0) * hp_out[ch]) / (1.0 + k_now);
                hp_in[ch]  = x;
            end

            // inverting gain and low-pass at f_high
            x = -gain_pre * hp_out[ch];
            lp_out[ch] = (k_high * (x + lp_in[ch]) - (k_high - 1.0) * lp_out[ch]) / (1.0 + k_high);
            lp_in[ch]  = x;
            pre[ch] = mid + lp_out[ch];
            if (pre[ch] > pre_hi) pre[ch] = pre_hi;
            if (pre[ch] < pre_lo) pre[ch] = pre_lo;
        end

        // multiplexer, ladder and inverting VGA with its pole
        x = -code_gain[g] * (pre[sel ? 1 : 0] - mid);
        vga_out = (k_vga * (x + vga_in) - (k_vga - 1.0) * vga_out) / (1.0 + k_vga);
        vga_in  = x;

        out = mid + vga_out;
        if (out > out_hi) out = out_hi;
        if (out < out_lo) out = out_lo;
    endtask

    // ---- run ------------------------------------------------------------------------------
    string path;
    integer plus_seed;

    initial begin
        #0;
        if ($value$plusargs("model_params=%s", path)) read_params(path);
        if ($value$plusargs("seed=%d", plus_seed)) seed = plus_seed;
        prepare();

        for (int ch = 0; ch < 2; ch++) begin
            hp_in[ch] = 0.0;  hp_out[ch] = 0.0;
            lp_in[ch] = 0.0;  lp_out[ch] = 0.0;
            pre[ch] = mid;
            for (int p = 0; p < FLICKER_POLES; p++) flicker[ch][p] = 0.0;
        end
        vga_in = 0.0;  vga_out = 0.0;
        out = mid;

        // A run that starts with settle low starts from the operating point, as
        // the transistor benches do.
        released = 1.0e9;

        forever begin
            #(step * 1.0e9);
            advance();
        end
    end

endmodule
