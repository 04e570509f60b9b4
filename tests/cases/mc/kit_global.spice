* made-up excerpt of the kit's matching constants
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT, data 11.6/sqrt(2)
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT, estimated, was zero
