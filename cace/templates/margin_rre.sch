v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {margin against R_RE: the loop bench, R_RE swept inside the deck} -320 -300 0 0 0.3 0.3 {}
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
C {three_electrode_cell.sym} 400 0 0 0 {name=xcell cdl_we=CACE\{cdl_we\} r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1}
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
.control
set num_threads=1
* R_WE walks through the dc bench's currents, and the loop is measured at the two ends at each R_RE
compose targets values 6u 10u 20u 30u 40u 50u 60u
compose measured values 1 0 0 0 0 0 1
compose resistances values 1k 2k 5k 10k 20k 30k 50k
let nsteps = length(targets)
let nres = length(resistances)
let isense_pts = vector(2)
let target_pts = vector(2)
let pm_6u_pts = vector(nres)
let pm_60u_pts = vector(nres)
* every vector is made here, in the constant plot, so that it outlives the analyses
let step = 0
let k = 0
let j = 0
let pass = 0
let target = 0
let rnew = 0
let rre = 0
let freq = 0
let vcell = 0
let vblock = 0
let icell = 0
let npts = 0
let tv = 0
let ti = 0
let t = 0
let gain = 0
let margin = 0
let above = 0
let point = 0
let fraction = 0
let crossing = 0
let crossings = 0
let least = 0
let fewest = 1e3
let wrong_sign = 0
let short = 0
let steep_runs = 0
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
    let j = 0
    while j < nres
      let rre = resistances[j]
      alter r.xcell.rre = $&rre

* voltage injection
      alter vinj acmag=1
      ac dec 20 0.1 1g
      let freq = real(frequency)
      let vcell = v(re_cell)
      let vblock = v(re)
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
      setplot const

* i(vinj) flows from the cell side into the block, and iinj adds 1 A on the block side
      let npts = length(freq)
      let tv = -vcell / vblock
      let ti = -icell / (icell + 1)
      let t = (tv * ti - 1) / (tv + ti + 2)
      if length(tv) + length(ti) + length(t) < 3 * npts
        let short = short + 1
        let t = vector(npts) + 1
      end
      let gain = mag(t)
      let margin = 180 + 180 / pi * cph(t)
      if vecmax(abs(margin[1, npts - 1] - margin[0, npts - 2])) > 90
        let steep_runs = steep_runs + 1
      end
      if abs(margin[0] - 180) > 90
        let wrong_sign = wrong_sign + 1
      end

* the smallest margin at any crossing of unity, up or down, interpolated in log gain
      let above = gain ge 1
      let crossings = 0
      let least = 1e3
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
          let least = min(least, crossing)
          let crossings = crossings + 1
        end
        let point = point + 1
      end
      let fewest = min(fewest, crossings)
      if k = 0
        let pm_6u_pts[j] = least
      else
        let pm_60u_pts[j] = least
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let step = step + 1
end
setplot const
let target_miss_pct = 100 * vecmax(abs(isense_pts / target_pts - 1))

* figures begin
let pm_pts = min(pm_6u_pts, pm_60u_pts)
let pm_1k_deg = pm_pts[0]
let pm_2k_deg = pm_pts[1]
let pm_5k_deg = pm_pts[2]
let pm_10k_deg = pm_pts[3]
let pm_20k_deg = pm_pts[4]
let pm_30k_deg = pm_pts[5]
let pm_50k_deg = pm_pts[6]
* the first R_RE whose margin is under 45 degrees; the largest R_RE is interpolated between it and the one before
let last = length(resistances) - 1
let first = last + 1
let point = last
while point >= 0
  if pm_pts[point] < 45
    let first = point
  end
  let point = point - 1
end
if first > last
  let largest_r_re_kohm = 1e-3 * resistances[last]
end
if (first > 0) and (first <= last)
  let below = resistances[first - 1]
  let largest_r_re_kohm = 1e-3 * (below + (resistances[first] - below) * (pm_pts[first - 1] - 45) / (pm_pts[first - 1] - pm_pts[first]))
end
* figures end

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
        echo the loop gain never crosses unity at one of the currents and resistances, so no figure is written
      else
        if wrong_sign > 0
          echo the loop gain is not positive at the lowest frequency in $&wrong_sign runs, so no figure is written
        else
          if first = 0
            echo the margin is under 45 degrees already at the smallest R_RE, so no figure is written
          else
            echo $&largest_r_re_kohm $&pm_1k_deg $&pm_2k_deg $&pm_5k_deg $&pm_10k_deg $&pm_20k_deg $&pm_30k_deg $&pm_50k_deg > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
          end
        end
      end
    end
  end
end
.endc
"}
