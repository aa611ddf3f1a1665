// JONRA model tone harness

`timescale 1ps / 1fs

// S21 of the model at 4 GHz and -40 dBm, high gain then low gain
module jonra_rnm_tone;
    localparam real VDD = 1.2;
    localparam real FREQUENCY = 4.0e9;
    localparam real PIN_DBM = -40.0;
    localparam real R0 = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam integer POINTS = 25;     // samples a period
    localparam integer SETTLE = 8;      // periods before the sum
    localparam integer PERIODS = 400;   // periods in the sum

    real rfin = 0.0;
    real range_v = VDD;
    real rfout;

    jonra_rnm dut (.rfin(rfin), .range_v(range_v), .rfout(rfout));

    // report a NaN or an infinity
    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // drive the tone, then sum the fundamental over whole periods
    task automatic measure(input real level, output real s21_db);
        real peak, step, phase, cosine, sine;
        int unknown;
        peak = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (PIN_DBM / 10.0));
        step = 1.0e12 / FREQUENCY / POINTS;
        cosine = 0.0;
        sine = 0.0;
        unknown = 0;
        for (int k = 0; k < (SETTLE + PERIODS) * POINTS; k++) begin
            phase = 2.0 * PI * (k % POINTS) / POINTS;
            rfin = peak * $sin(phase);
            range_v = level;
            #(step / 2.0);
            if (k >= SETTLE * POINTS) begin
                if (!finite(rfout)) unknown++;
                cosine += rfout * $cos(phase);
                sine += rfout * $sin(phase);
            end
            #(step / 2.0);
        end
        if (unknown > 0) $fatal(1, "model output unknown in %0d samples at RANGE %g V", unknown, level);
        s21_db = 20.0 * $log10(2.0 / (PERIODS * POINTS) * $sqrt(cosine ** 2 + sine ** 2) / peak);
    endtask

    real s21_hg_db, s21_lg_db;

    initial begin
        measure(VDD, s21_hg_db);
        measure(0.0, s21_lg_db);
        if (!finite(s21_hg_db) || !finite(s21_lg_db))
            $fatal(1, "model S21 not finite: %g, %g", s21_hg_db, s21_lg_db);
        $display("model_s21_hg_db = %.4f", s21_hg_db);
        $display("model_s21_lg_db = %.4f", s21_lg_db);
        $finish(0);
    end
endmodule
