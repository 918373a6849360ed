`timescale 1ns / 1ps

// Both channels are awake from the start and settle for 5 us before the
// records begin. The test charge arrives as benches/channel.sp injects it: a constant current
// over the 5 ns edge of the test step, from 0.5 us. Inputs change and outputs
// are sampled half a step away from the model's own steps, so that neither
// simulator meets a race.
module model_bench;

    localparam real charge_c = 60e-15;
    localparam int inject_ns = 500;
    localparam int edge_ns = 5;
    localparam int pulse_ns = 2500;
    localparam int settle_ns = 5000;
    localparam int noise_ns = 200000;

    logic enable = 1'b1;
    logic reset = 1'b0;
    logic bypass = 1'b0;
    logic range = 1'b0;
    real charge = 0.0;
    real quiet = 0.0;
    real outp, outn, noisy_p, noisy_n;

    front_end_model #(.NOISE(1'b0)) channel (
        .enable(enable), .reset(reset), .bypass(bypass), .range(range),
        .charge(charge), .outp(outp), .outn(outn)
    );

    front_end_model #(.NOISE(1'b1), .SEED(1)) noisy (
        .enable(enable), .reset(reset), .bypass(bypass), .range(range),
        .charge(quiet), .outp(noisy_p), .outn(noisy_n)
    );

    string path;
    int handle;
    real sum_v, sum_v2, count, mean_v;

    initial begin
        if (!$value$plusargs("pulse=%s", path)) begin
            $display("model_bench: no +pulse=FILE");
            $fatal(1);
        end
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $display("model_bench: cannot open %s", path);
            $fatal(1);
        end
        $fdisplay(handle, "time vdiff");

        // 60 fC pulse in the 120 fC range
        #(settle_ns + 0.5);
        for (int t = 0; t < pulse_ns; t++) begin
            charge = (t >= inject_ns && t < inject_ns + edge_ns) ? charge_c / edge_ns : 0.0;
            $fdisplay(handle, "%.4e %.9e", 1e-9 * t, outp - outn);
            #1;
        end
        $fclose(handle);
        $display("model_inject_time = %.4e", 1e-9 * inject_ns);
        $display("model_charge_fc = %.6f", 1e15 * charge_c);

        // noise record of the second channel
        sum_v = 0.0;
        sum_v2 = 0.0;
        count = 0.0;
        for (int t = 0; t < noise_ns; t++) begin
            sum_v += noisy_p - noisy_n;
            sum_v2 += (noisy_p - noisy_n) ** 2;
            count += 1.0;
            #1;
        end
        mean_v = sum_v / count;
        $display("model_noise_rms_v = %.6e", $sqrt(sum_v2 / count - mean_v * mean_v));
        $finish;
    end

endmodule
