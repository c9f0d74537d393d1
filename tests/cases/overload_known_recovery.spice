* Stand-in for Wurtrim whose overload recovery is known: twice the input, held at 1.5 V, through a 10 ns pole
.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
bdrive raw vss v = min(2 * v(vin, vss), 1.5)
rpole raw pole 10k
cpole pole vss 1p
ebuffer vout vss pole vss 1
rvbp vdd vbp 10k
rvbp_low vbp vss 10k
.ends wurtrim
