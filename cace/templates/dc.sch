v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dc bench: 6 to 60 uA, iout joined to vout through viout} -320 -260 0 0 0.3 0.3 {}
C {potentiostat.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=re}
C {lab_pin.sym} 100 -20 0 0 {name=l4 lab=ce}
C {lab_pin.sym} 100 20 0 0 {name=l5 lab=iout}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=vout}
C {vsource.sym} -300 0 0 0 {name=vsupply value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l8 lab=0}
C {vsource.sym} 200 60 0 0 {name=viout value=0 savecurrent=false}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=iout}
C {lab_pin.sym} 200 90 0 0 {name=l10 lab=vout}
C {three_electrode_cell.sym} 400 0 0 0 {name=xcell cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=ce}
C {lab_pin.sym} 320 20 0 0 {name=l12 lab=re}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=we}
C {vsource.sym} 600 0 0 0 {name=vwe value=0 savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=we}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=0}
C {capa.sym} -200 200 0 0 {name=cre value=10p m=1}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=re}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=0}
C {capa.sym} -100 200 0 0 {name=cce value=10p m=1}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=ce}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {code_shown.sym} 0 140 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/models/three_electrode_cell.spice
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.control
set num_threads=1
* sensor currents; the fourth (30 uA) gives the potential
compose targets values 6u 10u 20u 30u 40u 50u 60u
let npts = length(targets)
let vre_pts = vector(npts)
let isense_pts = vector(npts)
let iout_pts = vector(npts)
let vout_pts = vector(npts)
* every scalar is made here, in the constant plot, so that it outlives the operating points
let k = 0
let pass = 0
let target = 0
let rnew = 0
op
while k < npts
  let target = targets[k]
  let pass = 0
* R_WE from the potential of the working node, three times, so the current settles on its target
  while pass < 3
    let rnew = v(xcell.working) / target
    alter r.xcell.rwe = $&rnew
    op
    let pass = pass + 1
  end
  let vre_pts[k] = v(re) - v(we)
  let isense_pts[k] = i(vwe)
  let iout_pts[k] = i(viout)
  let vout_pts[k] = v(vout)
  let k = k + 1
end
setplot const
let target_miss_pct = 100 * vecmax(abs(isense_pts / targets - 1))
* figures begin
let drift_mv = 1e3 * (vecmax(vre_pts) - vecmin(vre_pts))
let gain_error_pct = 100 * vecmax(abs(iout_pts / isense_pts - 1))
let potential_mv = 1e3 * vre_pts[3]
* figures end
* the 30 uA point, for a check by hand
let isense_30u_ua = 1e6 * isense_pts[3]
let iout_30u_ua = 1e6 * iout_pts[3]
let vout_30u_mv = 1e3 * vout_pts[3]
if target_miss_pct > 1
  echo the sensor current missed its target by $&target_miss_pct percent, so no figure is written
else
  echo $&drift_mv $&gain_error_pct $&potential_mv $&isense_30u_ua $&iout_30u_ua $&vout_30u_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
