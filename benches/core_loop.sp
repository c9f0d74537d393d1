* Wurtrim core alone: loop phase margin by Tian's method, with ideal bias currents and divider
* The bias and divider blocks are left out, so this row moves only with the core's devices and wiring.
* vbp and vbt come from diode copies of the bias block's reference devices fed by ideal currents, and
* the divider is two ideal 8 kOhm resistors.

.param vdd=1.8
.param vin_dc=0.2

.subckt core_loop vdd vin inn fb vout
ivbp vbp 0 10u
xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivbt vbt 0 2u
xmpt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48
xcore vdd 0 vin inn vout vbp vbt 0 0 0 0 0 0 wurtrim_core
rtop vout fb 8k
rbottom fb 0 8k
cload vout 0 2p
.ends core_loop

vsupply vdd 0 {vdd}
vsource source 0 {vin_dc}

* two equal copies share the operating point: one takes the voltage injection, one the current
rsource_v source vin_v 1k
xvoltage vdd vin_v inn_v fb_v vout_v core_loop
vprobe_v inn_v fb_v dc 0 ac 1

rsource_i source vin_i 1k
xcurrent vdd vin_i inn_i fb_i vout_i core_loop
vprobe_i inn_i fb_i dc 0 ac 0
iprobe_i 0 inn_i dc 0 ac 1

.control
foreach level 0.2 0.45
  alterparam vin_dc = $level
  reset
  ac dec 40 1k 10g
  let vf = v(fb_v)
  let vi = v(inn_v)
  let ip = i(vprobe_i)
  let loop_gain = (ip * (vi - vf) - vi) / ((2 - ip) * vi - (1 - ip) * vf)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let pm = 180 + phase_at_crossover
  let crossover_mhz = crossover / 1e6
  echo "pm_deg = $&pm"
  echo "crossover_mhz = $&crossover_mhz"
end
.endc
.end
