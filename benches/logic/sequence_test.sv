`timescale 1ns / 1ps

module sequence_test;

    localparam real PERIOD = 40.0;
    localparam real FULL_SCALE = 1.0;
    localparam real TEST_CHARGE = 60e-15;
    localparam int TIMEOUT_EDGES = 200;

    logic clk = 1'b0;
    logic enable = 1'b0;
    logic range = 1'b0;
    logic power_good = 1'bx;
    logic reset;
    logic bypass;
    logic ready;
    logic range_applied;
    real charge = 0.0;
    real outp;
    real outn;

    int checks = 0;
    int failures = 0;

    wake_sequencer sequencer (.*);

    front_end_model channel (
        .enable(enable),
        .reset(reset),
        .bypass(bypass),
        .range(range_applied),
        .charge(charge),
        .outp(outp),
        .outn(outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real differential();
        return outp - outn;
    endfunction

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns", name, $time);
        end
    endtask

    function automatic logic line_level(input int line);
        case (line)
            0: return reset;
            1: return bypass;
            default: return ready;
        endcase
    endfunction

    // clock edges until a line takes a level, or the time-out
    task automatic edges_until(input int line, input logic level, output int count);
        count = 0;
        while (count < TIMEOUT_EDGES && line_level(line) !== level) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    // The model takes the charge of each 1 ns step on the whole nanosecond, so the
    // charge is set half a step before one of them and cleared half a step after.
    task automatic inject(input real amount);
        #0.5 charge = amount;
        #1 charge = 0.0;
        #0.5;
    endtask

    // differential peak above the level just before the charge
    task automatic pulse_amplitude(output real amplitude);
        real base;
        real peak;
        base = differential();
        peak = base;
        inject(TEST_CHARGE);
        repeat (1000) begin
            #1;
            if (differential() > peak) peak = differential();
        end
        amplitude = peak - base;
    endtask

    real settled_baseline[2];
    real settled_amplitude[2];

    // Called at the negative clock edge of the event that starts a hold. The
    // output checks need the settled levels of the range, taken earlier in the run.
    task automatic wake_and_check(input string label, input int expected_hold, input bit outputs);
        int edges;
        int lag;
        int ready_edges;
        int index;
        real amplitude;
        edges_until(0, 1'b0, edges);
        check({label, ": reset released after the hold"}, edges == expected_hold);
        check({label, ": bypass closed at the release"}, bypass === 1'b1 && ready === 1'b0);
        edges_until(1, 1'b0, lag);
        check({label, ": bypass opens BYPASS_LAG cycles after the release"}, lag == sequencer.BYPASS_LAG);
        edges_until(2, 1'b1, ready_edges);
        check({label, ": ready READY cycles after the release"}, lag + ready_edges == sequencer.READY);
        if (outputs) begin
            index = range_applied;
            check({label, ": baseline within 1 percent of full scale when ready rises"},
                  $abs(differential() - settled_baseline[index]) <= 0.01 * FULL_SCALE);
            pulse_amplitude(amplitude);
            check({label, ": 60 fC pulse within 2 percent when ready rises"},
                  $abs(amplitude / settled_amplitude[index] - 1.0) <= 0.02);
        end
    endtask

    // levels of a channel long awake in the present range
    task automatic settle_reference();
        int index;
        real amplitude;
        index = range_applied;
        #20000;
        settled_baseline[index] = differential();
        pulse_amplitude(amplitude);
        settled_amplitude[index] = amplitude;
        #5000;
    endtask

    task automatic change_range(input string label, input logic level);
        @(negedge clk) range = level;
        repeat (3) @(posedge clk);
        #1 check({label, ": ready falls and reset rises after the synchroniser"}, ready === 1'b0 && reset === 1'b1);
        check({label, ": the new range applied"}, range_applied === level);
    endtask

    int phase;
    int last_phase;

    initial begin
        // power-up with enable high: the power-on reset is unknown until its output settles low
        enable = 1'b1;
        #1 power_good = 1'b0;
        #4;
        check("outputs known under the power-on reset", (^{reset, bypass, ready, range_applied}) !== 1'bx);
        check("reset high and ready low under the power-on reset", reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
        repeat (10) @(posedge clk);
        #1 check("sequence held while the power-on reset is low", reset === 1'b1 && ready === 1'b0);
        @(negedge clk) power_good = 1'b1;
        wake_and_check("power-up with enable high", sequencer.HOLD + 2, 1'b0);
        settle_reference();

        // range changes while awake, both directions
        change_range("to 1 pC", 1'b1);
        wake_and_check("to 1 pC", sequencer.HOLD, 1'b0);
        settle_reference();
        change_range("back to 120 fC", 1'b0);
        wake_and_check("back to 120 fC", sequencer.HOLD, 1'b1);
        change_range("to 1 pC again", 1'b1);
        wake_and_check("to 1 pC again", sequencer.HOLD, 1'b1);
        change_range("to 120 fC again", 1'b0);
        wake_and_check("to 120 fC again", sequencer.HOLD, 1'b1);

        // sleep acts at once, with no clock edge
        #7 enable = 1'b0;
        #1 check("enable low sets reset and bypass and clears ready at once", reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
        #20000 check("asleep", reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
        @(negedge clk) enable = 1'b1;
        wake_and_check("wake from sleep", sequencer.HOLD + 2, 1'b1);

        // enable falling at every phase of the sequence
        last_phase = 2 + sequencer.HOLD + sequencer.READY + 2;
        for (phase = 0; phase <= last_phase; phase++) begin
            @(negedge clk) enable = 1'b0;
            #2000;
            @(negedge clk) enable = 1'b1;
            repeat (phase) @(posedge clk);
            #7 enable = 1'b0;
            #1 check($sformatf("enable low %0d edges into the sequence acts at once", phase),
                     reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
            repeat (3) @(posedge clk);
            #1 check($sformatf("enable low %0d edges into the sequence stays asleep", phase),
                     reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
        end
        #20000;
        @(negedge clk) enable = 1'b1;
        wake_and_check("wake after the phase sweep", sequencer.HOLD + 2, 1'b1);

        // a power-on reset while awake runs the whole hold again
        #7 power_good = 1'b0;
        #1 check("power-on reset clears the sequence at once", reset === 1'b1 && bypass === 1'b1 && ready === 1'b0);
        @(negedge clk) power_good = 1'b1;
        wake_and_check("power-on reset while awake", sequencer.HOLD + 2, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
