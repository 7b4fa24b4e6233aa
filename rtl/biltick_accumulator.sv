module biltick_accumulator #(
    parameter int WINDOW     = 80,
    parameter int STAGES     = 11,
    parameter int CODE_BITS  = 10,
    parameter int DELTA_BITS = 5
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic signed [DELTA_BITS-1:0] delta,
    input  logic                        take,
    input  logic                        take_first,
    input  logic                        take_last,
    output logic signed [CODE_BITS-1:0] code,
    output logic                        valid
);

    localparam int SUM_BITS = $clog2(WINDOW * STAGES + 1) + 1;
    localparam logic signed [SUM_BITS-1:0] CODE_MAX = SUM_BITS'((1 << (CODE_BITS - 1)) - 1);
    localparam logic signed [SUM_BITS-1:0] CODE_MIN = -SUM_BITS'(1 << (CODE_BITS - 1));

    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] base;
    logic signed [SUM_BITS-1:0] total;
    logic signed [CODE_BITS-1:0] clipped;

    assign base  = take_first ? '0 : sum;
    assign total = base + SUM_BITS'(delta);

    // saturation
    assign clipped = total > CODE_MAX ? CODE_MAX[CODE_BITS-1:0]
                   : total < CODE_MIN ? CODE_MIN[CODE_BITS-1:0]
                   : total[CODE_BITS-1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum   <= '0;
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (take) begin
                sum <= total;
                if (take_last) begin
                    code  <= clipped;
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
