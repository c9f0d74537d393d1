# Crossings

The five corners of the specification pair slow transistors with low supply and high passives, and fast
transistors with high supply and low passives. A chip can also see the other pairings, so each block's
shortest benches were run once at six crossings. `make crossings` writes a configuration with these
corners under `build/crossings/`, holds every row of the specification and of `signoff/wurtrim.toml`
at them (except rows tied to their own corners or samples), and runs `signoff sim` bench by bench.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v62 | ss | 1.62 V | -40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low |
| ss_passives_low_cold | ss | 1.62 V | -40 C | low |
| ss_passives_low_hot | ss | 1.62 V | 105 C | low |
| ff_passives_high_cold | ff | 1.98 V | -40 C | high |
| ff_passives_high_hot | ff | 1.98 V | 105 C | high |

## Results

The figures below are from `make crossings` at commit e3f0be1 (10 minutes on 8 cores), with the bias
block, the core and the divider each as its drawn layout extracted by Magic (capacitance only). A range
is the spread over the bench's own cases (rising and falling step, outputs of 0.4 V and 0.9 V, or the
two signs of the DAC). signoff reported no row missed at any crossing.

| Crossing | Block | Figure | Value |
|---|---|---|---|
| ss_cold_1v62 | bias | powerup.t_bias_us | 0 |
| ss_cold_1v62 | bias | powerup.bias_vbp_ua | 6.88 |
| ss_cold_1v62 | OTA | stability.pm_deg | 75.95 to 76.87 |
| ss_cold_1v62 | OTA | stability.crossover_mhz | 15.94 to 16.89 |
| ss_cold_1v62 | OTA | openloop.dc_gain_db | 70.42 |
| ss_cold_1v62 | whole circuit | settling.t_settle_ns | 59.78 to 66.75 |
| ss_cold_1v62 | whole circuit | settling.undershoot_mv | 0.1291 |
| ss_cold_1v62 | trim DAC | trim_range.range_mv | 19.3 to 19.43 |
| ss_cold_1v62 | whole circuit | supply.idd_ma | 0.3317 |
| ff_hot_1v62 | bias | powerup.t_bias_us | 0 |
| ff_hot_1v62 | bias | powerup.bias_vbp_ua | 13.72 |
| ff_hot_1v62 | OTA | stability.pm_deg | 61.91 to 61.99 |
| ff_hot_1v62 | OTA | stability.crossover_mhz | 23.79 to 24.05 |
| ff_hot_1v62 | OTA | openloop.dc_gain_db | 67.49 |
| ff_hot_1v62 | whole circuit | settling.t_settle_ns | 24.75 to 32.01 |
| ff_hot_1v62 | whole circuit | settling.undershoot_mv | 28.47 |
| ff_hot_1v62 | trim DAC | trim_range.range_mv | 18.32 to 18.58 |
| ff_hot_1v62 | whole circuit | supply.idd_ma | 0.6535 |
| ss_passives_low_cold | bias | powerup.t_bias_us | 0 |
| ss_passives_low_cold | bias | powerup.bias_vbp_ua | 9.255 |
| ss_passives_low_cold | OTA | stability.pm_deg | 65.17 to 65.78 |
| ss_passives_low_cold | OTA | stability.crossover_mhz | 24.45 to 25.95 |
| ss_passives_low_cold | OTA | openloop.dc_gain_db | 70.38 |
| ss_passives_low_cold | whole circuit | settling.t_settle_ns | 32.83 to 36.5 |
| ss_passives_low_cold | whole circuit | settling.undershoot_mv | 14.84 |
| ss_passives_low_cold | trim DAC | trim_range.range_mv | 20.45 to 20.59 |
| ss_passives_low_cold | whole circuit | supply.idd_ma | 0.446 |
| ss_passives_low_hot | bias | powerup.t_bias_us | 0 |
| ss_passives_low_hot | bias | powerup.bias_vbp_ua | 13.53 |
| ss_passives_low_hot | OTA | stability.pm_deg | 62.06 to 62.35 |
| ss_passives_low_hot | OTA | stability.crossover_mhz | 24.15 to 24.65 |
| ss_passives_low_hot | OTA | openloop.dc_gain_db | 70.58 |
| ss_passives_low_hot | whole circuit | settling.t_settle_ns | 24.29 to 31.47 |
| ss_passives_low_hot | whole circuit | settling.undershoot_mv | 25.5 |
| ss_passives_low_hot | trim DAC | trim_range.range_mv | 20.14 to 20.37 |
| ss_passives_low_hot | whole circuit | supply.idd_ma | 0.645 |
| ff_passives_high_cold | bias | powerup.t_bias_us | 0 |
| ff_passives_high_cold | bias | powerup.bias_vbp_ua | 7.426 |
| ff_passives_high_cold | OTA | stability.pm_deg | 76.34 to 76.98 |
| ff_passives_high_cold | OTA | stability.crossover_mhz | 17.86 to 18.72 |
| ff_passives_high_cold | OTA | openloop.dc_gain_db | 71.46 |
| ff_passives_high_cold | whole circuit | settling.t_settle_ns | 56.27 to 63.29 |
| ff_passives_high_cold | whole circuit | settling.undershoot_mv | 0.1123 |
| ff_passives_high_cold | trim DAC | trim_range.range_mv | 16.96 to 17.13 |
| ff_passives_high_cold | whole circuit | supply.idd_ma | 0.3578 |
| ff_passives_high_hot | bias | powerup.t_bias_us | 0 |
| ff_passives_high_hot | bias | powerup.bias_vbp_ua | 10.58 |
| ff_passives_high_hot | OTA | stability.pm_deg | 74.16 to 74.21 |
| ff_passives_high_hot | OTA | stability.crossover_mhz | 17.23 to 17.57 |
| ff_passives_high_hot | OTA | openloop.dc_gain_db | 70.67 |
| ff_passives_high_hot | whole circuit | settling.t_settle_ns | 54.87 to 59.24 |
| ff_passives_high_hot | whole circuit | settling.undershoot_mv | 0.0762 |
| ff_passives_high_hot | trim DAC | trim_range.range_mv | 17.01 to 17.25 |
| ff_passives_high_hot | whole circuit | supply.idd_ma | 0.5063 |

