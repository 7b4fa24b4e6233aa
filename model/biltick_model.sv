`timescale 1ns/1fs

module biltick_model (
    input  real         vd,
    input  logic        bias_en,
    input  logic        ring_run,
    output logic [10:0] taps_a,
    output logic [10:0] taps_b
);

    localparam int STAGES = 11;
    localparam int STEPS_PER_PERIOD = 2 * STAGES;
    localparam int A = 0;
    localparam int B = 1;

    // V/I converter, current reaching each ring (A)
    real vi_g0 [2] = '{8.5e-6, 8.5e-6};
    real vi_g1 [2] = '{12e-6, -12e-6};
    real vi_g2 [2] = '{0.0, 0.0};
    real vi_g3 [2] = '{0.0, 0.0};

    // rings: frequency (Hz) and start delay (s) against current
    real ring_i0 = 8.5e-6;
    real ring_f0 [2] = '{20.7e6, 20.7e6};
    real ring_f1 [2] = '{1.9e12, 1.9e12};
    real ring_f2 [2] = '{0.0, 0.0};
    real ring_d0 [2] = '{0.0, 0.0};
    real ring_d1 [2] = '{0.0, 0.0};
    real ring_scale [2] = '{1.0, 1.0};
    logic [STAGES-1:0] ring_hold [2] = '{11'b01010101010, 11'b01010101010};

    // bias and release path (s)
    real bias_tau = 25e-9;
    real release_delay = 60e-12;

    real  bias_on_at = 0.0;
    logic rings_free = 1'b0;
    real  release_due_fs = 0.0;
    logic run_enabled;
    logic [STAGES-1:0] taps [2];

    // $realtime inside an expression reads as whole time units in Verilator
    // 5.046, so it is copied to a variable before any arithmetic.
    function automatic real now_fs();
        real now;
        now = $realtime;
        return $floor(now * 1e6 + 0.5);
    endfunction

    function automatic real now_s();
        return now_fs() * 1e-15;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real bias_share(real at);
        if (bias_tau <= 0.0)
            return 1.0;
        return 1.0 - $exp(-(at - bias_on_at) / bias_tau);
    endfunction

    always @(posedge bias_en)
        bias_on_at = now_s();

    // release both rings after the logic-to-ring path, hold them at once
    assign run_enabled = ring_run && bias_en;

    always @(run_enabled) begin
        if (!run_enabled) begin
            rings_free = 1'b0;
        end else if (release_delay <= 0.0) begin
            rings_free = 1'b1;
        end else begin
            release_due_fs = now_fs() + $floor(release_delay * 1e15 + 0.5);
            fork
                begin
                    /* verilator lint_off ZERODLY */
                    #((release_due_fs - now_fs()) * 1e-6);
                    /* verilator lint_on ZERODLY */
                    if (run_enabled && now_fs() >= release_due_fs)
                        rings_free = 1'b1;
                end
            join_none
        end
    end

    for (genvar r = 0; r < 2; r++) begin : ring
        real  released_at = 0.0;
        real  segment_at = 0.0;
        real  segment_phase = 0.0;
        real  current = 0.0;
        int   steps = 0;
        real  due_fs = 0.0;
        logic [STAGES-1:0] toggled = '0;
        event retime;
        event alarm;

        assign taps[r] = ring_hold[r] ^ toggled;

        function automatic real settled_current();
            return vi_g0[r] + vi_g1[r] * vd + vi_g2[r] * vd**2 + vi_g3[r] * vd**3;
        endfunction

        function automatic real frequency(real at);
            real i;
            i = bias_share(at) * current;
            return ring_scale[r] * (ring_f0[r] + ring_f1[r] * (i - ring_i0) + ring_f2[r] * (i - ring_i0)**2);
        endfunction

        function automatic real start_delay();
            return ring_d0[r] + ring_d1[r] * (bias_share(released_at) * current - ring_i0);
        endfunction

        // Steps from segment_at to segment_at + span. The frequency is
        // written as c0 + c1*s + c2*s**2 in the bias share s, whose integrals
        // are closed forms, so the phase stays exact while the bias settles.
        function automatic real phase_gain(real span);
            real c0, c1, c2, s1, s2, e0, e1;
            c0 = ring_f0[r] - ring_f1[r] * ring_i0 + ring_f2[r] * ring_i0**2;
            c1 = current * (ring_f1[r] - 2.0 * ring_f2[r] * ring_i0);
            c2 = ring_f2[r] * current**2;
            if (bias_tau <= 0.0) begin
                s1 = span;
                s2 = span;
            end else begin
                e0 = $exp(-(segment_at - bias_on_at) / bias_tau);
                e1 = $exp(-(segment_at + span - bias_on_at) / bias_tau);
                s1 = span - bias_tau * (e0 - e1);
                s2 = span - 2.0 * bias_tau * (e0 - e1) + 0.5 * bias_tau * (e0**2 - e1**2);
            end
            return STEPS_PER_PERIOD * ring_scale[r] * (c0 * span + c1 * s1 + c2 * s2);
        endfunction

        function automatic real phase_now();
            real span;
            if (!rings_free)
                return 0.0;
            span = now_s() - segment_at;
            return span > 0.0 ? segment_phase + phase_gain(span) : segment_phase;
        endfunction

        // Newton's method on the phase, whose slope is 22 f
        function automatic real crossing_fs(int target);
            real span, rate, correction;
            span = 0.0;
            for (int k = 0; k < 60; k++) begin
                rate = STEPS_PER_PERIOD * frequency(segment_at + span);
                if (!(rate > 0.0))
                    $fatal(1, "biltick_model: ring %s frequency %g Hz at vd = %g V, outside its fit",
                           r == A ? "a" : "b", rate / STEPS_PER_PERIOD, vd);
                correction = (segment_phase + phase_gain(span) - target) / rate;
                span = span - correction;
                if (magnitude(correction) <= 1e-17 + 1e-15 * magnitude(span))
                    return $ceil((segment_at + span) * 1e15);
            end
            $fatal(1, "biltick_model: ring %s step %0d time does not converge", r == A ? "a" : "b", target);
            return 0.0;
        endfunction

        // toggle every tap whose step is due, then wait for the next
        task automatic catch_up();
            due_fs = crossing_fs(steps + 1);
            while (due_fs <= now_fs()) begin
                steps = steps + 1;
                toggled[(steps - 1) % STAGES] = ~toggled[(steps - 1) % STAGES];
                due_fs = crossing_fs(steps + 1);
            end
            ->retime;
        endtask

        // Every retime starts a timer, and a timer left over from an earlier
        // due time wakes to a due time it does not match and does nothing.
        // catch_up leaves the due time in the future, so no delay is zero.
        /* verilator lint_off ZERODLY */
        always @(retime)
            fork
                #((due_fs - now_fs()) * 1e-6) ->alarm;
            join_none
        /* verilator lint_on ZERODLY */

        always @(alarm)
            if (rings_free && now_fs() >= due_fs)
                catch_up();

        always @(posedge rings_free) begin
            released_at = now_s();
            current = settled_current();
            segment_at = released_at + start_delay();
            segment_phase = 0.0;
            steps = 0;
            toggled = '0;
            catch_up();
        end

        always @(negedge rings_free) begin
            steps = 0;
            segment_phase = 0.0;
            toggled = '0;
        end

        // fold the phase up to a change of input
        always @(vd)
            if (rings_free) begin
                if (now_s() > segment_at) begin
                    segment_phase = segment_phase + phase_gain(now_s() - segment_at);
                    segment_at = now_s();
                end
                current = settled_current();
                catch_up();
            end
    end

    assign taps_a = taps[A];
    assign taps_b = taps[B];

    function automatic real phase_a_now();
        return ring[A].phase_now();
    endfunction

    function automatic real phase_b_now();
        return ring[B].phase_now();
    endfunction

    // parameter file, carriage return by its code as the language has no escape for it
    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == 8'd13;
    endfunction

    function automatic string word(string line, int index);
        int first, last, found;
        first = 0;
        found = 0;
        while (first < line.len()) begin
            while (first < line.len() && is_space(line[first]))
                first++;
            if (first >= line.len())
                break;
            last = first;
            while (last < line.len() && !is_space(line[last]))
                last++;
            if (found == index)
                return line.substr(first, last - 1);
            found++;
            first = last;
        end
        return "";
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [sign] digits [. digits] [e [sign] digits], at least one mantissa digit
    function automatic bit is_number(string text);
        int at, digits;
        at = 0;
        digits = 0;
        if (at < text.len() && (text[at] == "+" || text[at] == "-"))
            at++;
        while (at < text.len() && is_digit(text[at])) begin
            at++;
            digits++;
        end
        if (at < text.len() && text[at] == ".") begin
            at++;
            while (at < text.len() && is_digit(text[at])) begin
                at++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (at < text.len() && (text[at] == "e" || text[at] == "E")) begin
            at++;
            if (at < text.len() && (text[at] == "+" || text[at] == "-"))
                at++;
            digits = 0;
            while (at < text.len() && is_digit(text[at])) begin
                at++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return at == text.len();
    endfunction

    function automatic bit is_count(string text);
        if (text.len() == 0 || text.len() > 4)
            return 0;
        for (int at = 0; at < text.len(); at++)
            if (!is_digit(text[at]))
                return 0;
        return 1;
    endfunction

    task automatic load(string path);
        int file, number, bits;
        string line, name, text, extra;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "biltick_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            name = word(line, 0);
            if (name.len() == 0 || name[0] == "#")
                continue;
            text = word(line, 1);
            extra = word(line, 2);
            if (extra.len() != 0 || !is_number(text))
                $fatal(1, "biltick_model: %s:%0d: expected 'name value', read '%s'", path, number, line);
            value = text.atoreal();

            if (name == "hold_a" || name == "hold_b") begin
                if (!is_count(text) || text.atoi() > 2047)
                    $fatal(1, "biltick_model: %s:%0d: %s must be a decimal integer of 11 bits", path, number, name);
                bits = text.atoi();
                ring_hold[name == "hold_a" ? A : B] = bits[STAGES-1:0];
                continue;
            end

            // an if chain, because Icarus 13 mishandles a case on a string
            if (name == "vi_a_g0")
                vi_g0[A] = value;
            else if (name == "vi_a_g1")
                vi_g1[A] = value;
            else if (name == "vi_a_g2")
                vi_g2[A] = value;
            else if (name == "vi_a_g3")
                vi_g3[A] = value;
            else if (name == "vi_b_g0")
                vi_g0[B] = value;
            else if (name == "vi_b_g1")
                vi_g1[B] = value;
            else if (name == "vi_b_g2")
                vi_g2[B] = value;
            else if (name == "vi_b_g3")
                vi_g3[B] = value;
            else if (name == "ring_i0")
                ring_i0 = value;
            else if (name == "ring_a_f0")
                ring_f0[A] = value;
            else if (name == "ring_a_f1")
                ring_f1[A] = value;
            else if (name == "ring_a_f2")
                ring_f2[A] = value;
            else if (name == "ring_b_f0")
                ring_f0[B] = value;
            else if (name == "ring_b_f1")
                ring_f1[B] = value;
            else if (name == "ring_b_f2")
                ring_f2[B] = value;
            else if (name == "ring_a_d0")
                ring_d0[A] = value;
            else if (name == "ring_a_d1")
                ring_d1[A] = value;
            else if (name == "ring_b_d0")
                ring_d0[B] = value;
            else if (name == "ring_b_d1")
                ring_d1[B] = value;
            else if (name == "ring_a_scale")
                ring_scale[A] = value;
            else if (name == "ring_b_scale")
                ring_scale[B] = value;
            else if (name == "release_delay")
                release_delay = value;
            else if (name == "bias_tau")
                bias_tau = value;
            else
                $fatal(1, "biltick_model: %s:%0d: unknown parameter %s", path, number, name);
        end
        $fclose(file);
    endtask

endmodule
