`timescale 1ns / 1ps

// Records of the channel model for the sweeps, each a top module of its own.
// Inputs change half a step away from the model's own steps, as in the model
// bench, and every record is a table of time and differential output, or of
// named figures, for the sweep script to judge.

// one isolated pulse a charge, 100 charges in each range
module sweep_linearity;

    localparam int count = 100;
    localparam int spacing_ns = 10000;
    localparam int inject_ns = 1000;
    localparam int edge_ns = 5;

    logic enable = 1'b1;
    logic reset = 1'b0;
    logic bypass = 1'b0;
    logic range = 1'b0;
    real charge = 0.0;
    real outp, outn;
    real full_scale_c, pulse_c, base_v, peak_v;

    front_end_model #(.NOISE(1'b0)) channel (
        .enable(enable), .reset(reset), .bypass(bypass), .range(range),
        .charge(charge), .outp(outp), .outn(outn)
    );

    initial begin
        #(5000.5);
        for (int selected = 0; selected < 2; selected++) begin
            range = selected[0];
            full_scale_c = range ? 1e-12 : 120e-15;
            #(spacing_ns);
            for (int point = 1; point <= count; point++) begin
                pulse_c = full_scale_c * point / count;
                base_v = outp - outn;
                peak_v = base_v;
                for (int t = 0; t < spacing_ns; t++) begin
                    charge = (t >= inject_ns && t < inject_ns + edge_ns) ? pulse_c / edge_ns : 0.0;
                    if (outp - outn > peak_v) peak_v = outp - outn;
                    #1;
                end
                $display("linearity %0d %.6e %.9e", range, pulse_c, peak_v - base_v);
            end
        end
        $finish;
    end

endmodule

// output noise with 0 to 30 pF of detector, and the gain of a 60 fC pulse
module sweep_noise;

    localparam int record_ns = 200000;
    localparam int settle_ns = 5000;
    localparam int capacitances = 7;

    logic enable = 1'b1;
    logic reset = 1'b0;
    logic bypass = 1'b0;
    logic range = 1'b0;
    real quiet = 0.0;
    real charge = 0.0;
    real outp, outn, base_v, peak_v;
    real noisy_p [capacitances];
    real noisy_n [capacitances];
    real sum_v [capacitances];
    real sum_v2 [capacitances];

    front_end_model #(.NOISE(1'b0)) channel (
        .enable(enable), .reset(reset), .bypass(bypass), .range(range),
        .charge(charge), .outp(outp), .outn(outn)
    );

    for (genvar k = 0; k < capacitances; k++) begin : detector
        front_end_model #(.NOISE(1'b1), .SEED(k + 1), .DETECTOR_CAPACITANCE_F(5e-12 * k)) noisy (
            .enable(enable), .reset(reset), .bypass(bypass), .range(range),
            .charge(quiet), .outp(noisy_p[k]), .outn(noisy_n[k])
        );
    end

    initial begin
        for (int k = 0; k < capacitances; k++) begin
            sum_v[k] = 0.0;
            sum_v2[k] = 0.0;
        end
        #(settle_ns + 0.5);
        base_v = outp - outn;
        peak_v = base_v;
        for (int t = 0; t < record_ns; t++) begin
            charge = (t >= 1000 && t < 1005) ? 12e-15 : 0.0;
            if (outp - outn > peak_v) peak_v = outp - outn;
            for (int k = 0; k < capacitances; k++) begin
                sum_v[k] += noisy_p[k] - noisy_n[k];
                sum_v2[k] += (noisy_p[k] - noisy_n[k]) ** 2;
            end
            #1;
        end
        $display("gain %.9e", (peak_v - base_v) / 60e-15);
        for (int k = 0; k < capacitances; k++) begin
            $display("noise %.3e %.6e", 5e-12 * k,
                $sqrt(sum_v2[k] / record_ns - (sum_v[k] / record_ns) ** 2));
        end
        $finish;
    end

endmodule

// Duty-cycled spills through the sequencer: asleep, enable, seeded random
// pulses from ready on, asleep again. The injections go to a list and the
// differential output to a table, both judged by the sweep script.
module sweep_spill;

    localparam int cycles = 4;
    localparam int sleep_ns = 20000;
    localparam int spill_ns = 100000;
    localparam real mean_spacing_ns = 4000.0;
    localparam int edge_ns = 5;

    logic clk = 1'b0;
    logic enable = 1'b0;
    logic range = 1'b0;
    logic ready;
    real charge = 0.0;
    real outp, outn;
    int unsigned state = 7;
    int events, record;
    real next_ns, pulse_c;
    string path;

    cowrie_pulse_model #(.NOISE(1'b1)) chip (
        .clk(clk), .enable(enable), .range(range), .charge(charge),
        .outp(outp), .outn(outn), .ready(ready)
    );

    always #20 clk = ~clk;

    function automatic real uniform();
        state = state * 32'd1664525 + 32'd1013904223;
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    initial begin
        if (!$value$plusargs("record=%s", path)) begin
            $display("sweep_spill: no +record=FILE");
            $fatal(1);
        end
        record = $fopen(path, "w");
        events = $fopen({path, ".events"}, "w");
        $fdisplay(record, "time vdiff");
        $fdisplay(events, "time charge ready");
        #0.5;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            enable = 1'b0;
            repeat (sleep_ns) begin
                $fdisplay(record, "%.4e %.9e", 1e-9 * $realtime, outp - outn);
                #1;
            end
            enable = 1'b1;
            next_ns = 3000.0 + mean_spacing_ns * -$ln(uniform());
            for (int t = 0; t < spill_ns; t++) begin
                if (t >= int'(next_ns) && t < int'(next_ns) + edge_ns) begin
                    if (t == int'(next_ns)) begin
                        pulse_c = 10e-15 + 100e-15 * uniform();
                        $fdisplay(events, "%.4e %.6e %0d", 1e-9 * $realtime, pulse_c, ready);
                    end
                    charge = pulse_c / edge_ns;
                end else begin
                    charge = 0.0;
                    if (t == int'(next_ns) + edge_ns) next_ns = next_ns + mean_spacing_ns * -$ln(uniform());
                end
                $fdisplay(record, "%.4e %.9e", 1e-9 * $realtime, outp - outn);
                #1;
            end
        end
        $fclose(record);
        $fclose(events);
        $finish;
    end

endmodule
