# The limits are those of signoff/potentiostat.limits.toml, and tests/test_benches.py holds them equal.
# The tempco, margin_rre and dummy_cell entries have only a typical target of `any`, so they report
# and judge nothing. CACE judges the stretch rows too; `gamut.benches cace` gates only the binding ones.
# A bench prints each figure in the unit that its name ends with, so its spec entry carries no unit,
# because CACE would scale the limit to volts or amperes. magic_area gives the area in square metres,
# so the area's entry carries µm², written with the micro sign (U+00B5). CACE reads a Greek mu
# (U+03BC) as no prefix and would then pass any area.
# CACE's corner moves the transistors only; the sign-off's corners move the passives too.

name: potentiostat
description: Op-amp-free potentiostat and output mirror for enzyme-electrode glucose tests, after chapter 3 of the thesis "A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose Sensing"
PDK: sky130A
cace_format: 5.2

authorship:
  designer: gamut-mirror-cells
  creation_date: December 22, 2026
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  layout: build/layout/potentiostat
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  vdd:
    description: supply, 2.7 to 3.6 V
    type: power
    direction: inout
    Vmin: 2.7
    Vmax: 3.6
  vss:
    description: block ground and working electrode
    type: ground
    direction: inout
  re:
    description: reference electrode, the gate of M2
    type: signal
    direction: input
  ce:
    description: counter electrode, the source of M4
    type: signal
    direction: output
  iout:
    description: mirrored sensor current
    type: signal
    direction: output
  vout:
    description: top of RL; tied to iout for a voltage output
    type: signal
    direction: input

default_conditions:
  vdd:
    display: supply
    description: supply voltage
    unit: V
    minimum: 2.7
    typical: 3.3
    maximum: 3.6
  temperature:
    display: temperature
    description: ambient temperature
    unit: °C
    minimum: -40
    typical: 27
    maximum: 85
  corner:
    display: corner
    description: transistor corner of the kit
    typical: tt
    enumerate: [tt, ss, ff]

