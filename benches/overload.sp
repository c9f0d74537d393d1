* Wurtrim overload recovery: input held at 0.9 V for 300 ns, then returned to 0.325 V
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vsource source 0 pwl(0 0.325 100n 0.325 101n 0.9 400n 0.9 401n 0.325 1500n 0.325)
rsource source vin 1k
xdut vdd 0 vin vout 0 0 0 0 0 0 wurtrim
cload vout 0 2p

.control
save v(vout) v(xdut.vbp)
tran 0.05n 1500n

* The final value is taken 1.1 us after the return, so that a bias line still creeping back shows
* up as a late exit from the band and not as a shifted final value.
meas tran final find v(vout) at=1495n
meas tran overloaded max v(vout) from=300n to=400n
meas tran vbp_final find v(xdut.vbp) at=1495n
meas tran vbp_lowest min v(xdut.vbp) from=400n to=700n

* last exit from a band of 0.5 mV (0.1 % of the specification's step) after the input returns
let error = abs(v(vout) - final)
meas tran exit when error=0.5e-3 cross=last from=401n to=1495n
* an output that does not come back to about 0.65 V has not recovered: it reads the whole 1.1 us
let returned = abs(final - 0.65) lt 0.05
let t_recover_ns = (exit - 400n) * 1e9 * returned + 1100 * (1 - returned)
let vbp_kick_mv = (vbp_final - vbp_lowest) * 1e3
echo "t_recover_ns = $&t_recover_ns"
echo "output_overloaded_v = $&overloaded"
echo "output_final_v = $&final"
echo "vbp_kick_mv = $&vbp_kick_mv"
.endc
.end
