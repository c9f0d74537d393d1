* Stand-in for Wurtrim whose output does not move at all
.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
vstill vout vss 0.087
rvbp vdd vbp 10k
rvbp_low vbp vss 10k
rload vin vss 1meg
.ends wurtrim
