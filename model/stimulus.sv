// ------------------------------------------------------------------------------
// stimulus.sv    tone and code schedule around the channel model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module stimulus;

    localparam real PI = 3.14159265358979;
    localparam integer MOST = 64;

    // ---- model under test ------------------------------------------------------------
    real       src_a, src_b, out;
    reg        sel, settle;
    reg  [3:0] g;

    himpreamp_model model (
        .src_a(src_a), .src_b(src_b), .sel(sel), .g(g), .settle(settle), .out(out)
    );

    // ---- tones and schedule -----------------------------------------------------------
    real    tone_frequency[MOST], tone_amplitude[MOST];
    real    start[MOST];
    integer select[MOST], code[MOST], hold[MOST];
    integer tones, entries;

    task automatic read_tones(input string path);
        integer fd, count;
        real frequency, amplitude;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "stimulus: cannot open %s", path);
        tones = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%f %f\n", frequency, amplitude);
            if (count == -1) break;
            if (count != 2 || tones == MOST) $fatal(1, "stimulus: %s line %0d is not 'frequency amplitude'", path, tones + 1);
            tone_frequency[tones] = frequency;
            tone_amplitude[tones] = amplitude;
            tones = tones + 1;
        end
        $fclose(fd);
        if (tones == 0) $fatal(1, "stimulus: %s holds no tone", path);
    endtask

    // Each schedule line is "start_s sel code settle" and holds until the next one.
    task automatic read_schedule(input string path);
        integer fd, count, s, c, h;
        real t;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "stimulus: cannot open %s", path);
        entries = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%f %d %d %d\n", t, s, c, h);
            if (count == -1) break;
            if (count != 4 || entries == MOST) $fatal(1, "stimulus: %s line %0d is not 'start sel code settle'", path, entries + 1);
            start[entries] = t;  select[entries] = s;  code[entries] = c;  hold[entries] = h;
            entries = entries + 1;
        end
        $fclose(fd);
        if (entries == 0) $fatal(1, "stimulus: %s holds no entry", path);
    endtask

    // ---- run -------------------------------------------------------------------------------
    string  tone_path, schedule_path, record_path;
    real    length, sample, step, t, next_sample, tone;
    integer record, entry, steps_per_sample, n;

    initial begin
        if (!$value$plusargs("tones=%s", tone_path))       $fatal(1, "stimulus: no +tones");
        if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "stimulus: no +schedule");
        if (!$value$plusargs("record=%s", record_path))     $fatal(1, "stimulus: no +record");
        if (!$value$plusargs("length=%f", length))          $fatal(1, "stimulus: no +length");
        if (!$value$plusargs("sample=%f", sample))          $fatal(1, "stimulus: no +sample");
        read_tones(tone_path);
        read_schedule(schedule_path);

        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "stimulus: cannot write %s", record_path);
        $fwrite(record, "time src_a src_b sel code out\n");

        src_a = 0.0;  src_b = 0.0;
        sel = select[0];  g = code[0];  settle = hold[0];
        entry = 0;

        // Inputs change half a step before the model's own step, and the output
        // is read a quarter step after it, to avoid racing the model.
        #1;
        step = model.step;
        steps_per_sample = $rtoi(sample / step + 0.5);
        if (steps_per_sample < 1) $fatal(1, "stimulus: +sample is shorter than the model's step");
        #(step * 0.5e9 - 1.0);

        n = 0;
        while (n * step < length) begin
            t = (n + 0.5) * step;
            while (entry + 1 < entries && t >= start[entry + 1]) begin
                entry = entry + 1;
                sel = select[entry];  g = code[entry];  settle = hold[entry];
            end
            tone = 0.0;
            for (int k = 0; k < tones; k++) tone = tone + tone_amplitude[k] * $sin(2.0 * PI * tone_frequency[k] * t);
            src_a = tone;
            src_b = tone;
            #(step * 0.75e9);
            if (n % steps_per_sample == 0)
                $fwrite(record, "%.15e %.9e %.9e %0d %0d %.9e\n", t, src_a, src_b, sel, g, out);
            #(step * 0.25e9);
            n = n + 1;
        end
        $fclose(record);
        $finish;
    end

endmodule
