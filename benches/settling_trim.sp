* Wurtrim settling at the trim DAC's full-scale codes, magnitude 31 of each sign
.include ../netlist/wurtrim.spice

.param vdd=1.8 sign=0 low=0.2 high=0.45

vsupply vdd 0 {vdd}
vsource source 0 pwl(0 {low} 100n {low} 101n {high} 400n {high} 401n {low} 700n {low})
rsource source vin 1k
xdut vdd 0 vin vout trim5 trim4 trim3 trim2 trim1 trim0 wurtrim
cload vout 0 2p
vtrim5 trim5 0 {sign * vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(vout)
foreach sign_bit 0 1
  * A part trimmed to this code has an offset that the code cancels. Moving the input by the code's own
  * offset, read at the tester's 0.325 V, puts the output on 0.4 V to 0.9 V as on such a part.
  alterparam sign = $sign_bit
  alterparam low = 0.325
  alterparam high = 0.325
  reset
  op
  let shift = 0.325 - v(vout) / 2
  let shift_mv = shift * 1e3
  echo "input_shift_sign{$sign_bit}_mv = $&shift_mv"
  let low_level = 0.2 + shift
  let high_level = 0.45 + shift
  alterparam low = $&low_level
  alterparam high = $&high_level
  reset

  tran 0.02n 700n
  meas tran final_rise find v(vout) at=395n
  meas tran final_fall find v(vout) at=695n
  let band = 0.5e-3
  let error_rise = abs(v(vout) - final_rise)
  let error_fall = abs(v(vout) - final_fall)
  meas tran exit_rise when error_rise=band cross=last from=100n to=395n
  meas tran exit_fall when error_fall=band cross=last from=400n to=695n
  * as in the settling bench, a step that never reaches 0.9 V and 0.4 V reads the whole 300 ns window
  let reached = (abs(final_rise - 0.9) lt 0.05) * (abs(final_fall - 0.4) lt 0.05)
  let t_rise_ns = (exit_rise - 100n) * 1e9 * reached + 300 * (1 - reached)
  let t_fall_ns = (exit_fall - 400n) * 1e9 * reached + 300 * (1 - reached)
  echo "t_settle_ns = $&t_rise_ns"
  echo "t_settle_ns = $&t_fall_ns"
  echo "t_settle_sign{$sign_bit}_rise_ns = $&t_rise_ns"
  echo "t_settle_sign{$sign_bit}_fall_ns = $&t_fall_ns"
  echo "output_low_sign{$sign_bit}_v = $&final_fall"
  echo "output_high_sign{$sign_bit}_v = $&final_rise"
end
.endc
.end
