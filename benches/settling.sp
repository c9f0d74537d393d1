* Wurtrim settling: 0.4 V to 0.9 V output step and back, gain 2 into 2 pF
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vsource source 0 pwl(0 0.2 100n 0.2 101n 0.45 400n 0.45 401n 0.2 700n 0.2)
rsource source vin 1k
xdut vdd 0 vin vout 0 0 0 0 0 0 wurtrim
cload vout 0 2p

.control
save v(vout)
tran 0.02n 700n

* final values just before the next edge
meas tran final_rise find v(vout) at=395n
meas tran final_fall find v(vout) at=695n

* last exit from a band of 0.1 % of the 0.5 V step
let band = 0.5e-3
let error_rise = abs(v(vout) - final_rise)
let error_fall = abs(v(vout) - final_fall)
meas tran exit_rise when error_rise=band cross=last from=100n to=395n
meas tran exit_fall when error_fall=band cross=last from=400n to=695n

* A step that never arrives has not settled, however still its output: both final values must lie
* within 50 mV of 0.9 V and 0.4 V, or each time reads 300 ns, the whole window.
let reached = (abs(final_rise - 0.9) lt 0.05) * (abs(final_fall - 0.4) lt 0.05)
let t_rise_ns = (exit_rise - 100n) * 1e9 * reached + 300 * (1 - reached)
let t_fall_ns = (exit_fall - 400n) * 1e9 * reached + 300 * (1 - reached)
echo "step_reached = $&reached"
echo "t_settle_ns = $&t_rise_ns"
echo "t_settle_ns = $&t_fall_ns"
echo "t_settle_rise_ns = $&t_rise_ns"
echo "t_settle_fall_ns = $&t_fall_ns"

* peak excursions past the final values
meas tran peak_rise max v(vout) from=100n to=395n
meas tran peak_fall min v(vout) from=400n to=695n
let overshoot_mv = (peak_rise - final_rise) * 1e3
let undershoot_mv = (final_fall - peak_fall) * 1e3
echo "overshoot_mv = $&overshoot_mv"
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
