module biltick_ctrl #(
    parameter int WINDOW = 80,
    parameter int N_FAST = 30,
    parameter int N_BIAS = 35,
    parameter int N_REST = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        start,
    input  logic [10:0] taps_a,
    input  logic [10:0] taps_b,
    output logic [9:0]  code,
    output logic        valid,
    output logic        ready,
    output logic        accepted,
    output logic        bias_en,
    output logic        bias_fast,
    output logic        ring_run
);

    localparam int STAGES     = 11;
    localparam int STEP_BITS  = $clog2(STAGES + 1);
    localparam int DELTA_BITS = STEP_BITS + 1;

    logic [1:0]            reset_sync;
    logic [1:0]            awake_sync;
    logic                  reset_n;
    logic                  sequence_rst_n;

    logic                  bias_on;
    logic                  bias_boost;
    logic                  settled;
    logic                  running;
    logic [STEP_BITS-1:0]  steps_a;
    logic [STEP_BITS-1:0]  steps_b;
    logic signed [DELTA_BITS-1:0] delta;

    logic take_sample, take_sample_first, take_sample_last;
    logic take_diff, take_diff_first, take_diff_last;
    logic take_delta, take_delta_first, take_delta_last;

    // reset and sleep synchronisers
    // Both assert at once and release on the second rising edge after rst_n
    // rises or sleep falls. Every register then leaves reset on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            awake_sync <= '0;
        else
            awake_sync <= {awake_sync[0], 1'b1};
    end

    // The gate's inputs change only on their own assertion or just after a
    // rising edge. A glitch on sequence_rst_n is therefore a short release
    // with no clock edge inside it, which no register acts on.
    assign reset_n        = reset_sync[1];
    assign sequence_rst_n = reset_sync[1] && awake_sync[1];

    // wake-up
    biltick_wake #(
        .N_FAST (N_FAST),
        .N_BIAS (N_BIAS)
    ) wake (
        .clk       (clk),
        .rst_n     (sequence_rst_n),
        .bias_en   (bias_on),
        .bias_fast (bias_boost),
        .ready     (settled)
    );

    // windows and start requests
    biltick_sequencer #(
        .WINDOW (WINDOW),
        .N_REST (N_REST)
    ) sequencer (
        .clk        (clk),
        .rst_n      (sequence_rst_n),
        .start      (start),
        .ready      (settled),
        .ring_run   (running),
        .accepted   (accepted),
        .take       (take_sample),
        .take_first (take_sample_first),
        .take_last  (take_sample_last)
    );

    // sleep takes the analog down without waiting for a clock edge
    assign bias_en   = bias_on && !sleep;
    assign bias_fast = bias_boost && !sleep;
    assign ready     = settled && !sleep;
    assign ring_run  = running && !sleep;

    // phase counts
    biltick_ring_count #(.STAGES(STAGES)) count_a (
        .clk   (clk),
        .rst_n (reset_n),
        .taps  (taps_a),
        .steps (steps_a)
    );

    biltick_ring_count #(.STAGES(STAGES)) count_b (
        .clk   (clk),
        .rst_n (reset_n),
        .taps  (taps_b),
        .steps (steps_b)
    );

    // ring_run rises on edge E0, whose sample is the held state, and falls on
    // E80. The take flags mark the samples of E1 to E80 and travel with them
    // through the second synchroniser stage and the delta register, so the sum
    // holds exactly the 80 differences from E0 to E80, which telescope to the
    // phase advanced since release. valid follows 3 cycles after E80.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            delta <= '0;
        else
            delta <= $signed({1'b0, steps_a}) - $signed({1'b0, steps_b});
    end

    // The take flags, sum, code and valid share one synchronised reset, so a
    // sleep edge beside a clock edge cannot leave a valid with a mixed code.
    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
            take_diff        <= 1'b0;
            take_diff_first  <= 1'b0;
            take_diff_last   <= 1'b0;
            take_delta       <= 1'b0;
            take_delta_first <= 1'b0;
            take_delta_last  <= 1'b0;
        end else begin
            take_diff        <= take_sample;
            take_diff_first  <= take_sample_first;
            take_diff_last   <= take_sample_last;
            take_delta       <= take_diff;
            take_delta_first <= take_diff_first;
            take_delta_last  <= take_diff_last;
        end
    end

    // window sum
    biltick_accumulator #(
        .WINDOW     (WINDOW),
        .STAGES     (STAGES),
        .CODE_BITS  (10),
        .DELTA_BITS (DELTA_BITS)
    ) accumulator (
        .clk        (clk),
        .rst_n      (sequence_rst_n),
        .delta      (delta),
        .take       (take_delta),
        .take_first (take_delta_first),
        .take_last  (take_delta_last),
        .code       (code),
        .valid      (valid)
    );

endmodule
