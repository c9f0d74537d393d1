* Wurtrim input-referred noise, source resistor excluded
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vsource source 0 dc 0.325 ac 1
rsource source vin 1k noisy=0
xdut vdd 0 vin vout 0 0 0 0 0 0 wurtrim
cload vout 0 2p

.control
noise v(vout) vsource lin 1 1meg 1meg
setplot noise1
let en_1mhz_nv = inoise_spectrum * 1e9
echo "en_1mhz_nv = $&en_1mhz_nv"

* the spectrum for the datasheet's curve, written into the run's folder
noise v(vout) vsource dec 10 1k 1g
* a one-point sweep leaves no integrated plot, so this spectrum is noise2
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
