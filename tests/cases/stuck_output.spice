* Stand-in for Wurtrim whose output barely moves near 0.087 V, as with its bias off: a fiftieth of its
* input through a 10 ns pole
.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
bdrive raw vss v = 0.087 + 0.02 * v(vin, vss)
rpole raw pole 10k
cpole pole vss 1p
ebuffer vout vss pole vss 1
rvbp vdd vbp 10k
rvbp_low vbp vss 10k
.ends wurtrim
