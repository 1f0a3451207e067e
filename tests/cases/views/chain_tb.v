// ============================================================================
// chain_tb.v  Bias cell, three buffers and a termination in a row
// ============================================================================

`timescale 1ps/1fs

module chain_tb;
    reg  a, an;
    wire vbias;
    wire y1, yn1, y2, yn2, y3, yn3;

    zt_bias_1   bias  (.VBIAS(vbias), .VCC(), .VEE());
    zt_buf_1    first (.A(a),  .AN(an),  .Y(y1), .YN(yn1), .VBIAS(vbias), .VCC(), .VEE());
    zt_buf_1    second(.A(y1), .AN(yn1), .Y(y2), .YN(yn2), .VBIAS(vbias), .VCC(), .VEE());
    zt_buf_1    third (.A(y2), .AN(yn2), .Y(y3), .YN(yn3), .VBIAS(vbias), .VCC(), .VEE());
    zt_term50_1 term  (.A(y3), .AN(yn3), .VBIAS(vbias), .VCC(), .VEE());

    // Edges 50 ps apart, the last four with A and AN 1 ps apart
    initial begin
        $timeformat(-12, 3, "", 10);
        $monitor("chain %t %b %b %b %b %b %b %b %b %b", $realtime,
                 a, an, y1, yn1, y2, yn2, y3, yn3, vbias);
        a = 1'b0; an = 1'b1;
        #50 a = 1'b1; an = 1'b0;
        #50 a = 1'b0; an = 1'b1;
        #50 a = 1'b1; an = 1'b0;
        #50 a = 1'b0; an = 1'b1;
        #50 a = 1'b1;
        #1  an = 1'b0;
        #49 an = 1'b1;
        #1  a = 1'b0;
        #49 an = 1'b0;
        #1  a = 1'b1;
        #49 a = 1'b0;
        #1  an = 1'b1;
        #50 $finish;
    end
endmodule
