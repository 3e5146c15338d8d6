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

    // This gate is the only cell on the clk pin, so in power-down the clock
    // goes no further than its latch.
    sg13g2_lgcp_1 clock_gate (.GCLK(clock), .CLK(clk), .GATE(~pd));

    // release synchroniser
    // The first stage samples ~pd, which is high whenever it is out of reset,
    // so it shares the reset net instead of needing a tie cell.
    always_ff @(posedge clock or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], ~pd};

    always_ff @(posedge clock or posedge pd)
        if (pd) bias_en <= 1'b0;
        else    bias_en <= sync[1];

    // bias settling, integrators held in reset
    // The count is a shift register with maximal-length feedback and the
    // all-zero state spliced in, which steps through all eight states from 000
    // to 100 on about half the logic of a binary counter. Once loop_en is set
    // it shifts in zeros and stops.
    always_ff @(posedge clock or posedge pd)
        if (pd) settle <= 3'd0;
        else    settle <= {settle[1:0],
                           bias_en && !loop_en && (settle[2] ^ settle[1] || settle == 3'd0)};

    always_ff @(posedge clock or posedge pd)
        if (pd)                    loop_en <= 1'b0;
        else if (settle == 3'b100) loop_en <= 1'b1;

    assign int_reset = ~loop_en;

    // An inverter on int_reset drives ready, two transistors fewer than the
    // buffer that synthesis puts between two ports on one net.
    sg13g2_inv_1 ready_driver (.Y(ready), .A(int_reset));

    // quantizer clock
    sg13g2_lgcp_1 loop_gate (.GCLK(loop_clock), .CLK(clock), .GATE(loop_en));

    // The gate alone would hold clk_q high until clk falls when pd rises with
    // clk high, so pd also forces clk_q low.
    assign clk_q = loop_clock & ~pd;

endmodule
