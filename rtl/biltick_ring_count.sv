module biltick_ring_count #(
    parameter int STAGES = 11,
    localparam int STEP_BITS = $clog2(STAGES + 1)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [STAGES-1:0]    taps,
    output logic [STEP_BITS-1:0] steps
);

    logic [STAGES-1:0] meta;
    logic [STAGES-1:0] sample;
    logic [STAGES-1:0] previous;

    // synchroniser and first difference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta     <= '0;
            sample   <= '0;
            previous <= '0;
        end else begin
            meta     <= taps;
            sample   <= meta;
            previous <= sample;
        end
    end

    // phase steps this cycle
    always_comb begin
        steps = '0;
        for (int i = 0; i < STAGES; i++)
            steps = steps + STEP_BITS'(sample[i] ^ previous[i]);
    end

endmodule
