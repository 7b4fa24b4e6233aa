`timescale 1ns/1fs

// delays by a variable phase, which is never zero
/* verilator lint_off ZERODLY */

module biltick_ctrl_tb;

    localparam int  WINDOW = 80;
    localparam int  N_FAST = 30;
    localparam int  N_BIAS = 35;
    localparam int  N_REST = 16;
    localparam int  LATENCY = 3;
    localparam int  SYNC_STAGES = 2;
    localparam int  WAKE_COUNT_BITS = $clog2(N_BIAS + 1);
    // edges from a release of rst_n or sleep to the edge that raises bias_en
    localparam int  WAKE_DELAY = SYNC_STAGES + 1;
    localparam int  CODE_MAX = 511;
    localparam int  CODE_MIN = -512;
    localparam real PERIOD = 10.0;
    localparam int  CYCLE_LIMIT = 40000;
    localparam int  CONVERSION_LIMIT = WAKE_DELAY + N_BIAS + N_REST + WINDOW + LATENCY + 20;
    localparam int  IDLE_LIMIT = 2 * CONVERSION_LIMIT;
    // a phase this close to a whole step at a sample edge can read either count
    localparam real STEP_TOLERANCE = 1e-6;

    typedef enum int {
        WAKE, READY, SIGN, SINGLE, BACK_TO_BACK, REQUEST_WINDOW, REQUEST_REST,
        REQUEST_READY, ACCEPTED, SLEEP_ABORT, RESET_PHASE, SLEEP_PHASE, SLEEP_PULSE,
        SLEEP_VALID, WAKE_FORCED, SATURATION, CASES
    } case_id;

    typedef struct {
        int  open_edge;
        int  end_edge;
        bit  carried;
        real a0, b0, a1, b1;
        int  raw;
        int  code;
        bit  loose;
    } window_record;

    typedef struct {
        int due;
        int code;
        bit loose;
    } valid_record;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sleep = 1'b0;
    logic        start = 1'b0;
    real         vd = 0.0;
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

    biltick_ctrl dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // failures by case
    string  case_names [CASES] = '{
        "wake", "ready", "sign", "single", "back_to_back", "request_window", "request_rest",
        "request_ready", "accepted", "sleep_abort", "reset_phase", "sleep_phase", "sleep_pulse",
        "sleep_valid", "wake_forced", "saturation"
    };
    int     case_failures [CASES];
    case_id current = WAKE;

    function automatic void fail(string message);
        case_failures[current]++;
        $display("FAIL %s at %0.1f ns: %s", case_names[current], $realtime, message);
    endfunction

    function automatic void expect_equal(string what, int found, int wanted);
        if (found != wanted)
            fail($sformatf("%s is %0d, expected %0d", what, found, wanted));
    endfunction

    function automatic bit near_step(real phase);
        real fraction;
        if (phase == 0.0)
            return 1'b0;
        fraction = phase - $floor(phase);
        return fraction < STEP_TOLERANCE || fraction > 1.0 - STEP_TOLERANCE;
    endfunction

    function automatic int steps(real from, real to);
        return $rtoi($floor(to)) - $rtoi($floor(from));
    endfunction

    function automatic int saturate(int value);
        if (value > CODE_MAX)
            return CODE_MAX;
        if (value < CODE_MIN)
            return CODE_MIN;
        return value;
    endfunction

    // Reference of the sequencing rules, stepped on every rising edge from
    // the bench's own inputs and the model's phases.
    int  edge_count = 0;
    bit [SYNC_STAGES-1:0] reset_stages = '0;
    bit [SYNC_STAGES-1:0] awake_stages = '0;
    int  wake_edge = -1;
    bit  start_before = 1'b0;
    bit  kept = 1'b0;
    bit  running = 1'b0;
    int  open_edge = 0;
    int  last_end = -1000;
    bit  carried = 1'b0;
    real start_a = 0.0;
    real start_b = 0.0;

    bit  want_bias = 1'b0;
    bit  want_fast = 1'b0;
    bit  want_ready = 1'b0;
    bit  want_run = 1'b0;
    bit  want_accepted = 1'b0;

    window_record windows [$];
    valid_record  pending_valids [$];
    int           opened_edges [$];

    // Reset and sleep clear the sequence, code and valid at once. A valid
    // already checked on its edge stays counted.
    function automatic void clear_sequence(bit whole);
        wake_edge     = -1;
        start_before  = 1'b0;
        kept          = 1'b0;
        running       = 1'b0;
        last_end      = -1000;
        want_bias     = 1'b0;
        want_fast     = 1'b0;
        want_ready    = 1'b0;
        want_run      = 1'b0;
        want_accepted = 1'b0;
        if (whole)
            pending_valids.delete();
        else
            while (pending_valids.size() > 0 && pending_valids[pending_valids.size() - 1].due > edge_count)
                void'(pending_valids.pop_back());
    endfunction

    always @(negedge rst_n) begin
        reset_stages = '0;
        clear_sequence(1'b1);
    end

    always @(posedge sleep) begin
        awake_stages = '0;
        clear_sequence(1'b0);
    end

    always @(posedge clk) begin
        automatic real phase_a = model.phase_a_now();
        automatic real phase_b = model.phase_b_now();
        automatic bit  held;
        automatic bit  ready_before;
        automatic bit  request;
        automatic bit  ending;
        automatic bit  carry;
        automatic bit  opening;
        automatic window_record finished;

        edge_count++;
        want_accepted = 1'b0;

        // the synchronisers' state before this edge holds the sequence
        held = !(reset_stages[SYNC_STAGES-1] && awake_stages[SYNC_STAGES-1]);
        reset_stages = rst_n ? {reset_stages[SYNC_STAGES-2:0], 1'b1} : '0;
        awake_stages = !sleep ? {awake_stages[SYNC_STAGES-2:0], 1'b1} : '0;

        if (held) begin
            wake_edge    = -1;
            start_before = 1'b0;
            kept         = 1'b0;
            running      = 1'b0;
            last_end     = -1000;
            pending_valids.delete();
        end else begin
            ready_before = wake_edge >= 0 && edge_count - 1 >= wake_edge + N_BIAS;
            if (wake_edge < 0)
                wake_edge = edge_count;

            request = start && !start_before;
            ending  = running && edge_count == open_edge + WINDOW;
            carry   = ending && start;
            opening = ready_before && !running && edge_count - last_end >= N_REST && (request || kept);

            if (ending) begin
                finished.open_edge = open_edge;
                finished.end_edge  = edge_count;
                finished.carried   = carried;
                finished.a0        = start_a;
                finished.b0        = start_b;
                finished.a1        = phase_a;
                finished.b1        = phase_b;
                finished.raw       = steps(start_a, phase_a) - steps(start_b, phase_b);
                finished.code      = saturate(finished.raw);
                finished.loose     = near_step(start_a) || near_step(start_b) || near_step(phase_a) || near_step(phase_b);
                windows.push_back(finished);
                pending_valids.push_back(valid_record'{edge_count + LATENCY, finished.code, finished.loose});
                running = carry;
                if (!carry)
                    last_end = edge_count;
            end

            if (opening || carry) begin
                running   = 1'b1;
                open_edge = edge_count;
                carried   = carry;
                start_a   = phase_a;
                start_b   = phase_b;
                opened_edges.push_back(edge_count);
                want_accepted = 1'b1;
                kept = 1'b0;
            end else if (request) begin
                kept = 1'b1;
            end

            start_before = start;
        end

        want_bias  = wake_edge >= 0;
        want_fast  = wake_edge >= 0 && edge_count < wake_edge + N_FAST;
        want_ready = wake_edge >= 0 && edge_count >= wake_edge + N_BIAS;
        want_run   = running;
    end

    // DUT outputs against the reference, just after each rising edge
    int valid_count = 0;
    int accepted_count = 0;
    int accepted_edges [$];
    int codes_seen [$];
    int bias_rise_edge = -1;
    int fast_rise_edge = -1;
    int fast_fall_edge = -1;
    int ready_rise_edge = -1;
    bit bias_last = 1'b0;
    bit fast_last = 1'b0;
    bit ready_last = 1'b0;
    bit accepted_last = 1'b0;
    bit checking = 1'b0;

    function automatic void compare(string name, logic found, bit wanted);
        if (found !== wanted)
            fail($sformatf("%s is %b, expected %b (edge %0d)", name, found, wanted, edge_count));
    endfunction

    always @(posedge clk) begin
        #1;
        if (checking) begin
            automatic bit awake_now = !sleep;
            automatic int signed_code = int'($signed(code));

            compare("bias_en", bias_en, want_bias && awake_now);
            compare("bias_fast", bias_fast, want_fast && awake_now);
            compare("ready", ready, want_ready && awake_now);
            compare("ring_run", ring_run, want_run && awake_now);
            compare("accepted", accepted, want_accepted);

            if (bias_en === 1'b1 && !bias_last)
                bias_rise_edge = edge_count;
            if (bias_fast === 1'b1 && !fast_last)
                fast_rise_edge = edge_count;
            if (bias_fast === 1'b0 && fast_last)
                fast_fall_edge = edge_count;
            if (ready === 1'b1 && !ready_last)
                ready_rise_edge = edge_count;
            bias_last  = bias_en === 1'b1;
            fast_last  = bias_fast === 1'b1;
            ready_last = ready === 1'b1;

            if (accepted === 1'b1) begin
                accepted_count++;
                accepted_edges.push_back(edge_count);
                if (accepted_last)
                    fail("accepted high on two edges in a row");
            end
            accepted_last = accepted === 1'b1;

            while (pending_valids.size() > 0 && pending_valids[0].due < edge_count) begin
                fail($sformatf("no valid on edge %0d for code %0d", pending_valids[0].due, pending_valids[0].code));
                void'(pending_valids.pop_front());
            end
            if (valid === 1'b1) begin
                valid_count++;
                codes_seen.push_back(signed_code);
                if (pending_valids.size() > 0 && pending_valids[0].due == edge_count) begin
                    automatic valid_record wanted = pending_valids.pop_front();
                    if (signed_code != wanted.code && !(wanted.loose && (signed_code - wanted.code) inside {-1, 1}))
                        fail($sformatf("code is %0d, expected %0d", signed_code, wanted.code));
                end else begin
                    fail($sformatf("valid on edge %0d with no window ending %0d edges before", edge_count, LATENCY));
                end
            end else if (valid !== 1'b0) begin
                fail("valid is unknown");
            end
        end
    end

    // watchdog
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "logic testbench did not finish within %0d cycles", CYCLE_LIMIT);
    end

    // stimulus helpers, all on falling edges
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_valid(output int found);
        int count_before = valid_count;
        for (int cycle = 0; cycle < CONVERSION_LIMIT; cycle++) begin
            @(negedge clk);
            if (valid_count > count_before) begin
                found = codes_seen[codes_seen.size() - 1];
                return;
            end
        end
        fail($sformatf("no valid within %0d cycles", CONVERSION_LIMIT));
        found = 0;
    endtask

    task automatic convert(real level, output int found);
        @(negedge clk);
        vd = level;
        pulse_start();
        wait_valid(found);
    endtask

    task automatic wait_idle();
        for (int cycle = 0; cycle < IDLE_LIMIT; cycle++) begin
            @(negedge clk);
            if (!running && pending_valids.size() == 0 && !kept && edge_count - last_end > N_REST)
                return;
        end
        fail("logic not idle");
    endtask

    task automatic go_to_sleep(int count);
        @(negedge clk);
        sleep = 1'b1;
        cycles(count);
        sleep = 1'b0;
    endtask

    task automatic wait_ready();
        for (int cycle = 0; cycle < WAKE_DELAY + N_BIAS + 5; cycle++) begin
            @(negedge clk);
            if (want_ready)
                return;
        end
        fail("reference never became ready");
    endtask

    // A release at any phase between edge mark and the next must raise
    // bias_en and bias_fast on the third edge after it, and the rest of the
    // wake-up follows from there.
    task automatic check_wake(int mark, string what);
        while (edge_count < mark + WAKE_DELAY + N_BIAS + 1)
            @(negedge clk);
        expect_equal($sformatf("bias_en rising edge after %s", what), bias_rise_edge - mark, WAKE_DELAY);
        expect_equal($sformatf("bias_fast rising edge after %s", what), fast_rise_edge - mark, WAKE_DELAY);
        expect_equal($sformatf("bias_fast falling edge after %s", what), fast_fall_edge - mark, WAKE_DELAY + N_FAST);
        expect_equal($sformatf("ready rising edge after %s", what), ready_rise_edge - mark, WAKE_DELAY + N_BIAS);
        if (ready !== 1'b1 || bias_en !== 1'b1 || bias_fast !== 1'b0)
            fail($sformatf("after %s: ready %b bias_en %b bias_fast %b", what, ready, bias_en, bias_fast));
    endtask

    function automatic void expect_down(string when);
        if (bias_en !== 1'b0 || bias_fast !== 1'b0 || ready !== 1'b0 || ring_run !== 1'b0 || accepted !== 1'b0
            || valid !== 1'b0 || code !== '0)
            fail($sformatf("%s: bias_en %b bias_fast %b ready %b ring_run %b accepted %b valid %b code %b",
                           when, bias_en, bias_fast, ready, ring_run, accepted, valid, code));
    endfunction

    // wake-up registers, forced
    function automatic bit wake_legal(bit enabled, bit fast, bit settled, int count);
        if (!enabled)
            return 1'b0;
        if (fast)
            return !settled && count < N_FAST;
        if (settled)
            return count == N_BIAS;
        return count >= N_FAST && count < N_BIAS;
    endfunction

    task automatic force_wake(bit enabled, bit fast, bit settled, int count);
        force dut.wake.bias_en = enabled;
        force dut.wake.bias_fast = fast;
        force dut.wake.ready = settled;
        force dut.wake.cycle = WAKE_COUNT_BITS'(count);
        #0.001;
        release dut.wake.bias_en;
        release dut.wake.bias_fast;
        release dut.wake.ready;
        release dut.wake.cycle;
    endtask

    // sleep rising at offset ns from the rising edge of edge target
    task automatic sleep_near(int target, real offset);
        if (edge_count > target - 4)
            fail($sformatf("edge %0d is already past, sleep cannot rise near edge %0d", edge_count, target));
        while (edge_count < target - 4)
            @(negedge clk);
        #(PERIOD / 2 + 3 * PERIOD + offset);
        sleep = 1'b1;
    endtask

    task automatic after_edge(real phase);
        @(posedge clk);
        #(phase);
    endtask

    function automatic int edges_since(int list [$], int first);
        int found = 0;
        foreach (list[index])
            if (list[index] > first)
                found++;
        return found;
    endfunction

    function automatic bit listed(int list [$], int value);
        foreach (list[index])
            if (list[index] == value)
                return 1'b1;
        return 1'b0;
    endfunction

    // cases
    initial begin
        string cases_folder;
        int    found;
        int    mark;
        int    valids_before;
        int    accepted_before;
        int    windows_before;
        static real levels [7] = '{-0.2, -0.1, -0.05, 0.0, 0.03, 0.11, 0.2};
        // ns after a rising edge, from 1 ps after it to 1 ps before the next
        static real phases [10] = '{0.001, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.5, 9.0, 9.999};
        // start (ns after a rising edge) and width (ns) of short sleep pulses
        static real pulses [10][2] = '{
            '{0.001, 0.002}, '{0.5, 0.1}, '{1.0, 3.0}, '{2.0, 7.5}, '{4.0, 5.0}, '{6.0, 3.998},
            '{0.001, 9.998}, '{7.0, 5.0}, '{9.5, 1.0}, '{9.999, 0.002}
        };
        // offset of sleep from the rising edge that raises valid (ns), and
        // whether the window was followed at once by another
        static real sleep_offsets [6][2] = '{
            '{-28.5, 0.0}, '{-5.0, 0.0}, '{-0.3, 0.0}, '{-0.001, 0.0}, '{2.0, 0.0}, '{-0.001, 1.0}
        };
        window_record record;

        if (!$value$plusargs("cases=%s", cases_folder))
            $fatal(1, "+cases=FOLDER must name tests/cases");

        // reset, then wake with sleep low
        cycles(5);
        rst_n = 1'b1;
        mark = edge_count;
        checking = 1'b1;

        current = WAKE;
        check_wake(mark, "rst_n rose");
        cycles(10);
        expect_equal("bias_en rising edge after wake", bias_rise_edge - wake_edge, 0);
        expect_equal("bias_fast falling edge after wake", fast_fall_edge - wake_edge, N_FAST);
        expect_equal("ready rising edge after wake", ready_rise_edge - wake_edge, N_BIAS);

        current = READY;
        convert(0.05, found);
        if (ready !== 1'b1)
            fail("ready low after a conversion");
        @(negedge clk);
        #2;
        sleep = 1'b1;
        #0.001;
        if (ready !== 1'b0)
            fail("ready still high 1 ps after sleep rose");
        cycles(4);
        sleep = 1'b0;
        mark = edge_count;
        cycles(N_BIAS + 5);
        expect_equal("ready rising edge after sleep fell", ready_rise_edge - mark, WAKE_DELAY + N_BIAS);

        current = SIGN;
        convert(0.1, found);
        if (found <= 0)
            fail($sformatf("code %0d at +100 mV is not positive", found));
        convert(-0.1, found);
        if (found >= 0)
            fail($sformatf("code %0d at -100 mV is not negative", found));

        current = SINGLE;
        valids_before = valid_count;
        windows_before = windows.size();
        foreach (levels[index]) begin
            convert(levels[index], found);
            $display("single window at %0.3f V: code %0d", levels[index], found);
        end
        expect_equal("single windows", windows.size() - windows_before, $size(levels));
        expect_equal("valids of single windows", valid_count - valids_before, $size(levels));
        for (int index = windows_before; index < windows.size(); index++)
            if (windows[index].carried || windows[index].a0 != 0.0 || windows[index].b0 != 0.0)
                fail("a single window did not start from held rings");

        current = BACK_TO_BACK;
        wait_idle();
        valids_before = valid_count;
        windows_before = windows.size();
        @(negedge clk);
        vd = 0.07;
        start = 1'b1;
        cycles(2 * WINDOW);
        vd = -0.13;
        cycles(WINDOW + WINDOW / 2);
        vd = 0.17;
        cycles(WINDOW);
        start = 1'b0;
        wait_idle();
        expect_equal("back-to-back windows", windows.size() - windows_before, 5);
        expect_equal("valids of back-to-back windows", valid_count - valids_before, 5);
        for (int index = windows_before + 1; index < windows.size(); index++) begin
            if (!windows[index].carried)
                fail($sformatf("window %0d did not follow at once", index - windows_before));
            if (windows[index].a0 == 0.0 || windows[index].b0 == 0.0)
                fail($sformatf("window %0d started from held rings", index - windows_before));
        end
        for (int index = windows_before; index < windows.size(); index++)
            $display("back-to-back window %0d: phases %0.4f to %0.4f and %0.4f to %0.4f, code %0d",
                     index - windows_before, windows[index].a0, windows[index].a1,
                     windows[index].b0, windows[index].b1, windows[index].code);

        // one request during a window, then two, of which one is kept
        current = REQUEST_WINDOW;
        for (int requests = 1; requests <= 2; requests++) begin
            wait_idle();
            windows_before = windows.size();
            accepted_before = accepted_count;
            @(negedge clk);
            vd = 0.04;
            pulse_start();
            mark = opened_edges[opened_edges.size() - 1];
            cycles(20);
            repeat (requests) begin
                pulse_start();
                cycles(10);
            end
            wait_idle();
            expect_equal($sformatf("windows after %0d requests in a window", requests), windows.size() - windows_before, 2);
            expect_equal("accepted pulses", accepted_count - accepted_before, 2);
            expect_equal("edge of the kept request's window", accepted_edges[accepted_edges.size() - 1], mark + WINDOW + N_REST);
        end

        current = REQUEST_REST;
        wait_idle();
        windows_before = windows.size();
        pulse_start();
        mark = opened_edges[opened_edges.size() - 1];
        while (edge_count < mark + WINDOW + 5)
            @(negedge clk);
        pulse_start();
        wait_idle();
        expect_equal("windows", windows.size() - windows_before, 2);
        expect_equal("edge of the window after the rest", accepted_edges[accepted_edges.size() - 1], mark + WINDOW + N_REST);

        current = REQUEST_READY;
        wait_idle();
        go_to_sleep(10);
        mark = edge_count + 1;
        cycles(5);
        accepted_before = accepted_count;
        pulse_start();
        wait_valid(found);
        expect_equal("accepted pulses", accepted_count - accepted_before, 1);
        expect_equal("edge of the window requested before ready", accepted_edges[accepted_edges.size() - 1], mark + WAKE_DELAY + N_BIAS);

        // accepted against the windows that the rules open
        current = ACCEPTED;
        wait_idle();
        mark = edge_count;
        pulse_start();
        wait_idle();
        @(negedge clk);
        start = 1'b1;
        cycles(2 * WINDOW + 10);
        start = 1'b0;
        wait_idle();
        expect_equal("windows opened", edges_since(opened_edges, mark), 4);
        expect_equal("accepted pulses", edges_since(accepted_edges, mark), 4);
        foreach (opened_edges[index])
            if (opened_edges[index] > mark && !listed(accepted_edges, opened_edges[index]))
                fail($sformatf("no accepted on opening edge %0d", opened_edges[index]));

        current = SLEEP_ABORT;
        wait_idle();
        valids_before = valid_count;
        windows_before = windows.size();
        pulse_start();
        mark = opened_edges[opened_edges.size() - 1];
        while (edge_count < mark + WINDOW / 2)
            @(posedge clk);
        #3;
        sleep = 1'b1;
        #0.001;
        if (ring_run !== 1'b0 || bias_en !== 1'b0 || bias_fast !== 1'b0 || ready !== 1'b0)
            fail($sformatf("1 ps after sleep rose: ring_run %b bias_en %b bias_fast %b ready %b",
                           ring_run, bias_en, bias_fast, ready));
        if (model.phase_a_now() != 0.0 || model.phase_b_now() != 0.0)
            fail("rings not held 1 ps after sleep rose");
        cycles(WINDOW);
        expect_equal("valids after the aborted window", valid_count - valids_before, 0);
        expect_equal("windows finished", windows.size() - windows_before, 0);
        // start high across waking is the first request after waking
        start = 1'b1;
        cycles(3);
        sleep = 1'b0;
        cycles(20);
        start = 1'b0;
        wait_valid(found);
        expect_equal("valids after waking", valid_count - valids_before, 1);

        // rst_n released at phases across one period, each then a wake-up and a code
        current = RESET_PHASE;
        foreach (phases[index]) begin
            wait_idle();
            @(negedge clk);
            rst_n = 1'b0;
            #0.001;
            expect_down("1 ps after rst_n fell");
            if (valid !== 1'b0)
                fail("valid high 1 ps after rst_n fell");
            cycles(3);
            after_edge(phases[index]);
            rst_n = 1'b1;
            mark = edge_count;
            check_wake(mark, $sformatf("rst_n rose %0.3f ns after an edge", phases[index]));
            convert(levels[index % $size(levels)], found);
        end

        // sleep released at phases across one period
        current = SLEEP_PHASE;
        foreach (phases[index]) begin
            wait_idle();
            @(negedge clk);
            sleep = 1'b1;
            #0.001;
            expect_down("1 ps after sleep rose");
            cycles(3);
            after_edge(phases[index]);
            sleep = 1'b0;
            mark = edge_count;
            check_wake(mark, $sformatf("sleep fell %0.3f ns after an edge", phases[index]));
            convert(levels[(index + 3) % $size(levels)], found);
        end

        // Sleep pulses shorter than a cycle, the first seven wholly between two
        // rising edges, each while idle, during a window or during the boost.
        current = SLEEP_PULSE;
        foreach (pulses[index]) begin
            automatic real   begin_at = pulses[index][0];
            automatic real   width = pulses[index][1];
            automatic string what = $sformatf("a sleep pulse of %0.3f ns from %0.3f ns after an edge", width, begin_at);
            wait_idle();
            valids_before = valid_count;
            windows_before = windows.size();
            case (index % 3)
                1: begin
                    @(negedge clk);
                    vd = levels[index % $size(levels)];
                    pulse_start();
                    cycles(WINDOW / 2);
                end
                2: begin
                    @(negedge clk);
                    sleep = 1'b1;
                    cycles(2);
                    sleep = 1'b0;
                    cycles(WAKE_DELAY + N_FAST / 2);
                    if (bias_fast !== 1'b1)
                        fail("bias_fast low in the boost before the pulse");
                end
                default: ;
            endcase
            after_edge(begin_at);
            sleep = 1'b1;
            #(width / 4);
            expect_down({"inside ", what});
            #(width * 3 / 4);
            sleep = 1'b0;
            mark = edge_count;
            #0.0005;
            expect_down({"0.5 ps after ", what});
            check_wake(mark, what);
            expect_equal({"windows finished after ", what}, windows.size() - windows_before, 0);
            expect_equal({"valids after ", what}, valid_count - valids_before, 0);
            convert(levels[(index + 5) % $size(levels)], found);
        end

        // Sleep rising after a window's last edge and before its valid, down to
        // 1 ps before the edge that would raise valid, and once during valid.
        // The RTL has no delays, so these check the rule only and cannot show
        // a sleep edge inside a flop's setup or recovery window.
        current = SLEEP_VALID;
        foreach (sleep_offsets[index]) begin
            automatic real   offset = sleep_offsets[index][0];
            automatic bit    carry = sleep_offsets[index][1] != 0.0;
            automatic string what = $sformatf("sleep rising %0.3f ns from the valid edge", offset);
            automatic int    due;
            if (carry)
                what = {what, " of back-to-back windows"};
            wait_idle();
            valids_before = valid_count;
            windows_before = windows.size();
            @(negedge clk);
            vd = levels[(index + 1) % $size(levels)];
            if (carry) begin
                start = 1'b1;
                @(negedge clk);
            end else begin
                pulse_start();
            end
            mark = opened_edges[opened_edges.size() - 1];
            due = mark + WINDOW + LATENCY;
            sleep_near(due, offset);
            start = 1'b0;
            #0.001;
            expect_down({"1 ps after ", what});
            if (carry)
                expect_equal("edge of the window that followed at once", opened_edges[opened_edges.size() - 1], mark + WINDOW);
            cycles(3);
            if (offset > 0.0)
                expect_equal({"valids before ", what}, valid_count - valids_before, 1);
            else
                expect_equal({"valids after ", what}, valid_count - valids_before, 0);
            after_edge(PERIOD / 2);
            sleep = 1'b0;
            mark = edge_count;
            check_wake(mark, what);
            if (code !== '0)
                fail($sformatf("code %b after the wake-up that followed %s", code, what));
            valids_before = valid_count;
            convert(levels[(index + 2) % $size(levels)], found);
            expect_equal({"valids of the conversion after ", what}, valid_count - valids_before, 1);
        end

        // Every state of the wake-up registers, forced between two edges with
        // sleep low. A state that the wake-up cannot reach must restart it on
        // the next edge, and from then on bias_fast is high exactly while the
        // count is below N_FAST and ready exactly when it reaches N_BIAS.
        current = WAKE_FORCED;
        wait_idle();
        checking = 1'b0;
        for (int state = 0; state < 8 << WAKE_COUNT_BITS; state++) begin
            automatic bit enabled = state[WAKE_COUNT_BITS + 2];
            automatic bit fast = state[WAKE_COUNT_BITS + 1];
            automatic bit settled = state[WAKE_COUNT_BITS];
            automatic int count = state % (1 << WAKE_COUNT_BITS);
            automatic int expected = wake_legal(enabled, fast, settled, count) ? count : -1;
            @(negedge clk);
            force_wake(enabled, fast, settled, count);
            for (int step = 1; step <= N_BIAS + 2; step++) begin
                @(posedge clk);
                #1;
                if (expected < N_BIAS)
                    expected++;
                if (bias_en !== 1'b1 || bias_fast !== (expected < N_FAST) || ready !== (expected == N_BIAS)
                    || int'(dut.wake.cycle) != expected) begin
                    fail($sformatf("%0d edges after forcing bias_en %b bias_fast %b ready %b count %0d: bias_en %b bias_fast %b ready %b count %0d, expected count %0d",
                                   step, enabled, fast, settled, count, bias_en, bias_fast, ready,
                                   dut.wake.cycle, expected));
                    break;
                end
            end
            if (accepted !== 1'b0 || ring_run !== 1'b0 || valid !== 1'b0)
                fail($sformatf("a window opened after forcing state %0d of the wake-up", state));
        end
        go_to_sleep(2);
        checking = 1'b1;
        mark = edge_count;
        check_wake(mark, "the forced states of the wake-up");

        current = SATURATION;
        wait_idle();
        model.load({cases_folder, "/logic_model_high_gain.txt"});
        convert(0.19, found);
        record = windows[windows.size() - 1];
        if (record.raw <= CODE_MAX)
            fail($sformatf("phase difference %0d at +190 mV does not reach the positive end", record.raw));
        expect_equal("code at +190 mV", found, CODE_MAX);
        convert(-0.19, found);
        record = windows[windows.size() - 1];
        if (record.raw >= CODE_MIN)
            fail($sformatf("phase difference %0d at -190 mV does not reach the negative end", record.raw));
        expect_equal("code at -190 mV", found, CODE_MIN);
        wait_idle();

        begin
            automatic int total = 0;
            automatic int loose = 0;
            foreach (windows[index])
                loose += int'(windows[index].loose);
            $display("windows with a phase within %g step of a whole step at a sample edge: %0d of %0d",
                     STEP_TOLERANCE, loose, windows.size());
            for (int index = 0; index < CASES; index++) begin
                $display("case %-15s %0d failed", case_names[index], case_failures[index]);
                total += case_failures[index];
            end
            $display("failures = %0d", total);
        end
        $finish;
    end

endmodule
