module biltick_cosim (
    input  wire [25:0] pins_in,
    output wire [15:0] pins_out
);

    wire [10:0] taps_a;
    wire [10:0] taps_b;
    wire [9:0]  code;
    wire        valid, ready, accepted, bias_en, bias_fast, ring_run;

    // d_cosim numbers the bits of a vector from its msb, so bit 25 is input 0
    // (clk) and bit 15 is output 0 (code[0]) in the instance's port lists.
    genvar i;
    generate
        for (i = 0; i < 11; i = i + 1) begin : tap
            assign taps_a[i] = pins_in[21 - i];
            assign taps_b[i] = pins_in[10 - i];
        end
        for (i = 0; i < 10; i = i + 1) begin : bit_out
            assign pins_out[15 - i] = code[i];
        end
    endgenerate

    assign pins_out[5:0] = {valid, ready, accepted, bias_en, bias_fast, ring_run};

    biltick_ctrl ctrl (
        .clk       (pins_in[25]),
        .rst_n     (pins_in[24]),
        .sleep     (pins_in[23]),
        .start     (pins_in[22]),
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

endmodule
