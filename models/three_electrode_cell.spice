* electrical equivalent of a three-electrode cell, after Figure 2-5 and Table 2-1 of the thesis
* "A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose Sensing"
* r_we sets the sensor current; a bench sets it from the V(RE) that it has just measured
* noisy=0 makes every resistor of the cell noiseless, for the front end's own noise

.subckt three_electrode_cell ce re we cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1

* counter electrode
rce ce counter {r_ce} noisy={noisy}
cce ce counter {5*cdl_we}

* solution, either side of the reference tap
rs1 counter solution {r_s1} noisy={noisy}
rs2 solution working {r_s2} noisy={noisy}

* reference electrode
rre solution re {r_re} noisy={noisy}

* working electrode
rwe working we {r_we} noisy={noisy}
cwe working we {cdl_we}

.ends three_electrode_cell
