v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {idle bench: no sensor current (R_WE of 1 GOhm)} -320 -260 0 0 0.3 0.3 {}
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
.control
set num_threads=1
op
* figures begin
let idd_ua = -1e6 * i(vsupply)
* figures end
echo $&idd_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
