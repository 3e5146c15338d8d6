module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en
    always_ff @(posedge clk
endmodule
