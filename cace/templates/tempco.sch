v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {temperature bench: 30 uA, the deck sets its own temperatures} -320 -260 0 0 0.3 0.3 {}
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
* temperatures from -40 to 85 C; the fourth is 27 C, where the potential is read. The negative ones
* are in parentheses, since compose reads -40 -15 as one expression, -55
compose temperatures values (-40) (-15) 10 27 60 85
let npts = length(temperatures)
let vre_pts = vector(npts)
let isense_pts = vector(npts)
* every scalar is made here, in the constant plot, so that it outlives the operating points
let k = 0
let pass = 0
let celsius = 0
let target = 30u
let rnew = 0
op
while k < npts
  let celsius = temperatures[k]
  option temp=$&celsius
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
  let k = k + 1
end
setplot const
let target_miss_pct = 100 * vecmax(abs(isense_pts / target - 1))
* figures begin
* least-squares slope of the potential against temperature
let dt = temperatures - mean(temperatures)
let tc_uv_per_c = 1e6 * mean(dt * (vre_pts - mean(vre_pts))) / mean(dt * dt)
let potential_mv = 1e3 * vre_pts[3]
let vre_m40_mv = 1e3 * vre_pts[0]
let vre_m15_mv = 1e3 * vre_pts[1]
let vre_10_mv = 1e3 * vre_pts[2]
let vre_27_mv = 1e3 * vre_pts[3]
let vre_60_mv = 1e3 * vre_pts[4]
let vre_85_mv = 1e3 * vre_pts[5]
* figures end
if target_miss_pct > 1
  echo the sensor current missed its target by $&target_miss_pct percent, so no figure is written
else
  echo $&tc_uv_per_c $&potential_mv $&vre_m40_mv $&vre_m15_mv $&vre_10_mv $&vre_27_mv $&vre_60_mv $&vre_85_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
