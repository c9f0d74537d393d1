* Wurtrim bias: phase margin of the Vsg/R loop by Tian's method at XMB's gate
.include ../netlist/wurtrim.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vsource source 0 0.325

* two copies of the whole IP, one for each injection, each with its own source resistor
rsource_v source vin_v 1k
xvoltage vdd 0 vin_v vout_v 0 0 0 0 0 0 wurtrim
cload_v vout_v 0 2p

rsource_i source vin_i 1k
xcurrent vdd 0 vin_i vout_i 0 0 0 0 0 0 wurtrim
cload_i vout_i 0 2p

* The probe sits across the metal link RLINK between dc and XMB's gate. The voltage source sets the
* link's voltage, and with its 0 V in the current copy the link carries no AC current of its own.
vprobe_v xvoltage.xbias.mb_gate xvoltage.xbias.dc dc 0 ac 1
vprobe_i xcurrent.xbias.mb_gate xcurrent.xbias.dc dc 0 ac 0
iprobe_i 0 xcurrent.xbias.mb_gate dc 0 ac 1

.control
ac dec 40 1k 1g

* Tian's T = (Tv Ti - 1)/(Tv + Ti + 2), written without dividing by the gate's tiny current
let vf = v(xvoltage.xbias.dc)
let vi = v(xvoltage.xbias.mb_gate)
let ip = i(vprobe_i)
let loop_gain = (ip * (vi - vf) - vi) / ((2 - ip) * vi - (1 - ip) * vf)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac loop_gain_db find loop_db at=1k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
