* Wurtrim loop phase and gain margins by Tian's method, at both ends of the output range
.include ../netlist/wurtrim.spice
.include loop_probe.inc

.param vdd=1.8

.control
foreach level 0.2 0.45
  alterparam vin_dc = $level
  reset
  ac dec 40 1k 10g
  * Tian's T = (Tv Ti - 1)/(Tv + Ti + 2), written without dividing by the gate's tiny current
  let vf = v(fb_v)
  let vi = v(inn_v)
  let ip = i(vprobe_i)
  let loop_gain = (ip * (vi - vf) - vi) / ((2 - ip) * vi - (1 - ip) * vf)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  meas ac phase_crossover when loop_phase=-180 fall=1
  meas ac gain_at_phase_crossover find loop_db at=phase_crossover
  let pm = 180 + phase_at_crossover
  let gain_margin = -gain_at_phase_crossover
  let crossover_mhz = crossover / 1e6
  let phase_crossover_mhz = phase_crossover / 1e6
  echo "pm_deg = $&pm"
  echo "crossover_mhz = $&crossover_mhz"
  echo "gain_margin_db = $&gain_margin"
  echo "phase_crossover_mhz = $&phase_crossover_mhz"
end
.endc
.end
