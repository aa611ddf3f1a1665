// JONRA model self-checking bench

`timescale 1ps / 1fs

// Gain, step, compression, noise and RANGE decode against the parameter file
module jonra_rnm_tb;
    localparam real VDD = 1.2;
    localparam real VDD_HIGH = 1.32;
    localparam real FREQUENCY = 4.0e9;
    localparam real R0 = 50.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real NOISE_BANDWIDTH = 20.0e9;
    localparam real PI = 3.14159265358979323846;
    localparam integer POINTS = 25;         // samples a period
    localparam integer SETTLE = 8;          // periods before a sum
    localparam integer PERIODS = 400;       // periods in a sum, noise off
    localparam integer NOISY_PERIODS = 1600;  // noise on: its share of the bin falls as 1 / sqrt(window)
    localparam integer NOISE_SAMPLES = 20000;
    localparam integer HOLDS = 1000;

    // checks' tolerances
    localparam real QUIET_DB = 0.01;
    localparam real NOISY_DB = 0.1;
    localparam real COMPRESSION_DB = 0.1;
    localparam real NOISE_RMS = 0.03;       // relative
    localparam real RELATIVE = 1.0e-3;

    string corner = `JONRA_CORNER;
    real s21_hg_db = `JONRA_S21_HG_DB;
    real s21_lg_db = `JONRA_S21_LG_DB;
    real nf_hg_db = `JONRA_NF_HG_DB;
    real nf_lg_db = `JONRA_NF_LG_DB;
    real ip1db_hg_dbm = `JONRA_IP1DB_HG_DBM;
    real ip1db_lg_dbm = `JONRA_IP1DB_LG_DBM;

    real rfin = 0.0;
    real range_v = VDD;
    real out_quiet, out_noisy, out_supply;

    // noise off, noise on, and the top of the supply range
    jonra_rnm #(.NOISE(0)) quiet (.rfin(rfin), .range_v(range_v), .rfout(out_quiet));
    jonra_rnm #(.NOISE_BANDWIDTH(NOISE_BANDWIDTH)) noisy (.rfin(rfin), .range_v(range_v), .rfout(out_noisy));
    jonra_rnm #(.VDD(VDD_HIGH), .NOISE(0)) supply (.rfin(rfin), .range_v(range_v), .rfout(out_supply));

    int checks = 0;
    int failed = 0;
    int unknown = 0;     // unknown samples where a known output was due

    // count and print one check
    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) failed++;
        $display("%s  %s: %s", pass ? "pass" : "FAIL", name, detail);
    endtask

    // compare, failing on a NaN
    function automatic bit near(input real value, input real expected, input real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real peak(input real dbm);
        return $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function automatic real sigma(input real nf_db);
        return $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * BOLTZMANN * T0 * NOISE_BANDWIDTH * R0);
    endfunction

    // pick a variant's output: 0 quiet, 1 noisy, 2 supply
    function automatic real output_of(input int variant);
        case (variant)
            0: return out_quiet;
            1: return out_noisy;
            default: return out_supply;
        endcase
    endfunction

    // drive a 4 GHz tone, return the fundamental's gain in dB
    task automatic tone_gain(input int variant, input real range_level, input real pin_dbm,
                             input int periods, output real gain_db);
        real amplitude, step, phase, cosine, sine, sample;
        amplitude = peak(pin_dbm);
        step = 1.0e12 / FREQUENCY / POINTS;
        cosine = 0.0;
        sine = 0.0;
        range_v = range_level;
        for (int k = 0; k < (SETTLE + periods) * POINTS; k++) begin
            phase = 2.0 * PI * (k % POINTS) / POINTS;
            rfin = amplitude * $sin(phase);
            #(step / 2.0);
            sample = output_of(variant);
            if (k >= SETTLE * POINTS) begin
                if (!finite(sample)) unknown++;
                cosine += sample * $cos(phase);
                sine += sample * $sin(phase);
            end
            #(step / 2.0);
        end
        rfin = 0.0;
        gain_db = 20.0 * $log10(2.0 / (periods * POINTS) * $sqrt(cosine ** 2 + sine ** 2) / amplitude);
    endtask

    // sample the noisy output once a hold, mid-hold, with no input
    task automatic noise_moments(input real range_level, input real hold, output real rms,
                                 output real mean);
        real sample, sum, square;
        rfin = 0.0;
        range_v = range_level;
        #(hold - ($realtime - hold * $floor($realtime / hold)) + hold / 2.0);
        sum = 0.0;
        square = 0.0;
        for (int k = 0; k < NOISE_SAMPLES; k++) begin
            sample = out_noisy;
            if (!finite(sample)) unknown++;
            sum += sample;
            square += sample ** 2;
            #(hold);
        end
        mean = sum / NOISE_SAMPLES;
        rms = $sqrt(square / NOISE_SAMPLES);
    endtask

    // count the noise's renewals, four samples a hold
    task automatic noise_renewals(input real hold, output int renewals);
        real previous, sample;
        rfin = 0.0;
        range_v = VDD;
        #(hold - ($realtime - hold * $floor($realtime / hold)) + hold / 8.0);
        previous = out_noisy;
        renewals = 0;
        for (int k = 1; k < 4 * HOLDS; k++) begin
            #(hold / 4.0);
            sample = out_noisy;
            if (!finite(sample)) unknown++;
            if (sample != previous) renewals++;
            previous = sample;
        end
    endtask

    // hold a DC input, return one variant's output
    task automatic dc_output(input int variant, input real range_level, input real input_v,
                             output real value);
        rfin = input_v;
        range_v = range_level;
        #10;
        value = output_of(variant);
        rfin = 0.0;
        #10;
    endtask

    // one RANGE level: 1 high gain, 0 low gain, -1 unknown
    task automatic range_case(input int variant, input real supply_v, input real level,
                              input int expected);
        real value, due;
        string name, detail;
        rfin = 1.0e-3;
        range_v = level;
        #10;
        value = output_of(variant);
        if (variant == 0) due = expected == 1 ? quiet.out_hg : quiet.out_lg;
        else due = expected == 1 ? supply.out_hg : supply.out_lg;
        rfin = 0.0;
        #10;
        $sformat(name, "range %g V at VDD %g V", level, supply_v);
        if (expected < 0) begin
            $sformat(detail, "output %g, NaN due", value);
            check(name, value != value, detail);
        end else begin
            if (!finite(value)) unknown++;
            if (expected == 1) $sformat(detail, "output %g, high gain's %g due", value, due);
            else $sformat(detail, "output %g, low gain's %g due", value, due);
            check(name, finite(value) && value == due, detail);
        end
    endtask

    real tanh_1db, fundamental, angle;
    real gain_db, gain_hg_db, gain_lg_db, level_dbm, rms, mean, sigma_due, hold;
    real saturation_due, positive, negative, nan_value;
    int renewals;
    string detail;

    initial begin
        nan_value = 0.0 / 0.0;

        // tanh's 1 dB constant, by a 4096-point Fourier sum
        tanh_1db = quiet.high.TANH_1DB;
        fundamental = 0.0;
        for (int k = 0; k < 4096; k++) begin
            angle = 2.0 * PI * (k + 0.5) / 4096;
            fundamental += $tanh(tanh_1db * $sin(angle)) * $sin(angle);
        end
        fundamental = 20.0 * $log10(2.0 * fundamental / 4096 / tanh_1db);
        $sformat(detail, "fundamental of tanh(%.10f sin) is %.6f dB of linear, -1 due", tanh_1db, fundamental);
        check("tanh 1 dB constant", near(fundamental, -1.0, 1.0e-4), detail);

        // small-signal gain, noise off, 40 dB under each 1 dB point
        tone_gain(0, VDD, ip1db_hg_dbm - 40.0, PERIODS, gain_db);
        $sformat(detail, "%.4f dB at %.1f dBm, %.4f dB due, noise off", gain_db, ip1db_hg_dbm - 40.0, s21_hg_db);
        check("gain high", near(gain_db, s21_hg_db, QUIET_DB), detail);
        tone_gain(0, 0.0, ip1db_lg_dbm - 40.0, PERIODS, gain_db);
        $sformat(detail, "%.4f dB at %.1f dBm, %.4f dB due, noise off", gain_db, ip1db_lg_dbm - 40.0, s21_lg_db);
        check("gain low", near(gain_db, s21_lg_db, QUIET_DB), detail);

        // gain with the noise on, 20 dB under each 1 dB point
        tone_gain(1, VDD, ip1db_hg_dbm - 20.0, NOISY_PERIODS, gain_db);
        $sformat(detail, "%.4f dB at %.1f dBm, %.4f dB due, noise on", gain_db, ip1db_hg_dbm - 20.0, s21_hg_db);
        check("gain high, noisy", near(gain_db, s21_hg_db, NOISY_DB), detail);
        tone_gain(1, 0.0, ip1db_lg_dbm - 20.0, NOISY_PERIODS, gain_db);
        $sformat(detail, "%.4f dB at %.1f dBm, %.4f dB due, noise on", gain_db, ip1db_lg_dbm - 20.0, s21_lg_db);
        check("gain low, noisy", near(gain_db, s21_lg_db, NOISY_DB), detail);

        // range step at one level, noise off
        level_dbm = (ip1db_hg_dbm < ip1db_lg_dbm ? ip1db_hg_dbm : ip1db_lg_dbm) - 40.0;
        tone_gain(0, VDD, level_dbm, PERIODS, gain_hg_db);
        tone_gain(0, 0.0, level_dbm, PERIODS, gain_lg_db);
        $sformat(detail, "%.4f dB at %.1f dBm, %.4f dB due", gain_hg_db - gain_lg_db, level_dbm,
                 s21_hg_db - s21_lg_db);
        check("range step", near(gain_hg_db - gain_lg_db, s21_hg_db - s21_lg_db, QUIET_DB), detail);

        // compression at each 1 dB point, noise on
        tone_gain(1, VDD, ip1db_hg_dbm, NOISY_PERIODS, gain_db);
        $sformat(detail, "%.4f dB under linear at %.1f dBm, 1 dB due", s21_hg_db - gain_db, ip1db_hg_dbm);
        check("compression high", near(s21_hg_db - gain_db, 1.0, COMPRESSION_DB), detail);
        tone_gain(1, 0.0, ip1db_lg_dbm, NOISY_PERIODS, gain_db);
        $sformat(detail, "%.4f dB under linear at %.1f dBm, 1 dB due", s21_lg_db - gain_db, ip1db_lg_dbm);
        check("compression low", near(s21_lg_db - gain_db, 1.0, COMPRESSION_DB), detail);

        // saturation: G times the tanh limit, both signs
        saturation_due = 10.0 ** (s21_hg_db / 20.0) * peak(ip1db_hg_dbm) / tanh_1db;
        dc_output(0, VDD, 1.0, positive);
        dc_output(0, VDD, -1.0, negative);
        $sformat(detail, "%g V and %g V, +-%g V due", positive, negative, saturation_due);
        check("saturation high", near(positive / saturation_due, 1.0, RELATIVE)
                                 && near(negative / saturation_due, -1.0, RELATIVE), detail);
        saturation_due = 10.0 ** (s21_lg_db / 20.0) * peak(ip1db_lg_dbm) / tanh_1db;
        dc_output(0, 0.0, 1.0, positive);
        dc_output(0, 0.0, -1.0, negative);
        $sformat(detail, "%g V and %g V, +-%g V due", positive, negative, saturation_due);
        check("saturation low", near(positive / saturation_due, 1.0, RELATIVE)
                                && near(negative / saturation_due, -1.0, RELATIVE), detail);

        // added noise, input-referred, against (F - 1) k T0 B R0
        hold = noisy.high.HOLD;
        noise_moments(VDD, hold, rms, mean);
        sigma_due = sigma(nf_hg_db);
        rms = rms / 10.0 ** (s21_hg_db / 20.0);
        mean = mean / 10.0 ** (s21_hg_db / 20.0);
        $sformat(detail, "%.3f uV rms, %.3f uV due, %0d samples", rms * 1.0e6, sigma_due * 1.0e6, NOISE_SAMPLES);
        check("noise high", near(rms / sigma_due, 1.0, NOISE_RMS), detail);
        $sformat(detail, "%.3f uV, within 4 rms / sqrt(samples) of 0 due", mean * 1.0e6);
        check("noise mean high", near(mean, 0.0, 4.0 * sigma_due / $sqrt(NOISE_SAMPLES)), detail);
        noise_moments(0.0, hold, rms, mean);
        sigma_due = sigma(nf_lg_db);
        rms = rms / 10.0 ** (s21_lg_db / 20.0);
        mean = mean / 10.0 ** (s21_lg_db / 20.0);
        $sformat(detail, "%.3f uV rms, %.3f uV due, %0d samples", rms * 1.0e6, sigma_due * 1.0e6, NOISE_SAMPLES);
        check("noise low", near(rms / sigma_due, 1.0, NOISE_RMS), detail);
        $sformat(detail, "%.3f uV, within 4 rms / sqrt(samples) of 0 due", mean * 1.0e6);
        check("noise mean low", near(mean, 0.0, 4.0 * sigma_due / $sqrt(NOISE_SAMPLES)), detail);

        // noise renewed every 1 / (2B)
        noise_renewals(hold, renewals);
        $sformat(detail, "%0d renewals in %0d holds of %g ps, %0d due", renewals, HOLDS, hold, HOLDS - 1);
        check("noise hold", near(hold, 1.0e12 / (2.0 * NOISE_BANDWIDTH), 1.0e-3) && renewals == HOLDS - 1,
              detail);

        // RANGE decode at 1.2 V: -1 unknown, 0 low gain, 1 high gain
        range_case(0, VDD, nan_value, -1);
        range_case(0, VDD, -0.5, -1);
        range_case(0, VDD, -0.31, -1);
        range_case(0, VDD, -0.29, 0);
        range_case(0, VDD, 0.0, 0);
        range_case(0, VDD, 0.35, 0);
        range_case(0, VDD, 0.37, -1);
        range_case(0, VDD, 0.6, -1);
        range_case(0, VDD, 0.83, -1);
        range_case(0, VDD, 0.85, 1);
        range_case(0, VDD, 1.2, 1);
        range_case(0, VDD, 1.49, 1);
        range_case(0, VDD, 1.51, -1);

        // RANGE decode at 1.32 V
        range_case(2, VDD_HIGH, 0.39, 0);
        range_case(2, VDD_HIGH, 0.40, -1);
        range_case(2, VDD_HIGH, 0.9, -1);
        range_case(2, VDD_HIGH, 0.93, 1);
        range_case(2, VDD_HIGH, 1.6, 1);
        range_case(2, VDD_HIGH, 1.63, -1);

        // NaN input, both ranges, noise on and off
        dc_output(0, VDD, nan_value, positive);
        dc_output(1, VDD, nan_value, negative);
        $sformat(detail, "outputs %g and %g, NaN due", positive, negative);
        check("NaN input, high", positive != positive && negative != negative, detail);
        dc_output(0, 0.0, nan_value, positive);
        dc_output(1, 0.0, nan_value, negative);
        $sformat(detail, "outputs %g and %g, NaN due", positive, negative);
        check("NaN input, low", positive != positive && negative != negative, detail);

        // known answers of the round parameter file, typed in
        if (corner == "known") begin
            dc_output(0, VDD, 1.0, positive);
            dc_output(0, 0.0, 1.0, negative);
            $sformat(detail, "%.6f V and %.6f V, 0.140312 V and 0.088531 V due", positive, negative);
            check("known saturation", near(positive, 0.140312, 1.0e-6) && near(negative, 0.088531, 1.0e-6),
                  detail);
            dc_output(0, VDD, 1.0e-6, positive);
            dc_output(0, 0.0, 1.0e-6, negative);
            $sformat(detail, "%.6f and %.6f, 10 and 1.995262 due", positive / 1.0e-6, negative / 1.0e-6);
            check("known gain", near(positive / 1.0e-6, 10.0, 1.0e-5) && near(negative / 1.0e-6, 1.995262, 1.0e-5),
                  detail);
            $sformat(detail, "%.4f uV and %.4f uV, 63.1262 uV and 145.8043 uV due",
                     sigma(nf_hg_db) * 1.0e6, sigma(nf_lg_db) * 1.0e6);
            check("known noise rms", near(sigma(nf_hg_db), 63.1262e-6, 1.0e-10)
                                     && near(sigma(nf_lg_db), 145.8043e-6, 1.0e-10), detail);
        end

        // no unknown sample where a known output was due
        $sformat(detail, "%0d unknown samples", unknown);
        check("known outputs", unknown == 0, detail);

        $display("model test: %0d checks, %0d failed", checks, failed);
        if (failed > 0) $fatal(1, "model test failed for corner %s", corner);
        $finish(0);
    end
endmodule