Rows that signoff reported missed:

- none

The gain at ff, 105 C and 1.62 V was 47.7 dB with the first circuit, and it is the one crossing that
became a row of its own, `dc_gain_hot_low_supply` in `signoff/wurtrim.toml`, which the whole run now
holds at ff_hot with a 1.62 V supply (67.5 dB). The least phase margin is at ff transistors, 105 C and
1.62 V (61.9 degrees), beside ss transistors with low passives at 105 C (62.1 degrees), where the low
Rz gives the least phase lead. The longest settling is at ss_cold with 1.62 V (66.8 ns against 80 ns),
and the largest supply current at ff, 105 C and 1.62 V (0.654 mA). The undershoot of the falling step
grows with the crossover frequency and the cascode gate's kick, to 28 mV at ff, 105 C and 1.62 V, and
it is inside the settling time.

On the state that landed in commit dfad63b, with the bias block and the divider as schematics, the same crossings gave 61.8
degrees at ff, 105 C and 1.62 V, settling of at most 65.9 ns (ss_cold_1v62) and 0.651 mA.

At commit e39ba5a, before the cascode bias and the mirror were redrawn, the same crossings gave the
least phase margin at ss transistors with low passives and 105 C (60.8 degrees), settling of at most
66.2 ns (ss_cold_1v62) and undershoot of up to 37 mV. On the schematic netlists of commit 4a13adb,
before the core was drawn, they gave about one degree more phase margin and the same gains within
0.1 dB.
