`ifndef TISPOR_DEFAULTS
`define TISPOR_DEFAULTS

// tt values fitted by the model bench with the core extracted
`define TISPOR_TAP_RATIO 0.3332
`define TISPOR_VREF_V 0.4695
`define TISPOR_HYST_V 0.065108
`define TISPOR_RESPONSE_S 0.090667e-6
`define TISPOR_COARSE_V 0.94421
`define TISPOR_RUN_MIN_V 0.83894
`define TISPOR_START_S 12.466e-6
`define TISPOR_READY_S 41.43e-6

`endif
