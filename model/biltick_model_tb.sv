`timescale 1ns/1fs

module biltick_model_tb;

    localparam real FULL_SCALE = 0.2;
    localparam real CLOCK_NS = 10.0;
    localparam int  WAKE_LIMIT = 100;
    localparam int  CODE_LIMIT = 120;
    localparam int  LEAST_RECORD = 1024;

    // A sine conversion starts every SINE_PERIOD cycles, longer than the
    // window, the rest time and the pipeline (80 + 16 + 3), so that every
    // request opens its window on the next edge and the sampling is uniform.
    localparam int  SINE_PERIOD = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sleep = 1'b0;
    logic start = 1'b0;
    real  vd = 0.0;

    logic [10:0] taps_a;
    logic [10:0] taps_b;
    logic [9:0]  code;
    logic        valid;
    logic        ready;
    logic        accepted;
    logic        bias_en;
    logic        bias_fast;
    logic        ring_run;

    biltick_model model (
        .vd       (vd),
        .bias_en  (bias_en),
        .ring_run (ring_run),
        .taps_a   (taps_a),
        .taps_b   (taps_b)
    );

    biltick_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .sleep     (sleep),
        .start     (start),
        .taps_a    (taps_a),
        .taps_b    (taps_b),
        .code      (code),
        .valid     (valid),
        .ready     (ready),
        .accepted  (accepted),
        .bias_en   (bias_en),
        .bias_fast (bias_fast),
        .ring_run  (ring_run)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // sine input, updated every falling edge
    bit  sine_on = 1'b0;
    real sine_from = 0.0;
    real sine_hz = 0.0;

    function automatic real now_s();
        real now;
        now = $realtime;
        return now * 1e-9;
    endfunction

    always @(negedge clk)
        if (sine_on)
            vd = FULL_SCALE * $sin(2.0 * 3.14159265358979323846 * sine_hz * (now_s() - sine_from));

    int out_file;
    int written = 0;

    function automatic bit is_prime(int value);
        if (value < 2)
            return 0;
        for (int divisor = 2; divisor * divisor <= value; divisor++)
            if (value % divisor == 0)
                return 0;
        return 1;
    endfunction

    // one single conversion from held rings, start high for one cycle
    task automatic convert(output int value, output int cycles);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (!valid) begin
            if (cycles >= CODE_LIMIT)
                $fatal(1, "biltick_model_tb: no valid within %0d cycles of start at vd = %g V", CODE_LIMIT, vd);
            @(negedge clk);
            cycles++;
        end
        value = int'($signed(code));
    endtask

    task automatic record(int value);
        $fdisplay(out_file, "%0d", value);
        written++;
    endtask

    task automatic run_levels(string list);
        int from, value, cycles;
        string text;
        from = 0;
        for (int at = 0; at <= list.len(); at++) begin
            if (at < list.len() && list[at] != ",")
                continue;
            text = list.substr(from, at - 1);
            if (text.len() == 0)
                $fatal(1, "biltick_model_tb: empty level in '%s'", list);
            vd = text.atoreal();
            convert(value, cycles);
            record(value);
            from = at + 1;
        end
    endtask

    task automatic run_ramp(int count);
        int value, cycles;
        if (count < LEAST_RECORD)
            $fatal(1, "biltick_model_tb: a ramp needs at least %0d levels, %0d asked", LEAST_RECORD, count);
        for (int level = 0; level < count; level++) begin
            vd = -FULL_SCALE + 2.0 * FULL_SCALE * level / (count - 1);
            convert(value, cycles);
            record(value);
        end
    endtask

    task automatic run_sine(int count, int periods);
        int value, cycles;
        if (count < LEAST_RECORD)
            $fatal(1, "biltick_model_tb: a sine record needs at least %0d codes, %0d asked", LEAST_RECORD, count);
        if (!is_prime(periods) || 2 * periods >= count)
            $fatal(1, "biltick_model_tb: %0d periods in %0d codes is not a prime below half the record", periods, count);

        @(negedge clk);
        sine_hz = periods / (count * SINE_PERIOD * CLOCK_NS * 1e-9);
        sine_from = now_s();
        sine_on = 1'b1;
        vd = 0.0;
        for (int index = 0; index < count; index++) begin
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            if (!accepted)
                $fatal(1, "biltick_model_tb: sine conversion %0d did not open on its edge", index);
            cycles = 1;
            while (!valid) begin
                if (cycles >= CODE_LIMIT)
                    $fatal(1, "biltick_model_tb: no valid within %0d cycles of start at vd = %g V", CODE_LIMIT, vd);
                @(negedge clk);
                cycles++;
            end
            record(int'($signed(code)));
            if (cycles >= SINE_PERIOD)
                $fatal(1, "biltick_model_tb: a conversion took %0d cycles, longer than the sine period", cycles);
            repeat (SINE_PERIOD - cycles)
                @(negedge clk);
        end
        sine_on = 1'b0;
    endtask

    initial begin
        string params, mode, out, list;
        int count, periods;

        if ($value$plusargs("params=%s", params)) begin
            model.load(params);
            $display("biltick_model_tb: model parameters from %s", params);
        end else begin
            $display("biltick_model_tb: model parameters at their defaults");
        end
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "biltick_model_tb: +mode=levels|ramp|sine is missing");
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "biltick_model_tb: +out=PATH is missing");
        out_file = $fopen(out, "w");
        if (out_file == 0)
            $fatal(1, "biltick_model_tb: cannot write %s", out);

        // reset released between clock edges, then wake
        #(1.2 * CLOCK_NS) rst_n = 1'b1;
        for (int cycles = 0; !ready; cycles++) begin
            if (cycles >= WAKE_LIMIT)
                $fatal(1, "biltick_model_tb: not ready within %0d cycles of reset", WAKE_LIMIT);
            @(negedge clk);
        end

        // an if chain, because Icarus 13 mishandles a case on a string
        if (mode == "levels") begin
            if (!$value$plusargs("levels=%s", list))
                list = "-0.2,-0.1,0,0.1,0.2";
            run_levels(list);
        end else if (mode == "ramp") begin
            if (!$value$plusargs("count=%d", count))
                count = 4096;
            run_ramp(count);
        end else if (mode == "sine") begin
            if (!$value$plusargs("count=%d", count))
                count = 1024;
            if (!$value$plusargs("cycles=%d", periods))
                for (periods = count / 10; !is_prime(periods); periods--);
            run_sine(count, periods);
        end else begin
            $fatal(1, "biltick_model_tb: unknown mode %s", mode);
        end

        $fclose(out_file);
        $display("biltick_model_tb: %0d codes in %s", written, out);
        $finish;
    end

endmodule
