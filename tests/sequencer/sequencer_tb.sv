`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 31.25;
    localparam int LONG_RUN = 5000;

    logic clk = 1'b0;
    logic pd;
    wire  bias_en, int_reset, loop_en, clk_q, ready;

    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;
    int clock_rises_then;
    int clk_q_rises = 0;
    int clock_rises = 0;
    logic [4:0] outputs;
    logic [2:0] settle_then;
    realtime raised;
    int clk_rises_then;
    int clk_q_rises_then;
    int enable_changes;
    logic watching = 1'b0;

    sequencer dut (
        .clk(clk), .pd(pd), .bias_en(bias_en), .int_reset(int_reset),
        .loop_en(loop_en), .clk_q(clk_q), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edges++;
    always @(posedge clk_q) clk_q_rises++;
    always @(posedge dut.clock) clock_rises++;
    always @(bias_en or int_reset or loop_en or ready)
        if (watching) enable_changes++;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %t: %s (bias_en %b int_reset %b loop_en %b clk_q %b ready %b)",
                     $realtime, what, bias_en, int_reset, loop_en, clk_q, ready);
        end
    endtask

    // Every sample counts its unknown outputs, the reset test's figure.
    task automatic count_unknown();
        outputs = {bias_en, int_reset, loop_en, clk_q, ready};
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) unknown_outputs++;
    endtask

    task automatic expect_down(input string where);
        count_unknown();
        check({bias_en, int_reset, loop_en, clk_q, ready} === 5'b01000, {"held down ", where});
    endtask

    // Release pd now, then follow every clk rise.
    task automatic release_now();
        int start;
        int rises;
        rises = clk_q_rises;
        pd = 1'b0;
        start = edges;
        for (int n = 1; n <= 14; n++) begin
            @(posedge clk);
            #1;
            count_unknown();
            check(edges - start == n, "edge count");
            check(bias_en === (n >= 3), $sformatf("bias_en after edge %0d", n));
            check(int_reset === (n < 11), $sformatf("int_reset after edge %0d", n));
            check(loop_en === (n >= 11), $sformatf("loop_en after edge %0d", n));
            check(ready === (n >= 11), $sformatf("ready after edge %0d", n));
            check(clk_q === (n >= 12), $sformatf("clk_q after edge %0d", n));
            check(clk_q_rises - rises == (n >= 12 ? n - 11 : 0), $sformatf("clk_q rises by edge %0d", n));
        end
        // the settling count has stopped
        settle_then = dut.settle;
        repeat (2) @(posedge clk);
        #1;
        check(dut.settle === settle_then, "settling count stopped");
    endtask

    task automatic wake(input real delay);
        @(posedge clk);
        #(delay);
        release_now();
    endtask

    task automatic power_down(input string where);
        pd = 1'b1;
        #0.01;
        expect_down(where);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 10);

        // reset test
        pd = 1'b1;
        #0.01;
        expect_down("at time zero");
        repeat (6) @(posedge clk);
        #1;
        expect_down("with the clock running");

        // the sequencer's own clock stays stopped
        clock_rises_then = clock_rises;
        repeat (4) @(posedge clk);
        check(clock_rises == clock_rises_then, "sequencer clock stopped in power-down");

        // release at several phases of clk
        for (int i = 0; i < 6; i++) begin
            case (i)
                0: wake(1.0);
                1: wake(7.5);
                2: wake(15.0);
                3: wake(16.0);
                4: wake(24.0);
                default: wake(30.5);
            endcase
            @(negedge clk);
            #3;
            power_down("after a wake, clk low");
        end

        // entry while clk is high stops clk_q at once
        wake(5.0);
        @(posedge clk);
        #3;
        check(clk_q === 1'b1, "clk_q high before entry");
        power_down("after a wake, clk high");
        repeat (3) @(posedge clk);
        #1;
        expect_down("three clocks after entry");

        // pd pulse in the middle of the settling count
        @(posedge clk);
        #4;
        pd = 1'b0;
        repeat (6) @(posedge clk);
        #2;
        check(bias_en === 1'b1 && int_reset === 1'b1, "settling before the pulse");
        power_down("during settling");
        #7;
        wake(9.0);

        // pd raised after each step of the wake-up, held for exactly three clocks and released
        for (int steps = 1; steps <= 12; steps++) begin
            @(negedge clk);
            #3;
            power_down($sformatf("before %0d clocks of wake-up", steps));
            @(posedge clk);
            #6;
            pd = 1'b0;
            repeat (steps) @(posedge clk);
            #2;
            raised = $realtime;
            power_down($sformatf("after %0d clocks of wake-up", steps));
            repeat (3) @(posedge clk);
            #1;
            expect_down($sformatf("three clocks after %0d clocks of wake-up", steps));
            #1;
            check($realtime - raised == 3 * PERIOD, "pd held for three clocks");
            release_now();
        end

        // long run: clk_q follows clk and nothing else moves
        clk_rises_then = edges;
        clk_q_rises_then = clk_q_rises;
        enable_changes = 0;
        watching = 1'b1;
        for (int n = 0; n < LONG_RUN; n++) begin
            @(posedge clk);
            #1;
            check(clk_q === 1'b1, "clk_q high in the long run");
            @(negedge clk);
            #1;
            check(clk_q === 1'b0, "clk_q low in the long run");
        end
        watching = 1'b0;
        check(edges - clk_rises_then == LONG_RUN, "clk rises in the long run");
        check(clk_q_rises - clk_q_rises_then == LONG_RUN, "clk_q rises in the long run");
        check(enable_changes == 0, "bias_en, int_reset, loop_en and ready steady in the long run");
        check({bias_en, int_reset, loop_en, ready} === 4'b1011, "awake after the long run");
        count_unknown();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
