// ============================================================================
// zt_bias_1.v  Bias generator for the VBIAS rail, no logic
// ============================================================================

`timescale 1ps/1ps

module zt_bias_1 (VBIAS, VCC, VEE);
    output VBIAS;
    inout  VCC;
    inout  VEE;
endmodule
