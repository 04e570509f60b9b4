v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {loop bench: double injection at the RE pin, 6 and 60 uA} -320 -300 0 0 0.3 0.3 {}
T {the pin capacitor of re stays on the cell side of the break} -320 -265 0 0 0.3 0.3 {}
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
C {three_electrode_cell.sym} 400 0 0 0 {name=xcell cdl_we=CACE\{cdl_we\} r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=CACE\{r_re\} noisy=1}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=ce}
C {lab_pin.sym} 320 20 0 0 {name=l12 lab=re_cell}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=we}
C {vsource.sym} 600 0 0 0 {name=vwe value=0 savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=we}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=0}
C {capa.sym} -200 200 0 0 {name=cre value=CACE\{c_pin\} m=1}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=re_cell}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=0}
C {capa.sym} -100 200 0 0 {name=cce value=CACE\{c_pin\} m=1}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=ce}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {vsource.sym} 0 200 0 0 {name=vinj value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l20 lab=re_cell}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=re}
C {isource.sym} 100 200 0 0 {name=iinj value="dc 0 ac 0"}
C {lab_pin.sym} 100 170 0 0 {name=l22 lab=0}
C {lab_pin.sym} 100 230 0 0 {name=l23 lab=re}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/models/three_electrode_cell.spice
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.csparam rpin=CACE\{r_re\}
.csparam cpin=CACE\{c_pin\}
.control
set num_threads=1
* R_WE walks through the dc bench's currents, and the loop is measured at the two ends
compose targets values 6u 10u 20u 30u 40u 50u 60u
compose measured values 1 0 0 0 0 0 1
let nsteps = length(targets)
let nruns = 2
let isense_pts = vector(nruns)
let target_pts = vector(nruns)
* every vector is made here, in the constant plot, so that it outlives the analyses
let step = 0
let k = 0
let pass = 0
let target = 0
let rnew = 0
let freq = 0
let vcell = 0
let vblock = 0
let icell = 0
let yin = 0
let yin_freq = 0
let freq0 = 0
let vcell0 = 0
let vblock0 = 0
let icell0 = 0
let freq1 = 0
let vcell1 = 0
let vblock1 = 0
let icell1 = 0
op
while step < nsteps
  let target = targets[step]
  let pass = 0
* a fresh operating point first, since after the ac runs v() reads the ac plot's vectors
  op
  while pass < 3
    let rnew = v(xcell.working) / target
    alter r.xcell.rwe = $&rnew
    op
    let pass = pass + 1
  end
  if measured[step] > 0
    let isense_pts[k] = i(vwe)
    let target_pts[k] = target

* voltage injection
    alter vinj acmag=1
    ac dec 20 0.1 1g
    let freq = real(frequency)
    let vcell = v(re_cell)
    let vblock = v(re)
    let yin = i(vinj) / v(re)
    let yin_freq = freq
    alter vinj acmag=0

* current injection
    alter iinj acmag=1
    ac dec 20 0.1 1g
    let icell = i(vinj)
    alter iinj acmag=0

* refinement begins
* cph goes the shorter way round between two points, so it adds a turn across a step of more than half a turn
* every interval where the phase of T steps by more than 90 degrees is swept again densely, in up to three rounds
    setplot const
    let rounds = 3
    let dense = 21
    let most = 8
    let round = 0
    let steep = 1
    let npts = 0
    let tv = 0
    let ti = 0
    let t = 0
    let flagged = 0
    let grown = 0
    let at = 0
    let point = 0
    let inner = 0
    let refined = 0
    let low = 0
    let high = 0
    let sweep_freq = 0
    let sweep_vcell = 0
    let sweep_vblock = 0
    let sweep_icell = 0
    let merged_freq = 0
    let merged_vcell = 0
    let merged_vblock = 0
    let merged_icell = 0
    while (round < rounds) and (steep > 0)
      let npts = length(freq)
      let tv = -vcell / vblock
      let ti = -icell / (icell + 1)
      let t = (tv * ti - 1) / (tv + ti + 2)
      let flagged = abs(180 / pi * ph(t[1, npts - 1] / t[0, npts - 2])) gt 90
      let steep = vecmax(flagged)
      if steep > 0
        let grown = npts + most * dense
        let merged_freq = vector(grown)
        let merged_vcell = vector(grown) * j(0)
        let merged_vblock = vector(grown) * j(0)
        let merged_icell = vector(grown) * j(0)
        let at = 0
        let refined = 0
        let point = 0
        while point < npts
          let merged_freq[at] = freq[point]
          let merged_vcell[at] = vcell[point]
          let merged_vblock[at] = vblock[point]
          let merged_icell[at] = icell[point]
          let at = at + 1
          if point < npts - 1
            if (flagged[point] > 0) and (refined < most)
              let low = freq[point]
              let high = freq[point + 1]
              alter vinj acmag=1
              ac lin $&dense $&low $&high
              let sweep_freq = real(frequency)
              let sweep_vcell = v(re_cell)
              let sweep_vblock = v(re)
              alter vinj acmag=0
              alter iinj acmag=1
              ac lin $&dense $&low $&high
              let sweep_icell = i(vinj)
              alter iinj acmag=0
