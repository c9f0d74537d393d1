* Stand-in for Wurtrim whose offset follows the sign pin: 5 mV at the input with sign 0, -6 mV with sign 1,
* and a 10 ns pole, so that the settling bench at the full-scale codes has known shifts and times
.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
boffset offset vss v = v(trim5, vss) > 0.5 * v(vdd, vss) ? -0.006 : 0.005
bdrive raw vss v = 2 * (v(vin, vss) - v(offset, vss))
rpole raw pole 10k
cpole pole vss 1p
ebuffer vout vss pole vss 1
.ends wurtrim
