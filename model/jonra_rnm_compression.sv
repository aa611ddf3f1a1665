// JONRA model compression sweep

`timescale 1ps / 1fs

// Fundamental output power at 4 GHz, -60 to -5 dBm in, both ranges, noise on
module jonra_rnm_compression;
    localparam real VDD = 1.2;
    localparam real FREQUENCY = 4.0e9;
    localparam real R0 = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam integer POINTS = 25;     // samples a period
    localparam integer SETTLE = 8;      // periods before the sum
    localparam integer PERIODS = 400;   // periods in the sum
    localparam integer FIRST_DBM = -60;
    localparam integer LAST_DBM = -5;

    real rfin = 0.0;
    real range_v = VDD;
    real rfout;

    jonra_rnm dut (.rfin(rfin), .range_v(range_v), .rfout(rfout));

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // drive the tone, return the fundamental's output power
    task automatic output_power(input real range_level, input real pin_dbm, output real pout_dbm);
        real peak, step, phase, cosine, sine, amplitude;
        int unknown;
        peak = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (pin_dbm / 10.0));
        step = 1.0e12 / FREQUENCY / POINTS;
        cosine = 0.0;
        sine = 0.0;
        unknown = 0;
        range_v = range_level;
        for (int k = 0; k < (SETTLE + PERIODS) * POINTS; k++) begin
            phase = 2.0 * PI * (k % POINTS) / POINTS;
            rfin = peak * $sin(phase);
            #(step / 2.0);
            if (k >= SETTLE * POINTS) begin
                if (!finite(rfout)) unknown++;
                cosine += rfout * $cos(phase);
                sine += rfout * $sin(phase);
            end
            #(step / 2.0);
        end
        if (unknown > 0) $fatal(1, "model output unknown in %0d samples at %g dBm", unknown, pin_dbm);
        amplitude = 2.0 / (PERIODS * POINTS) * $sqrt(cosine ** 2 + sine ** 2);
        pout_dbm = 10.0 * $log10(amplitude ** 2 / (2.0 * R0) / 1.0e-3);
    endtask

    string path;
    integer file;
    real pout_hg_dbm, pout_lg_dbm;

    initial begin
        if (!$value$plusargs("csv=%s", path)) $fatal(1, "no +csv=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(file, "pin_dbm,pout_hg_dbm,pout_lg_dbm");
        for (int pin_dbm = FIRST_DBM; pin_dbm <= LAST_DBM; pin_dbm++) begin
            output_power(VDD, pin_dbm, pout_hg_dbm);
            output_power(0.0, pin_dbm, pout_lg_dbm);
            if (!finite(pout_hg_dbm) || !finite(pout_lg_dbm))
                $fatal(1, "output power not finite at %0d dBm", pin_dbm);
            $fdisplay(file, "%0d,%.4f,%.4f", pin_dbm, pout_hg_dbm, pout_lg_dbm);
        end
        $fclose(file);
        $finish(0);
    end
endmodule
