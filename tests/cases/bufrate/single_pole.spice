* Single-pole stand-ins for zt_buf_1 and zt_bias_1

* The input difference steers 2.4 mA linearly between Y and YN. With the
* next cell's 125 ohm input resistor, 31.831 fF at each output makes a pole
* at 40 GHz and a differential gain of 1.
.subckt zt_buf_1 A AN Y YN VBIAS VCC VEE
ra   VCC A   125
ran  VCC AN  125
iy   Y   VEE dc 1.2m
iyn  YN  VEE dc 1.2m
gy   Y   VEE AN A 4m
gyn  YN  VEE A  AN 4m
cy   Y   VCC 31.831f
cyn  YN  VCC 31.831f
.ends

.subckt zt_bias_1 VBIAS VCC VEE
rpd  VBIAS VEE 1k
.ends
