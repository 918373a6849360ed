`timescale 1ns / 1ps

// Every pole is discretised exactly for an input held over the step (zero-order
// hold), so the response does not depend on the step as forward Euler would.
module front_end_model #(
    parameter bit NOISE = 1'b1,
    parameter int unsigned SEED = 1,
    parameter real DETECTOR_CAPACITANCE_F = 10e-12
) (
    input  logic enable,   // 1 awake
    input  logic reset,    // 1 holds the CSA in reset (from the sequencer)
    // The wake-up time constant is fitted with the bypass driven as the sequencer
    // drives it, so the model reads no bypass of its own.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic bypass,   // 1 while the bias filters are bypassed (from the sequencer)
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic range,    // range_applied: 0 is 120 fC, 1 is 1 pC
    input  real  charge,   // charge into the input during the present step, in coulombs, signed as the test charge of benches/channel.sp
    output real  outp,     // volts
    output real  outn      // volts
);

`include "parameters.svh"

    localparam real step_s = 1e-9;
    localparam real pi = 3.14159265358979;
    localparam int flicker_poles = 6;

    // The decay of a first-order section over one step, and the transition matrix
    // of 1 + a1 s + a2 s^2 over one step, which acts on the deviation from the
    // held input and on its rate of change. The pair may be real or complex.
    function automatic real decay(input real time_constant_s);
        return $exp(-step_s / time_constant_s);
    endfunction

    function automatic real transition(input real a1_s, input real a2_s2, input bit row, input bit column);
        real sigma, omega2, root, c, s, scale;
        sigma = a1_s / (2.0 * a2_s2);
        omega2 = 1.0 / a2_s2;
        scale = $exp(-sigma * step_s);
        if (sigma * sigma < omega2) begin
            root = $sqrt(omega2 - sigma * sigma);
            c = $cos(root * step_s);
            s = $sin(root * step_s) / root;
        end else begin
            root = $sqrt(sigma * sigma - omega2);
            c = 0.5 * ($exp(root * step_s) + $exp(-root * step_s));
            s = root > 0.0 ? 0.5 * ($exp(root * step_s) - $exp(-root * step_s)) / root : step_s;
        end
        case ({row, column})
            2'b00:   return scale * (c + sigma * s);
            2'b01:   return scale * s;
            2'b10:   return -scale * omega2 * s;
            default: return scale * (c - sigma * s);
        endcase
    endfunction

    // seeded normal numbers, the same in every simulator: a 32-bit LCG and Box-Muller
    int unsigned lcg_state = SEED;

    function automatic real uniform();
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return (real'(lcg_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * pi * uniform());
    endfunction

    // coefficients of each range
    real cf_f [2];
    real mf_decay [2];
    real csa_zero_s [2];
    real csa_phi [2][4];
    real pz_gain [2];
    real pz_zero_s [2];
    real pz_decay [2];
    real pz_phi [2][4];
    real pz_compression [2];
    real pz_compression_swing_v [2];
    real shaper_phi [4];
    real buffer_phi [4];
    real wake_decay;

    // noise: white charge and voltage densities become a variance per step, and
    // each flicker density is a sum of first-order processes one decade apart
    real parallel_charge_c;
    real series_charge_c;
    real series_scale;
    real flicker_decay [flicker_poles];
    real flicker_drive [flicker_poles];
    real series_flicker [flicker_poles];
    real shaper_input_flicker [flicker_poles];
    real buffer_flicker [flicker_poles];
    real shaper_input_white_v, buffer_input_white_v;

    initial begin
        cf_f[0] = csa_feedback_capacitance_120f_f;
        cf_f[1] = csa_feedback_capacitance_1p_f;
        mf_decay[0] = decay(csa_feedback_time_constant_120f_s);
        mf_decay[1] = decay(csa_feedback_time_constant_1p_s);
        csa_zero_s[0] = csa_zero_time_constant_120f_s;
        csa_zero_s[1] = csa_zero_time_constant_1p_s;
        pz_gain[0] = pz_low_frequency_gain_120f;
        pz_gain[1] = pz_low_frequency_gain_1p;
        pz_zero_s[0] = pz_zero_time_constant_120f_s;
        pz_zero_s[1] = pz_zero_time_constant_1p_s;
        pz_decay[0] = decay(pz_pole_time_constant_120f_s);
        pz_decay[1] = decay(pz_pole_time_constant_1p_s);
        pz_compression[0] = pz_compression_120f;
        pz_compression_swing_v[0] = pz_compression_swing_120f_v;
        // the large-signal runs are made in the 120 fC range only
        pz_compression[1] = 0.0;
        pz_compression_swing_v[1] = 1.0;
        for (int k = 0; k < 4; k++) begin
            csa_phi[0][k] = transition(csa_a1_120f_s, csa_a2_120f_s2, 1'(k / 2), 1'(k % 2));
            csa_phi[1][k] = transition(csa_a1_1p_s, csa_a2_1p_s2, 1'(k / 2), 1'(k % 2));
            pz_phi[0][k] = transition(pz_a1_120f_s, pz_a2_120f_s2, 1'(k / 2), 1'(k % 2));
            pz_phi[1][k] = transition(pz_a1_1p_s, pz_a2_1p_s2, 1'(k / 2), 1'(k % 2));
            buffer_phi[k] = transition(buffer_a1_s, buffer_a2_s2, 1'(k / 2), 1'(k % 2));
            shaper_phi[k] = transition(1.0 / (2.0 * pi * shaper_f0_hz * shaper_q), 1.0 / (2.0 * pi * shaper_f0_hz) ** 2, 1'(k / 2), 1'(k % 2));
        end
        wake_decay = decay(wake_time_constant_s);

        parallel_charge_c = $sqrt(input_parallel_noise_a2_per_hz * step_s / 2.0);
        // series noise charge in proportion to the capacitance on the input
        series_scale = (DETECTOR_CAPACITANCE_F + csa_input_capacitance_f)
            / (noise_detector_capacitance_f + csa_input_capacitance_f);
        series_charge_c = series_scale * $sqrt(input_series_noise_c2_per_hz / (2.0 * step_s));
        for (int k = 0; k < flicker_poles; k++) begin
            flicker_decay[k] = $exp(-2.0 * pi * 100.0 * 10.0 ** k * step_s);
            // a process of variance K ln(10) for each decade sums to K / f
            flicker_drive[k] = $sqrt((1.0 - flicker_decay[k] ** 2) * $ln(10.0));
            series_flicker[k] = 0.0;
            shaper_input_flicker[k] = 0.0;
            buffer_flicker[k] = 0.0;
        end
        shaper_input_white_v = $sqrt(shaper_input_noise_v2_per_hz / (2.0 * step_s));
        buffer_input_white_v = $sqrt(buffer_input_noise_v2_per_hz / (2.0 * step_s));
    end

    // state
    real csa_charge_v = 0.0;
    real csa_v = 0.0;
    real csa_rate_v_per_s = 0.0;
    real csa_out_v = 0.0;
    real pz_pole_v = 0.0;
    real pz_v = 0.0;
    real pz_rate_v_per_s = 0.0;
    real pz_linear_v = 0.0;
    real pz_out_v = 0.0;
    real shaper_v = 0.0;
    real shaper_rate_v_per_s = 0.0;
    real shaper_out_v = 0.0;
    real buffer_v = 0.0;
    real buffer_rate_v_per_s = 0.0;
    real buffer_out_v = 0.0;
    real wake = 0.0;
    real series_previous_c = 0.0;

    logic index;
    real input_c, series_c, flicker_c, shaper_noise_v, buffer_noise_v;
    real deviation_v, rate_v_per_s, difference_v;

    initial begin
        outp = outp_sleep_v;
        outn = outn_sleep_v;
        forever begin
            #1;
            // an unknown line, as under the power-on reset, selects the 120 fC range and holds the reset
            index = range === 1'b1;

            // noise sources
            input_c = charge;
            shaper_noise_v = 0.0;
            buffer_noise_v = 0.0;
            if (NOISE) begin
                series_c = series_charge_c * normal();
                flicker_c = 0.0;
                shaper_noise_v = shaper_input_white_v * normal();
                buffer_noise_v = buffer_input_white_v * normal();
                for (int k = 0; k < flicker_poles; k++) begin
                    series_flicker[k] = flicker_decay[k] * series_flicker[k] + flicker_drive[k] * normal();
                    shaper_input_flicker[k] = flicker_decay[k] * shaper_input_flicker[k] + flicker_drive[k] * normal();
                    buffer_flicker[k] = flicker_decay[k] * buffer_flicker[k] + flicker_drive[k] * normal();
                    flicker_c += series_scale * $sqrt(input_flicker_noise_c2) * series_flicker[k];
                    shaper_noise_v += $sqrt(shaper_input_flicker_noise_v2) * shaper_input_flicker[k];
                    buffer_noise_v += $sqrt(buffer_input_flicker_noise_v2) * buffer_flicker[k];
                end

                // series noise enters as the input capacitance charged by a voltage
                input_c += parallel_charge_c * normal() + (series_c + flicker_c) - series_previous_c;
                series_previous_c = series_c + flicker_c;
            end

            // wake-up settling after enable
            wake = enable ? 1.0 - wake_decay * (1.0 - wake) : 0.0;

            // charge onto Cf and the Mf discharge
            if (enable !== 1'b1 || reset !== 1'b0) begin
                csa_charge_v = 0.0;
            end else begin
                csa_charge_v = mf_decay[index] * csa_charge_v + input_c / cf_f[index];
            end

            // the CSA loop's rise, a pole pair and a zero
            deviation_v = csa_v - csa_charge_v;
            rate_v_per_s = csa_rate_v_per_s;
            csa_v = csa_charge_v + csa_phi[index][0] * deviation_v + csa_phi[index][1] * rate_v_per_s;
            csa_rate_v_per_s = csa_phi[index][2] * deviation_v + csa_phi[index][3] * rate_v_per_s;
            csa_out_v = csa_v + csa_zero_s[index] * csa_rate_v_per_s;

            // PZ stage: the zero on Mpz and Cpz cancels the Mf pole
            pz_pole_v = csa_out_v + pz_decay[index] * (pz_pole_v - csa_out_v);
            deviation_v = pz_v - pz_pole_v;
            rate_v_per_s = pz_rate_v_per_s;
            pz_v = pz_pole_v + pz_phi[index][0] * deviation_v + pz_phi[index][1] * rate_v_per_s;
            pz_rate_v_per_s = pz_phi[index][2] * deviation_v + pz_phi[index][3] * rate_v_per_s;
            pz_linear_v = pz_gain[index] * (pz_v + pz_zero_s[index] * pz_rate_v_per_s);

            // gain that falls with the PZ output swing, from the large-signal runs
            pz_out_v = pz_linear_v * (1.0 - pz_compression[index]
                * (1.0 - $exp(-(pz_linear_v < 0.0 ? -pz_linear_v : pz_linear_v) / pz_compression_swing_v[index])))
                + shaper_noise_v;

            // Sallen-Key pole pair
            deviation_v = shaper_v - pz_out_v;
            rate_v_per_s = shaper_rate_v_per_s;
            shaper_v = pz_out_v + shaper_phi[0] * deviation_v + shaper_phi[1] * rate_v_per_s;
            shaper_rate_v_per_s = shaper_phi[2] * deviation_v + shaper_phi[3] * rate_v_per_s;
            shaper_out_v = shaper_gain * shaper_v;

            // buffer, a pole pair and a zero
            difference_v = shaper_out_v + buffer_noise_v;
            deviation_v = buffer_v - difference_v;
            rate_v_per_s = buffer_rate_v_per_s;
            buffer_v = difference_v + buffer_phi[0] * deviation_v + buffer_phi[1] * rate_v_per_s;
            buffer_rate_v_per_s = buffer_phi[2] * deviation_v + buffer_phi[3] * rate_v_per_s;
            buffer_out_v = buffer_gain * (buffer_v + buffer_zero_time_constant_s * buffer_rate_v_per_s);

            // outputs about their common mode, outp below outn at idle
            if (!enable) begin
                csa_v = 0.0;
                csa_rate_v_per_s = 0.0;
                pz_pole_v = 0.0;
                pz_v = 0.0;
                pz_rate_v_per_s = 0.0;
                shaper_v = 0.0;
                shaper_rate_v_per_s = 0.0;
                buffer_v = 0.0;
                buffer_rate_v_per_s = 0.0;
                outp = outp_sleep_v;
                outn = outn_sleep_v;
            end else begin
                outp = outp_sleep_v + wake * (output_common_mode_v + 0.5 * output_baseline_v - outp_sleep_v)
                    + 0.5 * wake * buffer_out_v;
                outn = outn_sleep_v + wake * (output_common_mode_v - 0.5 * output_baseline_v - outn_sleep_v)
                    - 0.5 * wake * buffer_out_v;
            end
        end
    end

endmodule
