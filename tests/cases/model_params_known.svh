// Hand-written test input: round known-answer parameters for the model's self-checking bench.
`define JONRA_CORNER "known"
`define JONRA_S21_HG_DB 20.0
`define JONRA_S21_LG_DB 6.0
`define JONRA_NF_HG_DB 3.0
`define JONRA_NF_LG_DB 8.0
`define JONRA_IP1DB_HG_DBM -30.0
`define JONRA_IP1DB_LG_DBM -20.0