* $& passes six digits, so only the new points strictly inside the interval are kept
              let inner = 0
              while inner < length(sweep_freq)
                if (sweep_freq[inner] > low) and (sweep_freq[inner] < high)
                  let merged_freq[at] = sweep_freq[inner]
                  let merged_vcell[at] = sweep_vcell[inner]
                  let merged_vblock[at] = sweep_vblock[inner]
                  let merged_icell[at] = sweep_icell[inner]
                  let at = at + 1
                end
                let inner = inner + 1
              end
              let refined = refined + 1
            end
          end
          let point = point + 1
        end
        let freq = merged_freq[0, at - 1]
        let vcell = merged_vcell[0, at - 1]
        let vblock = merged_vblock[0, at - 1]
        let icell = merged_icell[0, at - 1]
      end
      let round = round + 1
    end
* refinement ends

* each run keeps its own frequency vector
    let freq$&k = freq
    let vcell$&k = vcell
    let vblock$&k = vblock
    let icell$&k = icell
    let k = k + 1
  end
  let step = step + 1
end
setplot const
let target_miss_pct = 100 * vecmax(abs(isense_pts / target_pts - 1))

* figures begin
let pm_deg = 1e3
let phase_min_deg = 1e3
let pm_hz = 0
let fewest = 1e9
let wrong_sign = 0
let short = 0
let steep_runs = 0
let run = 0
while run < nruns
  let freq = 0
  let tv = 0
  let ti = 0
  let t = 0
  let sizes = vector(6)
  let freq = freq$&run
  let npts = length(freq)
* i(vinj) flows from the cell side into the block, and iinj adds 1 A on the block side
  let tv = -vcell$&run / vblock$&run
  let ti = -icell$&run / (icell$&run + 1)
  let t = (tv * ti - 1) / (tv + ti + 2)
* nutmeg pads the shorter of two vectors with its last value, so every length is held to the frequency vector's
  let sizes[0] = length(vcell$&run)
  let sizes[1] = length(vblock$&run)
  let sizes[2] = length(icell$&run)
  let sizes[3] = length(tv)
  let sizes[4] = length(ti)
  let sizes[5] = length(t)
  if (npts < 2) or (vecmin(sizes) < npts) or (vecmax(sizes) > npts)
    let short = short + 1
  else
    let gain = mag(t)
    let margin = 180 + 180 / pi * cph(t)
    if vecmax(abs(margin[1, npts - 1] - margin[0, npts - 2])) > 90
      let steep_runs = steep_runs + 1
    end
* a stable negative-feedback loop starts near 0 degrees, so near 180 in margin
    if abs(margin[0] - 180) > 90
      let wrong_sign = wrong_sign + 1
    end

* every crossing of unity, up or down, interpolated in log gain
    let above = gain ge 1
    let crossings = 0
    let point = 0
    while point < npts - 1
      if above[point] + above[point + 1] = 1
        let fraction = ln(gain[point]) / (ln(gain[point]) - ln(gain[point + 1]))
        let crossing = margin[point] + fraction * (margin[point + 1] - margin[point])
* a margin above 180 degrees is lowered by whole turns into one turn, and one at or below 180 is kept,
* so the wrap never lifts a failing margin (-220 stays -220, and is not read as 140)
        if crossing > 180
          let crossing = crossing - 360 * ceil((crossing - 180) / 360)
        end
        if crossing < pm_deg
          let pm_deg = crossing
          let pm_hz = freq[point] * (freq[point + 1] / freq[point]) ^ fraction
        end
        let crossings = crossings + 1
      end
      let point = point + 1
    end
    let fewest = min(fewest, crossings)
    let phase_min_deg = min(phase_min_deg, vecmin(margin + 1e6 * (1 - above)))
  end
  let run = run + 1
end
let phase_min_deg = min(phase_min_deg, pm_deg)

if target_miss_pct > 1
  echo the sensor current missed its target by $&target_miss_pct percent, so no figure is written
else
  if short > 0
    echo $&short runs hold no complete loop gain, so no figure is written
  else
    if steep_runs > 0
      echo the phase of the loop gain steps by more than 90 degrees between two points in $&steep_runs runs, so no figure is written
    else
      if fewest < 1
        echo the loop gain never crosses unity at one of the currents, so no figure is written
      else
        if wrong_sign > 0
          echo the loop gain is not positive at the lowest frequency in $&wrong_sign runs, so no figure is written
        else
          echo $&pm_deg $&phase_min_deg > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
        end
      end
    end
  end
end
* figures end

* the pole at RE at 60 uA, from r_re, the pin capacitor and the input admittance of the block, on the coarse sweep
let divider = mag(1 / (1 + rpin * (j(2 * pi * yin_freq) * cpin + yin)))
let point = 1
while (point < length(yin_freq) - 1) and (divider[point] > 1 / sqrt(2))
  let point = point + 1
end
let fraction = ln(divider[point - 1] * sqrt(2)) / ln(divider[point - 1] / divider[point])
let re_pole_khz = 1e-3 * yin_freq[point - 1] * (yin_freq[point] / yin_freq[point - 1]) ^ fraction
let cin_pf = 1e12 * imag(yin[point]) / (2 * pi * yin_freq[point])
let crossover_khz = 1e-3 * pm_hz
print re_pole_khz
print cin_pf
print crossover_khz
.endc
"}
