* Stand-in for Wurtrim that creeps back: the same output with a 2 us pole, which the recovery must not hide
.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
bdrive raw vss v = min(2 * v(vin, vss), 1.5)
rpole raw pole 2meg
cpole pole vss 1p
ebuffer vout vss pole vss 1
rvbp vdd vbp 10k
rvbp_low vbp vss 10k
.ends wurtrim
