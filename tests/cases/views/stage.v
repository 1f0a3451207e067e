// ============================================================================
// stage.v  One zt_buf_1 on its bias cell, for OpenSTA
// ============================================================================

module stage_top (a, an, y, yn);
    input  a, an;
    output y, yn;
    wire   vbias;

    zt_bias_1 bias  (.VBIAS(vbias));
    zt_buf_1  stage (.A(a), .AN(an), .Y(y), .YN(yn), .VBIAS(vbias));
endmodule
