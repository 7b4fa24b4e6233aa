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

    assign next_cycle = cycle + COUNT_BITS'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            bias_fast <= 1'b0;
            ready     <= 1'b0;
            cycle     <= '0;
        end else if (!bias_en) begin
            bias_en   <= 1'b1;
            bias_fast <= 1'b1;
            cycle     <= '0;
        end else if (!ready) begin
            cycle <= next_cycle;
            if (next_cycle == COUNT_BITS'(N_FAST))
                bias_fast <= 1'b0;
            if (next_cycle == COUNT_BITS'(N_BIAS))
                ready <= 1'b1;
        end
    end

endmodule
