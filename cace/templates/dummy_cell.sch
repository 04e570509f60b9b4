v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dummy cell: resistors alone, R_WE of 10 kOhm, 100 kOhm and 1 GOhm} -320 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 600 0 0 0 {name=vwe value=0 savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=we}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=0}
C {capa.sym} -200 200 0 0 {name=cre value=10p m=1}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=re}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=0}
C {capa.sym} -100 200 0 0 {name=cce value=10p m=1}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=ce}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {res.sym} 400 0 0 0 {name=rce value=10k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=ce}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=re}
C {res.sym} 500 0 0 0 {name=rwe value=10k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=re}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=we}
C {code_shown.sym} 0 140 0 0 {name=control only_toplevel=false value="
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.control
set num_threads=1
compose loads values 10k 100k 1G
let npts = length(loads)
let vre_pts = vector(npts)
let iout_pts = vector(npts)
let rwe_pts = vector(npts)
* every scalar is made here, in the constant plot, so that it outlives the operating points
let k = 0
let load = 0
while k < npts
  let load = loads[k]
  alter rwe = $&load
  op
  let vre_pts[k] = v(re) - v(we)
  let iout_pts[k] = i(viout)
  let rwe_pts[k] = @rwe[resistance]
  let k = k + 1
end
setplot const
* figures begin
* R_WE is read back from the run, not taken from the list of loads
let expected_pts = vre_pts / rwe_pts
let vre_10k_mv = 1e3 * vre_pts[0]
let expected_10k_ua = 1e6 * expected_pts[0]
let iout_10k_ua = 1e6 * iout_pts[0]
let ratio_10k = iout_pts[0] / expected_pts[0]
let vre_100k_mv = 1e3 * vre_pts[1]
let expected_100k_ua = 1e6 * expected_pts[1]
let iout_100k_ua = 1e6 * iout_pts[1]
let ratio_100k = iout_pts[1] / expected_pts[1]
let iout_1g_na = 1e9 * iout_pts[2]
let offset_na = 1e9 * (iout_pts[2] - expected_pts[2])
* figures end
echo $&ratio_10k $&ratio_100k $&iout_1g_na $&offset_na $&vre_10k_mv $&expected_10k_ua $&iout_10k_ua $&vre_100k_mv $&expected_100k_ua $&iout_100k_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