parameters:
  dc:
    display: dc bench
    description: sensor current from 6 to 60 uA in 7 points, R_WE set from the working node's potential at each point, iout joined to vout through a 0 V source
    spec:
      drift_mv:
        display: potential drift (mV)
        description: largest minus smallest V(RE) - V(WE) over the sweep, in mV
        maximum:
          value: 20
      gain_error_pct:
        display: gain error (%)
        description: largest |I(iout) / I(sensor) - 1| over the sweep, in percent
        maximum:
          value: 2
      potential_mv:
        display: electrode potential (mV)
        description: V(RE) - V(WE) at 30 uA, in mV; a stretch row, judged here but gating nothing
        minimum:
          value: 500
        maximum:
          value: 800
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [drift_mv, gain_error_pct, potential_mv, isense_30u_ua, iout_30u_ua, vout_30u_mv]
  idle:
    display: idle bench
    description: supply current with the cell connected and no sensor current (R_WE of 1 GOhm)
    spec:
      idd_ua:
        display: idle current (uA)
        description: current drawn from vdd, in uA
        maximum:
          value: 10
    tool:
      ngspice:
        template: idle.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
  noise:
    display: noise bench
    description: input-referred current noise from 1 Hz to 1 kHz at 6 and 60 uA, R_WE set from the working node's potential, the cell's resistors noiseless, the output current noise divided by the mirror gain at the operating point
    conditions:
      cdl_we:
        display: C_WE
        description: double-layer capacitance of the working electrode
        unit: F
        typical: 200n
    spec:
      in_rms_na:
        display: input noise (nA rms)
        description: larger of the input-referred rms noise at 6 and 60 uA over 1 Hz to 1 kHz, in nA
        maximum:
          value: 2
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [in_rms_na, in_6u_na, in_60u_na]
  loop:
    display: loop bench
    description: loop broken at the RE pin by a 0 V source, with a current source injecting into the same point; one AC run with each at 6 and at 60 uA, R_WE set from the working node's potential, combined by Middlebrook's double injection
    spec:
      pm_deg:
        display: phase margin (deg)
        description: smallest 180 + phase of the loop gain at any unity crossing, over 6 and 60 uA, in degrees
        minimum:
          value: 45
    conditions:
      cdl_we:
        display: double-layer capacitance
        description: double-layer capacitance of the working electrode
        unit: F
        typical: 200n
        enumerate: [20n, 200n, 2u]
      c_pin:
        display: pin capacitance
        description: capacitance from re and from ce to ground
        unit: F
        typical: 10p
      r_re:
        display: reference resistance
        description: resistance of the reference electrode
        unit: Ω
        typical: 5k
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        variables: [pm_deg, phase_min_deg]
  startup:
    display: start-up bench
    description: supply ramped from 0 V to vdd in 1 us and, in a second run, in 10 ms, nominal cell, no sensor current (R_WE of 1 GOhm); V(RE) is judged against an operating point at the same corner, supply and cell
    spec:
      settle_ms:
        display: start-up time (ms)
        description: larger of the two times from the end of the ramp until V(RE) stays within 10 mV of its operating-point value, in ms; a run that ends outside that band prints no figure
        maximum:
          value: 5
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: [settle_ms, settle_1us_ms, settle_10ms_ms, vre_mv]
  compliance:
    display: compliance bench
    description: at 60 uA, the counter-branch resistance raised until V(RE) - V(WE) has moved by 20 mV from its value with R_CE at 2 Ohm; a block already 20 mV off at the nominal 2 kOhm prints no figure
    spec:
      drop_v:
        display: counter-branch compliance (V)
        description: V(CE) minus the solution node at that point, across R_CE and R_S1, in V; a stretch row, judged here but gating nothing
        minimum:
          value: 0.4
    tool:
      ngspice:
        template: compliance.sch
        format: ascii
        suffix: .data
        variables: [drop_v]
  psrr:
    display: supply rejection bench
    description: a unit AC signal on the supply at 100 Hz, 60 uA, iout tied to vout
    spec:
      psrr_db:
        display: supply rejection (dB)
        description: -20 log10 of the ratio of the vout signal to the supply signal at 100 Hz, in dB; a stretch row, judged here but gating nothing
        minimum:
          value: 60
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr_db]
  mismatch:
    display: mismatch bench
    description: Monte Carlo over the kit's mismatch models at 2.7 V and the typical corner, one sample for each iteration (its seed), at 6, 30 and 60 uA; R_WE set from the working node's potential, iout joined to vout through a 0 V source
    spec:
      gain_pct:
        display: gain mismatch (%)
        description: signed gain deviation 100 x (I(iout) / I(sensor) - 1) of each sample, in percent; CACE holds every sample within the bounds, while the sign-off holds the mean plus and minus 3 sigma of 40 samples within them
        minimum:
          value: -3
        maximum:
          value: 3
    conditions:
      vdd:
        display: supply
        description: supply voltage
        unit: V
        typical: 2.7
      temperature:
        display: temperature
        description: ambient temperature
        unit: °C
        typical: 27
      corner:
        display: corner
        description: the kit's typical corner with its mismatch models
        typical: tt_mm
      isense:
        display: sensor current
        description: target of the current through R_WE
        unit: A
        typical: 6u
        enumerate: [6u, 30u, 60u]
      iterations:
        display: iterations
        description: one mismatch sample each, seeded by its number
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: mismatch.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [gain_pct, potential_mv]
  area:
    display: layout area
    description: bounding box of the potentiostat cell in the GDS that make builds, measured by Magic on the layout alone
    spec:
      area:
        display: layout area (µm²)
        description: area of the bounding box of the potentiostat cell; a stretch row, judged here but gating nothing
        unit: µm²
        maximum:
          value: 42500
    tool: magic_area
  tempco:
    display: temperature bench
    description: V(RE) - V(WE) at 30 uA, R_WE set from the working node's potential at each temperature, swept inside the deck at -40, -15, 10, 27, 60 and 85 C, iout joined to vout through a 0 V source; reported, not judged
    conditions:
      vdd:
        display: supply
        description: supply voltage
        unit: V
        typical: 3.3
      temperature:
        display: temperature
        description: the deck sweeps its own temperatures; this one is only the starting point
        unit: °C
        typical: 27
      corner:
        display: corner
        description: transistor corner of the kit
        typical: tt
        enumerate: [tt, ss, ff]
    spec:
      tc_uv_per_c:
        display: potential tempco (uV/C)
        description: least-squares slope of V(RE) - V(WE) over the six temperatures, in uV/C; reported, gating nothing
        typical:
          value: any
      potential_mv:
        display: potential at 27 C (mV)
        description: V(RE) - V(WE) at 27 C, in mV; reported, gating nothing
        typical:
          value: any
    tool:
      ngspice:
        template: tempco.sch
        format: ascii
        suffix: .data
        variables: [tc_uv_per_c, potential_mv, vre_m40_mv, vre_m15_mv, vre_10_mv, vre_27_mv, vre_60_mv, vre_85_mv]
  margin_rre:
    display: margin against R_RE bench
    description: the loop bench's double injection at the RE pin, at 6 and 60 uA, with the cell's R_RE swept inside the deck over 1, 2, 5, 10, 20, 30 and 50 kOhm; reported, not judged
    conditions:
      cdl_we:
        display: double-layer capacitance
        description: double-layer capacitance of the working electrode, the loop row's worst after extraction
        unit: F
        typical: 20n
      c_pin:
        display: pin capacitance
        description: capacitance from re and from ce to ground
        unit: F
        typical: 10p
    spec:
      largest_r_re_kohm:
        display: largest R_RE (kOhm)
        description: largest R_RE at which the smaller margin of 6 and 60 uA is still 45 degrees or more, interpolated between the two resistances around the crossing, or the largest of the sweep where it never falls under 45, in kOhm; reported, gating nothing
        typical:
          value: any
    tool:
      ngspice:
        template: margin_rre.sch
        format: ascii
        suffix: .data
        variables: [largest_r_re_kohm, pm_1k_deg, pm_2k_deg, pm_5k_deg, pm_10k_deg, pm_20k_deg, pm_30k_deg, pm_50k_deg]
  dummy_cell:
    display: dummy cell bench
    description: a cell of resistors alone, CE to RE through 10 kOhm and RE to WE through R_WE of 10 kOhm, 100 kOhm and 1 GOhm in turn, no double layer, iout joined to vout through a 0 V source; reported, not judged
    spec:
      ratio_10k:
        display: output to expected at 10 kOhm
        description: I(iout) over V(RE) / R_WE with R_WE of 10 kOhm; reported, gating nothing
        typical:
          value: any
      ratio_100k:
        display: output to expected at 100 kOhm
        description: I(iout) over V(RE) / R_WE with R_WE of 100 kOhm; reported, gating nothing
        typical:
          value: any
      iout_1g_na:
        display: output at 1 GOhm (nA)
        description: I(iout) with R_WE of 1 GOhm, in nA, the current through R_WE included; reported, gating nothing
        typical:
          value: any
      offset_na:
        display: block offset at 1 GOhm (nA)
        description: I(iout) - V(RE) / R_WE with R_WE of 1 GOhm, in nA, the block's own offset; reported, gating nothing
        typical:
          value: any
    tool:
      ngspice:
        template: dummy_cell.sch
        format: ascii
        suffix: .data
        variables: [ratio_10k, ratio_100k, iout_1g_na, offset_na, vre_10k_mv, expected_10k_ua, iout_10k_ua, vre_100k_mv, expected_100k_ua, iout_100k_ua]
