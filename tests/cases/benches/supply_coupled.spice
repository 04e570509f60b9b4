* stand-in potentiostat whose vout carries {coupling} of the supply signal, so psrr_db is
* -20 log10({coupling}) by hand
.subckt potentiostat vdd vss re ce iout vout
bce ce vss v = 0.7 + 1e4 * (0.7 - v(re, vss))
rout iout vout 1
eout vout vss vdd vss {coupling}
.ends
