`timescale 1ns/1fs

module biltick_timing_tb;

    localparam real PERIOD = 10.0;
    localparam int  CYCLE_LIMIT = 400;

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

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "biltick_timing_tb: not done within %0d cycles", CYCLE_LIMIT);
    end

    task automatic wait_valid();
        do
            @(negedge clk);
        while (!valid);
    endtask

    initial begin
        string vcd;

        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "biltick_timing_tb: +vcd=PATH is missing");
        $dumpfile(vcd);
        $dumpvars(0, clk, start, accepted, ring_run, valid, code);

        // reset released between clock edges, then wake
        #(1.2 * PERIOD) rst_n = 1'b1;
        while (!ready)
            @(negedge clk);
        repeat (4)
            @(negedge clk);

        // single conversion, start high for one cycle
        vd = 0.1;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_valid();

        // A request during the rest is kept until the rest ends. start stays
        // high through the end of the first window, so the second window
        // follows at once with the rings left running.
        repeat (2)
            @(negedge clk);
        vd = -0.1;
        start = 1'b1;
        while (!accepted)
            @(negedge clk);
        @(negedge clk);
        while (!accepted)
            @(negedge clk);
        @(negedge clk) start = 1'b0;
        wait_valid();
        wait_valid();

        repeat (4)
            @(negedge clk);
        $display("biltick_timing_tb: %0d cycles in %s", cycles, vcd);
        $finish;
    end

endmodule
