* Wurtrim supply rejection at 1 MHz, output-referred
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 dc {vdd} ac 1
vsource source 0 0.325
rsource source vin 1k
xdut vdd 0 vin vout 0 0 0 0 0 0 wurtrim
cload vout 0 2p

.control
ac lin 1 1meg 1meg
let psrr_1mhz_db = -vdb(vout)
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* the curve for the datasheet, written into the run's folder
ac dec 10 1k 1g
let psrr_db = -vdb(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_db
.endc
.end
