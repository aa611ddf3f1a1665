// JONRA real-number model

`timescale 1ps / 1fs

// One gain range: y = G A tanh((x + n) / A)
module jonra_rnm_path #(
    parameter real S21_DB = 0.0,            // small-signal S21 at 4 GHz
    parameter real NF_DB = 0.0,             // noise figure at 4 GHz, from .noise
    parameter real IP1DB_DBM = 0.0,         // input 1 dB compression point
    parameter real NOISE_BANDWIDTH = 20.0e9,
    parameter integer SEED = 1,
    parameter integer NOISE = 1             // 0 only where a check needs the noise off
) (
    input real x,
    output real y
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R0 = 50.0;

    // tanh(u sin wt) has its fundamental 1 dB under u at u = TANH_1DB:
    // bisection on a 200000-point midpoint Fourier sum over one period
    localparam real TANH_1DB = 0.7126971288;

    // voltage gain
    localparam real GAIN = 10.0 ** (S21_DB / 20.0);

    // limit: a sine of the 1 dB amplitude drives tanh to TANH_1DB
    localparam real PEAK_1DB = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (IP1DB_DBM / 10.0));
    localparam real LIMIT = PEAK_1DB / TANH_1DB;

    // added input noise: (F - 1) k T0 B across R0
    localparam real FACTOR = 10.0 ** (NF_DB / 10.0);
    localparam real SIGMA = $sqrt((FACTOR - 1.0) * BOLTZMANN * T0 * NOISE_BANDWIDTH * R0);

    // a sample held for 1 / (2B) has a one-sided density SIGMA^2 / B near 0 Hz
    localparam real HOLD = 1.0e12 / (2.0 * NOISE_BANDWIDTH);  // ps

    real n = 0.0;
    integer seed = SEED;

    // renew the held noise sample
    initial forever begin
        if (NOISE != 0) n = SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
        #(HOLD);
    end

    assign y = GAIN * LIMIT * $tanh((x + n) / LIMIT);
endmodule

// Both ranges, chosen by the RANGE pin's level
module jonra_rnm #(
    parameter real VDD = 1.2,
    parameter real S21_HG_DB = `JONRA_S21_HG_DB,
    parameter real S21_LG_DB = `JONRA_S21_LG_DB,
    parameter real NF_HG_DB = `JONRA_NF_HG_DB,
    parameter real NF_LG_DB = `JONRA_NF_LG_DB,
    parameter real IP1DB_HG_DBM = `JONRA_IP1DB_HG_DBM,
    parameter real IP1DB_LG_DBM = `JONRA_IP1DB_LG_DBM,
    parameter real NOISE_BANDWIDTH = 20.0e9,
    parameter integer SEED_HG = 1201,
    parameter integer SEED_LG = 3407,
    parameter integer NOISE = 1
) (
    input real rfin,      // incident wave at the 50 ohm input
    input real range_v,   // RANGE pin voltage
    output real rfout     // voltage across the 50 ohm load
);
    localparam real UNKNOWN = 0.0 / 0.0;

    real out_hg, out_lg;

    jonra_rnm_path #(
        .S21_DB(S21_HG_DB), .NF_DB(NF_HG_DB), .IP1DB_DBM(IP1DB_HG_DBM),
        .NOISE_BANDWIDTH(NOISE_BANDWIDTH), .SEED(SEED_HG), .NOISE(NOISE)
    ) high (.x(rfin), .y(out_hg));

    jonra_rnm_path #(
        .S21_DB(S21_LG_DB), .NF_DB(NF_LG_DB), .IP1DB_DBM(IP1DB_LG_DBM),
        .NOISE_BANDWIDTH(NOISE_BANDWIDTH), .SEED(SEED_LG), .NOISE(NOISE)
    ) low (.x(rfin), .y(out_lg));

    // decode RANGE; a NaN fails both compares
    wire high_gain = range_v >= 0.7 * VDD && range_v <= VDD + 0.3;
    wire low_gain = range_v >= -0.3 && range_v <= 0.3 * VDD;

    assign rfout = high_gain ? out_hg : low_gain ? out_lg : UNKNOWN;
endmodule
