module biltick_sequencer #(
    parameter int WINDOW = 80,
    parameter int N_REST = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic ready,
    output logic ring_run,
    output logic accepted,
    output logic take,
    output logic take_first,
    output logic take_last
);

    localparam int COUNT_BITS = $clog2(WINDOW);
    localparam int REST_BITS  = $clog2(N_REST + 1);

    logic [COUNT_BITS-1:0] cycle;
    logic [REST_BITS-1:0]  rest;
    logic                  start_seen;
    logic                  pending;

    logic request;
    logic window_end;
    logic open;
    logic carry_on;

    // A request is a high sample of start after a low one, or the first high
    // sample after waking. One request is kept until a single window may
    // open, which needs ready and N_REST cycles of held rings, and accepted
    // pulses on the edge that opens it. start still high on the last edge of
    // a window opens the next one at once, with the rings left running.
    assign request    = start && !start_seen;
    assign window_end = ring_run && cycle == COUNT_BITS'(WINDOW - 1);
    assign open       = ready && !ring_run && rest == REST_BITS'(N_REST) && (request || pending);
    assign carry_on   = window_end && start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ring_run   <= 1'b0;
            accepted   <= 1'b0;
            take       <= 1'b0;
            take_first <= 1'b0;
            take_last  <= 1'b0;
            cycle      <= '0;
            rest       <= REST_BITS'(N_REST);
            start_seen <= 1'b0;
            pending    <= 1'b0;
        end else begin
            start_seen <= start;
            accepted   <= open || carry_on;

            // the sample taken on this edge closes a difference
            take       <= ring_run;
            take_first <= ring_run && cycle == '0;
            take_last  <= window_end;

            if (open || carry_on)
                pending <= 1'b0;
            else if (request)
                pending <= 1'b1;

            if (open) begin
                ring_run <= 1'b1;
                cycle    <= '0;
            end else if (window_end) begin
                ring_run <= carry_on;
                cycle    <= '0;
            end else if (ring_run) begin
                cycle <= cycle + COUNT_BITS'(1);
            end

            if (window_end && !carry_on)
                rest <= REST_BITS'(1);
            else if (!ring_run && rest != REST_BITS'(N_REST))
                rest <= rest + REST_BITS'(1);
        end
    end

endmodule
