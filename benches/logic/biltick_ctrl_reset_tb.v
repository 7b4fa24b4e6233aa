`timescale 1ns/1ps

module biltick_ctrl_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int  WATCHED = 18;
    localparam int  RUN_CYCLES = 400;
    localparam [10:0] HELD = 11'b01010101010;

    reg         clk;
    reg         rst_n;
    reg         sleep;
    reg         start;
    reg  [10:0] taps_a;
    reg  [10:0] taps_b;
    wire [9:0]  code;
    wire        valid;
    wire        ready;
    wire        accepted;
    wire        bias_en;
    wire        bias_fast;
    wire        ring_run;

    reg  [WATCHED-1:0]     seen_unknown;
    reg                    checking;
    integer                unknowns;
    integer                bit_index;
    integer                cycle;
    integer                step_a;
    integer                step_b;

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

    // Each output bit is tested on its own. Icarus 13 gives $isunknown of a
    // concatenation of known bits as 1.
    task automatic flag(input integer index, input value, input [8*14-1:0] name);
        begin
            if ((value ^ 1'b0) === 1'bx && !seen_unknown[index]) begin
                seen_unknown[index] = 1'b1;
                $display("unknown %0s at %0.1f ns", name, $realtime);
            end
        end
    endtask

    task automatic check_outputs;
        begin
            for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1)
                flag(bit_index, code[bit_index], "code");
            flag(10, valid, "valid");
            flag(11, ready, "ready");
            flag(12, accepted, "accepted");
            flag(13, bias_en, "bias_en");
            flag(14, bias_fast, "bias_fast");
            flag(15, ring_run, "ring_run");
            flag(16, dut.reset_n, "reset_n");
            flag(17, dut.sequence_rst_n, "sequence_rst_n");
        end
    endtask

    always @(posedge clk or negedge clk)
        if (checking) begin
            #1;
            check_outputs;
        end

    // while ring_run is high, ring A steps every cycle and ring B every other one
    always @(negedge clk)
        if (rst_n === 1'b1 && ring_run === 1'b1) begin
            taps_a[step_a] <= ~taps_a[step_a];
            step_a <= (step_a + 1) % 11;
            if (cycle % 2 == 0) begin
                taps_b[step_b] <= ~taps_b[step_b];
                step_b <= (step_b + 1) % 11;
            end
        end

    always @(posedge clk)
        cycle <= cycle + 1;

    initial begin
        seen_unknown = '0;
        checking     = 1'b0;
        cycle        = 0;
        step_a       = 0;
        step_b       = 0;

        // reset with every input unknown
        clk    = 1'bx;
        sleep  = 1'bx;
        start  = 1'bx;
        taps_a = 11'bx;
        taps_b = 11'bx;
        rst_n  = 1'b0;
        checking = 1'b1;
        #1;
        check_outputs;

        #4;
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (8) @(posedge clk);

        // known inputs while reset is held
        @(negedge clk);
        sleep  = 1'b0;
        start  = 1'b0;
        taps_a = HELD;
        taps_b = HELD;
        repeat (8) @(posedge clk);

        // release between rising edges
        @(negedge clk);
        rst_n = 1'b1;

        // one request before ready, one during the window
        repeat (10) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (60) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;

        // a sleep pulse between two rising edges, then a wake-up and a request
        repeat (160) @(negedge clk);
        #2 sleep = 1'b1;
        #3 sleep = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;

        repeat (RUN_CYCLES - 236) @(negedge clk);

        unknowns = 0;
        for (bit_index = 0; bit_index < WATCHED; bit_index = bit_index + 1)
            if (seen_unknown[bit_index])
                unknowns = unknowns + 1;
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(PERIOD * (RUN_CYCLES + 100));
        $fatal(1, "reset test did not finish");
    end

endmodule
