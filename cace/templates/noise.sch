v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {noise bench: 1 Hz to 1 kHz at 6 and 60 uA, the cell's resistors noiseless} -320 -260 0 0 0.3 0.3 {}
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
C {ccvs.sym} 200 200 0 0 {name=hsense vnam=viout value=1}
C {lab_pin.sym} 200 170 0 0 {name=l20 lab=iout_probe}
C {lab_pin.sym} 200 230 0 0 {name=l21 lab=0}
C {three_electrode_cell.sym} 400 0 0 0 {name=xcell cdl_we=CACE\{cdl_we\} r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=0}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=ce}
C {lab_pin.sym} 320 20 0 0 {name=l12 lab=re}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=we}
C {vsource.sym} 600 0 0 0 {name=vwe value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=we}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=0}
C {capa.sym} -200 200 0 0 {name=cre value=10p m=1}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=re}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=0}
C {capa.sym} -100 200 0 0 {name=cce value=10p m=1}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=ce}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/models/three_electrode_cell.spice
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.control
set num_threads=1
compose targets values 6u 60u
let npts = length(targets)
let isense_pts = vector(npts)
let iout_pts = vector(npts)
let onoise_pts = vector(npts)
* every scalar is made here, in the constant plot, so that it outlives the analyses
let k = 0
let pass = 0
let target = 0
let rnew = 0
while k < npts
  let target = targets[k]
  let pass = 0
* a fresh operating point each time, since the noise plots hold no node voltages
  op
  while pass < 3
    let rnew = v(xcell.working) / target
    alter r.xcell.rwe = $&rnew
    op
    let pass = pass + 1
  end
  let isense_pts[k] = i(vwe)
  let iout_pts[k] = i(viout)
* one summary point keeps each device's part in the integrated plot, for a look by hand
  noise v(iout_probe) vwe dec 20 1 1k 1
  let onoise_pts[k] = onoise_total
  let k = k + 1
end
setplot const
let target_miss_pct = 100 * vecmax(abs(isense_pts / targets - 1))
* figures begin
let gain_pts = iout_pts / isense_pts
let in_pts_na = 1e9 * onoise_pts / gain_pts
let in_6u_na = in_pts_na[0]
let in_60u_na = in_pts_na[1]
* the larger of the two by arithmetic, so that a nan in either one carries through
let in_rms_na = (in_6u_na + in_60u_na + abs(in_6u_na - in_60u_na)) / 2
* figures end
* a kit switch fully on can give negative thermal noise, which shows here as a nan or a figure at zero
if target_miss_pct > 1
  echo the sensor current missed its target by $&target_miss_pct percent, so no figure is written
else
  if in_rms_na > 0
    echo $&in_rms_na $&in_6u_na $&in_60u_na > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  else
    echo the noise reads $&in_6u_na and $&in_60u_na nA so no figure is written
  end
end
.endc
"}
