module biltick_wake #(
    parameter int N_FAST = 30,
    parameter int N_BIAS = 35
) (
    input  logic clk,
    input  logic rst_n,
    output logic bias_en,
    output logic bias_fast,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(N_BIAS + 1);

    logic [COUNT_BITS-1:0] cycle;
    logic [COUNT_BITS-1:0] next_cycle;
    logic                  boosting;
    logic                  settling;
    logic                  settled;

    // A sleep or reset pulse shorter than the flops' minimum width can clear
    // some of these registers and not others. Every state outside the three
    // below restarts the wake-up, so ready never comes with bias_fast on.
    assign boosting = bias_en && bias_fast && !ready && cycle < COUNT_BITS'(N_FAST);
    assign settling = bias_en && !bias_fast && !ready && cycle >= COUNT_BITS'(N_FAST) && cycle < COUNT_BITS'(N_BIAS);
    assign settled  = bias_en && !bias_fast && ready && cycle == COUNT_BITS'(N_BIAS);

    assign next_cycle = settled ? cycle : cycle + COUNT_BITS'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            bias_fast <= 1'b0;
            ready     <= 1'b0;
            cycle     <= '0;
        end else if (boosting || settling || settled) begin
            bias_fast <= next_cycle < COUNT_BITS'(N_FAST);
            ready     <= next_cycle == COUNT_BITS'(N_BIAS);
            cycle     <= next_cycle;
        end else begin
            bias_en   <= 1'b1;
            bias_fast <= 1'b1;
            ready     <= 1'b0;
            cycle     <= '0;
        end
    end

endmodule
