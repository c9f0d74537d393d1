* Wurtrim model fit: a 0.15 V input step and back, for the slew limits that the model bench fits
* Run by the model bench on the transistors and on the model; the bench writes out its waveform.
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vsource source 0 pwl(0 0.25 20n 0.25 21n 0.40 170n 0.40 171n 0.25 320n 0.25)
rsource source vin 1k
xdut vdd 0 vin vout 0 0 0 0 0 0 wurtrim
cload vout 0 2p

.control
save v(vout)
tran 0.02n 320n
.endc
.end
