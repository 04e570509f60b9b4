* stand-in potentiostat whose counter drive clamps at {clamp}: V(RE) is held at 0.7 V until
* V(CE) reaches the clamp, so the counter drop at a 20 mV fall of V(RE) is clamp - 0.68 V by hand;
* a clamp under 0.81 V leaves V(RE) more than 20 mV short already with the nominal 2.2 kOhm counter branch
.subckt potentiostat vdd vss re ce iout vout
bce ce vss v = min({clamp}, 0.7 + 1e4 * (0.7 - v(re, vss)))
rout iout vout 1
rload vout vss 10k
rsupply vdd vss 1meg
.ends
