v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {compliance bench: R_CE raised at 60 uA until V(RE) moves by 20 mV} -320 -260 0 0 0.3 0.3 {}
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
let target = 60u
let drift_limit = 20m
let smallest = 2
let nominal = 2k
let low = nominal
let high = 200k
let r_ce = smallest
let step = 0
let pass = 0
let rnew = 0
let vre_reference = 0
let drift = 0
let drift_at_nominal = 0
let drop = 0
let drop_at_low = 0
let miss = 0
let miss_at_low = 0
* the reference potential is taken with the counter branch at its smallest, so that a block
* already out of regulation at the nominal branch cannot hide its drift there
* step 0 is the smallest branch, step 1 the nominal, then a bisection on a log scale between low and high
while step < 22
  if step = 1
    let r_ce = nominal
  end
  if step > 1
    let r_ce = sqrt(low * high)
  end
  alter r.xcell.rce = $&r_ce
  let pass = 0
  op
* near the compliance edge V(RE) falls with the current, so R_WE takes more passes to settle
  while pass < 6
    let rnew = v(xcell.working) / target
    alter r.xcell.rwe = $&rnew
    op
    let pass = pass + 1
  end
  if step = 0
    let vre_reference = v(re) - v(we)
  end
  let drift = abs(v(re) - v(we) - vre_reference)
  let drop = v(ce) - v(xcell.solution)
  let miss = abs(i(vwe) / target - 1)
  if step = 1
    let drift_at_nominal = drift
    if drift < drift_limit
      let drop_at_low = drop
      let miss_at_low = miss
    end
  end
  if step > 1
    if drift < drift_limit
      let low = r_ce
      let drop_at_low = drop
      let miss_at_low = miss
    else
      let high = r_ce
    end
  end
  let step = step + 1
end
setplot const
* figures begin
let drop_v = drop_at_low
* figures end
let drift_at_nominal_mv = 1e3 * drift_at_nominal
if drift_at_nominal > drift_limit
  echo V(RE) has moved by $&drift_at_nominal_mv mV already at the nominal counter branch, so no figure is written
else
  if high > 199k
    echo the drift stayed under 20 mV up to the highest counter resistance, so no figure is written
  else
    if miss_at_low > 0.01
      echo the sensor current missed 60 uA by more than 1 percent, so no figure is written
    else
      echo $&drop_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
end
.endc
"}
