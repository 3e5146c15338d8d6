module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic int_reset,
    output logic loop_en,
    output logic clk_q,
    output logic ready
);

    logic clock;
    logic loop_clock;
    logic [1:0] sync;
    logic [2:0] settle;
    logic settled;

    // This gate is the only cell on the clk pin, so in power-down the clock
    // goes no further than its latch.
    sg13g2_lgcp_1 clock_gate (.GCLK(clock), .CLK(clk), .GATE(~pd));

    // release synchroniser
    always_ff @(posedge clock or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    always_ff @(posedge clock or posedge pd)
        if (pd) bias_en <= 1'b0;
        else    bias_en <= sync[1];

    // bias settling, integrators held in reset
    assign settled = bias_en && settle == 3'd7;

    always_ff @(posedge clock or posedge pd)
        if (pd)                       settle <= 3'd0;
        else if (bias_en && !loop_en) settle <= settle + 3'd1;

    always_ff @(posedge clock or posedge pd)
        if (pd)           loop_en <= 1'b0;
        else if (settled) loop_en <= 1'b1;

    always_ff @(posedge clock or posedge pd)
        if (pd)           int_reset <= 1'b1;
        else if (settled) int_reset <= 1'b0;

    always_ff @(posedge clock or posedge pd)
        if (pd)           ready <= 1'b0;
        else if (settled) ready <= 1'b1;

    // quantizer clock
    sg13g2_lgcp_1 loop_gate (.GCLK(loop_clock), .CLK(clock), .GATE(loop_en));

    // The gate alone would hold clk_q high until clk falls when pd rises with
    // clk high, so pd also forces clk_q low.
    assign clk_q = loop_clock & ~pd;

endmodule
