* psrr bench in the form that gamut.benches writes, shortened
.param vdd=3.3
xdut vdd 0 re ce iout vout potentiostat
vsupply vdd 0 dc {vdd} ac 1
viout iout vout 0
xcell ce re we three_electrode_cell cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1
vwe we 0 0
.control
let target = 60u
op
ac lin 1 100 100
let gain_db = db(v(vout) / v(vdd))
setplot const
* figures begin
let psrr_db = -gain_db
* figures end
print psrr_db
.endc
.end
