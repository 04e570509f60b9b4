v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {startup bench: supply ramps of 1 us and 10 ms, no sensor current} -320 -260 0 0 0.3 0.3 {}
C {potentiostat.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=re}
C {lab_pin.sym} 100 -20 0 0 {name=l4 lab=ce}
C {lab_pin.sym} 100 20 0 0 {name=l5 lab=iout}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=vout}
C {vsource.sym} -300 0 0 0 {name=vsupply value="dc CACE\{vdd\} pwl(0 0 1u CACE\{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l8 lab=0}
C {vsource.sym} 200 60 0 0 {name=viout value=0 savecurrent=false}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=iout}
C {lab_pin.sym} 200 90 0 0 {name=l10 lab=vout}
C {three_electrode_cell.sym} 400 0 0 0 {name=xcell cdl_we=200n r_we=1G r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1}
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
* gmin is lowered from ngspice's 1e-12 because the default junction conductances alone pull a
* tree without its start-up branch out of its dead state, which would hide a missing branch
.option gmin=1e-15
.control
set num_threads=1
* every scalar and waveform is made here, in the constant plot, so that it outlives the runs
let vre_op = 0
let supply = 0
let fast_end = 1u
let slow_end = 10m
let fast_stop = fast_end + 20m
let slow_stop = slow_end + 20m
let fast_time = 0
let fast_vre = 0
let slow_time = 0
let slow_vre = 0

* settled value, with vsupply at its dc value
op
let vre_op = v(re)
let supply = v(vdd)

* tran starts from the pwl's value at 0 s, so every node starts at 0 V
alter vsupply pwl = [ 0 0 $&fast_end $&supply ]
tran 10u $&fast_stop
let fast_time = time
let fast_vre = v(re)

alter vsupply pwl = [ 0 0 $&slow_end $&supply ]
tran 10u $&slow_stop
let slow_time = time
let slow_vre = v(re)

setplot const
* figures begin
let band = 10m
let settle_pts = vector(2)
* a run whose waveform is missing stays 1 V out of the band
let left_pts = unitvec(2)
let ramp_end = 0
let last = 0
let exit = 0
let cross = 0
let run = 0
while run < 2
  if run = 0
    let wave_time = fast_time
    let wave_err = abs(fast_vre - vre_op)
    let ramp_end = fast_end
  else
    let wave_time = slow_time
    let wave_err = abs(slow_vre - vre_op)
    let ramp_end = slow_end
  end
  let last = length(wave_time) - 1
  let left_pts[run] = wave_err[last]
  let outside = wave_err gt band
  let exit = vecmax(outside * vector(length(wave_time)))
* the band is entered between the last point outside it and the next
  let cross = wave_time[0]
  if outside[exit] = 1
    let cross = wave_time[last]
    if exit < last
      let cross = wave_time[exit] + (wave_time[exit + 1] - wave_time[exit]) * (wave_err[exit] - band) / (wave_err[exit] - wave_err[exit + 1])
    end
  end
  let settle_pts[run] = cross - ramp_end
  if cross < ramp_end
    let settle_pts[run] = 0
  end
  unlet wave_time wave_err
  let run = run + 1
end
let settle_ms = 1e3 * vecmax(settle_pts)
let settle_1us_ms = 1e3 * settle_pts[0]
let settle_10ms_ms = 1e3 * settle_pts[1]
let vre_mv = 1e3 * vre_op
let left_1us_mv = 1e3 * left_pts[0]
let left_10ms_mv = 1e3 * left_pts[1]
if vecmax(left_pts) > band
  echo V(RE) ends $&left_1us_mv mV from its operating point after the 1 us ramp and $&left_10ms_mv mV after the 10 ms ramp against a 10 mV band so no figure is written
else
  echo $&settle_ms $&settle_1us_ms $&settle_10ms_ms $&vre_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
* figures end
.endc
"}
