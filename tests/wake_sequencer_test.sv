`timescale 1ns / 1ps

module wake_sequencer_test;

    localparam int HOLD = 32;
    localparam int READY = 28;
    localparam int BYPASS_LAG = 8;
    localparam real PERIOD = 40.0;

    logic clk = 1'b0;
    logic enable = 1'bx;
    logic range = 1'b0;
    logic power_good = 1'bx;
    logic reset;
    logic bypass;
    logic ready;
    logic range_applied;

    int failures = 0;

    wake_sequencer #(.HOLD(HOLD), .READY(READY), .BYPASS_LAG(BYPASS_LAG)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string name, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0t ns", name, $time);
        end else begin
            $display("PASS %s", name);
        end
    endtask

    // clock edges until reset or bypass falls
    task automatic edges_until_release(input bit watch_bypass, output int count);
        count = 0;
        while ((watch_bypass ? bypass : reset) !== 1'b0 && count < 200) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    int edges;
    int bypass_edges;
    int ready_edges;

    initial begin
        // power-up: the power-on reset is unknown until its output settles low
        #1 power_good = 1'b0;
        enable = 1'b0;
        #4;
        check("outputs known under power-on reset", (^{reset, bypass, ready, range_applied}) !== 1'bx);
        check("reset high under power-on reset", reset === 1'b1 && ready === 1'b0);
        #100 power_good = 1'b1;

        // wake-up
        @(negedge clk) enable = 1'b1;
        edges_until_release(0, edges);
        check("reset released after the synchroniser and HOLD cycles", edges == HOLD + 2);
        check("bypass still closed at release", bypass === 1'b1);
        edges_until_release(1, bypass_edges);
        check("bypass opens BYPASS_LAG cycles after release", bypass_edges == BYPASS_LAG);
        check("not ready before READY cycles", ready === 1'b0);
        repeat (READY - BYPASS_LAG - 1) @(posedge clk);
        #1 check("ready one cycle before READY is low", ready === 1'b0);
        @(posedge clk);
        #1 check("ready after READY cycles", ready === 1'b1);

        // range change restarts the sequence
        repeat (5) @(posedge clk);
        @(negedge clk) range = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("range change sets reset and clears ready", reset === 1'b1 && ready === 1'b0);
        check("range applied after the synchroniser", range_applied === 1'b1);
        edges_until_release(0, edges);
        check("hold after a range change", edges == HOLD);
        repeat (READY + 2) @(posedge clk);
        #1 check("ready again after a range change", ready === 1'b1);

        // enable low acts at once, with no clock edge
        #7 enable = 1'b0;
        #1 check("enable low sets reset and clears ready at once", reset === 1'b1 && ready === 1'b0 && bypass === 1'b1);

        // power-on reset while awake
        @(negedge clk) enable = 1'b1;
        repeat (HOLD + READY + 4) @(posedge clk);
        #1 check("awake again", ready === 1'b1);
        #3 power_good = 1'b0;
        #1 check("power-on reset clears the sequence at once", reset === 1'b1 && ready === 1'b0);
        @(negedge clk) power_good = 1'b1;
        edges_until_release(0, edges);
        // range is still 1, so the first gated edge applies it and the count starts one edge later
        check("full hold after a power-on reset", edges == HOLD + 3);

        $display("sequencer failures = %0d", failures);
        $finish;
    end

endmodule
