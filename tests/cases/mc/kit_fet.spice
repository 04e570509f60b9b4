* made-up excerpt of the kit's transistor subcircuits
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_vth0_sky130_fd_pr__pfet_g5v0d10v5*0.99+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model phv_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
.ends sky130_fd_pr__pfet_g5v0d10v5
