* stand-in potentiostat that holds RE near 0.7 V and copies the counter current to iout with a gain
* of {gain}, adding {extra} of its own, so the dummy cell's offset_na is 1e9 x ({extra} + ({gain} - 1) x V(RE) / R_WE)
.subckt potentiostat vdd vss re ce iout vout
bce drive vss v = 0.7 + 1e4 * (0.7 - v(re, vss))
vsense drive ce 0
fout vss iout vsense {gain}
iextra vss iout {extra}
rload vout vss 10k
rsupply vdd vss 1meg
.ends
