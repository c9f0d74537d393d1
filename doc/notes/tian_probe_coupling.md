# Phase margin of 1 degree from the stability bench

The first run of `benches/stability.sp` at tt (on the working tree before the first commit, 291e435;
not kept) printed a phase margin of 1 degree with the loop gain flat near 0 dB from 17 MHz to beyond
100 MHz, while the settling bench showed a clean 37 ns step. The circuit was fine and the measurement
was wrong.

## Cause

The bench runs Tian's two injections on two equal copies of the closed loop, so that both share one
operating point and one AC analysis. Both copies took their input from the same node behind one
1 kOhm source resistor. At high frequency the input pair's gate capacitance couples each copy's
injection into that shared node, and through it into the other copy, so the two measurements were no
longer independent.

## Fix

Each copy has its own 1 kOhm resistor from the ideal source (`benches/loop_probe.inc`). On that first
circuit the margin at tt became 65.0 and 66.0 degrees (the two ends of the output range), which
agreed with a separate two-run Tian measurement of the OTA on an ideal bias made while it was sized
(64.9 and 66.0 degrees); both runs were on the same uncommitted tree and were not kept. The circuit
as it stands gives 70.4 degrees at tt and 61.9 degrees at ff_hot, the least of the five corners, with
the blocks extracted (run W of the datasheet: `signoff run signoff/wurtrim.toml` at commit a5729cb).
