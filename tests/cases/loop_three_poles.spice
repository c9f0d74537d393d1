* Stand-in blocks for the loop benches: a core of gain 4 with three equal poles at 10 MHz and a divider
* of two equal resistors, so that the loop gain is 2 / (1 + s / wp)^3
.subckt wurtrim_bias vdd vss vbp vbt
rvbp vbp vss 10k
rvbt vbt vss 10k
.ends wurtrim_bias

.subckt wurtrim_core vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0
egain first vss inp inn 4
rfirst first pole1 1k
cfirst pole1 vss 15.9155p
ebuffer1 second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 15.9155p
ebuffer2 third vss pole2 vss 1
rthird third pole3 1k
cthird pole3 vss 15.9155p
eout out vss pole3 vss 1
.ends wurtrim_core

.subckt wurtrim_divider out fb vss
rtop out fb 10k
rbottom fb vss 10k
.ends wurtrim_divider

.subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0
xbias vdd vss vbp vbt wurtrim_bias
xcore vdd vss vin fb vout vbp vbt trim5 trim4 trim3 trim2 trim1 trim0 wurtrim_core
xdivider vout fb vss wurtrim_divider
.ends wurtrim
