// JONRA model two-tone test

`timescale 1ps / 1fs

// IIP3 by 3:1 extrapolation from tones at 3.99 and 4.01 GHz, both ranges
module jonra_rnm_two_tone;
    localparam real VDD = 1.2;
    localparam real R0 = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam real GRID = 10.0e6;       // the window's bin
    localparam integer SAMPLES = 10000;  // samples in the 100 ns window, 100 GHz rate
    localparam integer SETTLE = 1000;    // samples before the sum
    localparam integer LOWER = 399;      // 3.99 GHz, in frequency_bins
    localparam integer UPPER = 401;      // 4.01 GHz
    // each tone 20 dB under the input 1 dB point: the 3:1 rule then reads tanh's IIP3 0.02 dB high
    localparam real BACKOFF_DB = 20.0;

    real rfin = 0.0;
    real range_v = VDD;
    real rfout;

    // noise off: IM3 lies near 58 dB under each tone, under the added noise of any window that runs in seconds
    jonra_rnm #(.NOISE(0)) dut (.rfin(rfin), .range_v(range_v), .rfout(rfout));

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // one bin's amplitude of the window
    function automatic real amplitude(input real cosine, input real sine);
        return 2.0 / SAMPLES * $sqrt(cosine ** 2 + sine ** 2);
    endfunction

    // drive both tones, sum the tones and the IM3 products, extrapolate
    task automatic iip3(input real range_level, input real tone_dbm, output real iip3_dbm);
        int frequency_bins[4];
        real peak, step, phase, sample, tone, product;
        real cosine[4], sine[4];
        frequency_bins = '{LOWER, UPPER, 2 * LOWER - UPPER, 2 * UPPER - LOWER};
        peak = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (tone_dbm / 10.0));
        step = 1.0e12 / (GRID * SAMPLES);
        foreach (cosine[j]) begin
            cosine[j] = 0.0;
            sine[j] = 0.0;
        end
        range_v = range_level;
        for (int k = -SETTLE; k < SAMPLES; k++) begin
            rfin = peak * ($cos(2.0 * PI * ((LOWER * (k + SETTLE)) % SAMPLES) / SAMPLES)
                           + $cos(2.0 * PI * ((UPPER * (k + SETTLE)) % SAMPLES) / SAMPLES));
            #(step / 2.0);
            sample = rfout;
            if (!finite(sample)) $fatal(1, "model output unknown at RANGE %g V", range_level);
            if (k >= 0) begin
                foreach (cosine[j]) begin
                    phase = 2.0 * PI * ((frequency_bins[j] * (k + SETTLE)) % SAMPLES) / SAMPLES;
                    cosine[j] += sample * $cos(phase);
                    sine[j] += sample * $sin(phase);
                end
            end
            #(step / 2.0);
        end
        tone = (amplitude(cosine[0], sine[0]) + amplitude(cosine[1], sine[1])) / 2.0;
        product = (amplitude(cosine[2], sine[2]) + amplitude(cosine[3], sine[3])) / 2.0;
        iip3_dbm = tone_dbm + 10.0 * $log10(tone / product);
    endtask

    string path;
    integer file;
    real tone_hg_dbm, tone_lg_dbm, iip3_hg_dbm, iip3_lg_dbm;

    initial begin
        if (!$value$plusargs("text=%s", path)) $fatal(1, "no +text=FILE");
        tone_hg_dbm = `JONRA_IP1DB_HG_DBM - BACKOFF_DB;
        tone_lg_dbm = `JONRA_IP1DB_LG_DBM - BACKOFF_DB;
        iip3(VDD, tone_hg_dbm, iip3_hg_dbm);
        iip3(0.0, tone_lg_dbm, iip3_lg_dbm);
        if (!finite(iip3_hg_dbm) || !finite(iip3_lg_dbm))
            $fatal(1, "IIP3 not finite: %g, %g", iip3_hg_dbm, iip3_lg_dbm);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(file, "tone_hg_dbm = %.2f", tone_hg_dbm);
        $fdisplay(file, "iip3_hg_dbm = %.2f", iip3_hg_dbm);
        $fdisplay(file, "tone_lg_dbm = %.2f", tone_lg_dbm);
        $fdisplay(file, "iip3_lg_dbm = %.2f", iip3_lg_dbm);
        $fclose(file);
        $finish(0);
    end
endmodule
