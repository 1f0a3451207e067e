** hand-written cell for the headroom tests
.subckt zt_case A AN Y VBIAS VCC VEE
*.PININFO A:I AN:I VBIAS:I Y:O VCC:B VEE:B
XRA VCC A VEE rppd w=3.0e-6 l=1.175e-6 m=1 b=0
XQF VCC A EF VEE npn13G2 Nx=1
XQS Y EF TAIL VEE
+ npn13G2 Nx = 2
XRF EF EF2 VEE rppd w=1.2e-6 l=15.6e-6 m=1 b=0
XQN AN EF2 TAIL VEE npn13G2 nx=2 ; off half
XQT TAIL VBIAS ET VEE npn13G2 Nx=3
XRT ET VEE VEE rppd w=3.0e-6 l=6.96e-6 m=1 b=0
.ends

.subckt zt_other A Y VCC VEE
XQO VCC A Y VEE npn13G2
.ends
