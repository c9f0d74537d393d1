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

The figures below are from `make crossings` at commit e39ba5a, with the core as its drawn layout
extracted by Magic (capacitance only) and the bias block and divider as schematics. A range is the
spread over the bench's own cases (rising and falling step, outputs of 0.4 V and 0.9 V, or the two
signs of the DAC). signoff reported no row missed at any crossing.

| Crossing | Block | Figure | Value |
|---|---|---|---|
| ss_cold_1v62 | bias | powerup.t_bias_us | 0 |
| ss_cold_1v62 | bias | powerup.bias_vbp_ua | 6.917 |
| ss_cold_1v62 | OTA | stability.pm_deg | 74.47 to 75.22 |
| ss_cold_1v62 | OTA | stability.crossover_mhz | 15.92 to 16.8 |
| ss_cold_1v62 | OTA | openloop.dc_gain_db | 70.47 |
| ss_cold_1v62 | whole circuit | settling.t_settle_ns | 58.93 to 66.23 |
| ss_cold_1v62 | whole circuit | settling.undershoot_mv | 0.0508 |
| ss_cold_1v62 | trim DAC | trim_range.range_mv | 18.58 to 18.71 |
| ss_cold_1v62 | whole circuit | supply.idd_ma | 0.3332 |
| ff_hot_1v62 | bias | powerup.t_bias_us | 0 |
| ff_hot_1v62 | bias | powerup.bias_vbp_ua | 13.66 |
| ff_hot_1v62 | OTA | stability.pm_deg | 60.98 to 61.09 |
| ff_hot_1v62 | OTA | stability.crossover_mhz | 23.26 to 23.39 |
| ff_hot_1v62 | OTA | openloop.dc_gain_db | 67.54 |
| ff_hot_1v62 | whole circuit | settling.t_settle_ns | 31.37 to 35.52 |
| ff_hot_1v62 | whole circuit | settling.undershoot_mv | 34.76 |
| ff_hot_1v62 | trim DAC | trim_range.range_mv | 18.86 to 19.13 |
| ff_hot_1v62 | whole circuit | supply.idd_ma | 0.6505 |
| ss_passives_low_cold | bias | powerup.t_bias_us | 0 |
| ss_passives_low_cold | bias | powerup.bias_vbp_ua | 9.336 |
| ss_passives_low_cold | OTA | stability.pm_deg | 63.27 to 63.71 |
| ss_passives_low_cold | OTA | stability.crossover_mhz | 24.31 to 25.63 |
| ss_passives_low_cold | OTA | openloop.dc_gain_db | 70.39 |
| ss_passives_low_cold | whole circuit | settling.t_settle_ns | 26.71 to 31.79 |
| ss_passives_low_cold | whole circuit | settling.undershoot_mv | 26.81 |
| ss_passives_low_cold | trim DAC | trim_range.range_mv | 19.77 to 19.91 |
| ss_passives_low_cold | whole circuit | supply.idd_ma | 0.4496 |
| ss_passives_low_hot | bias | powerup.t_bias_us | 0 |
| ss_passives_low_hot | bias | powerup.bias_vbp_ua | 13.54 |
| ss_passives_low_hot | OTA | stability.pm_deg | 60.79 to 60.89 |
| ss_passives_low_hot | OTA | stability.crossover_mhz | 23.88 to 24.1 |
| ss_passives_low_hot | OTA | openloop.dc_gain_db | 70.59 |
| ss_passives_low_hot | whole circuit | settling.t_settle_ns | 30.81 to 34.71 |
| ss_passives_low_hot | whole circuit | settling.undershoot_mv | 37.36 |
| ss_passives_low_hot | trim DAC | trim_range.range_mv | 19.6 to 19.82 |
| ss_passives_low_hot | whole circuit | supply.idd_ma | 0.6453 |
| ff_passives_high_cold | bias | powerup.t_bias_us | 0 |
| ff_passives_high_cold | bias | powerup.bias_vbp_ua | 7.403 |
| ff_passives_high_cold | OTA | stability.pm_deg | 75.32 to 76.03 |
| ff_passives_high_cold | OTA | stability.crossover_mhz | 17.62 to 18.37 |
| ff_passives_high_cold | OTA | openloop.dc_gain_db | 71.58 |
| ff_passives_high_cold | whole circuit | settling.t_settle_ns | 57.05 to 63.44 |
| ff_passives_high_cold | whole circuit | settling.undershoot_mv | 0.0314 |
| ff_passives_high_cold | trim DAC | trim_range.range_mv | 17.62 to 17.79 |
| ff_passives_high_cold | whole circuit | supply.idd_ma | 0.3569 |
| ff_passives_high_hot | bias | powerup.t_bias_us | 0 |
| ff_passives_high_hot | bias | powerup.bias_vbp_ua | 10.5 |
| ff_passives_high_hot | OTA | stability.pm_deg | 73.28 to 73.37 |
| ff_passives_high_hot | OTA | stability.crossover_mhz | 16.94 to 17.01 |
| ff_passives_high_hot | OTA | openloop.dc_gain_db | 70.78 |
| ff_passives_high_hot | whole circuit | settling.t_settle_ns | 53.94 to 59.69 |
| ff_passives_high_hot | whole circuit | settling.undershoot_mv | 0.0132 |
| ff_passives_high_hot | trim DAC | trim_range.range_mv | 17.56 to 17.81 |
| ff_passives_high_hot | whole circuit | supply.idd_ma | 0.5026 |

The gain at ff, 105 C and 1.62 V was 47.7 dB with the first circuit, and it is the one crossing that
became a row of its own, `dc_gain_hot_low_supply` in `signoff/wurtrim.toml`, which the whole run now
holds at ff_hot with a 1.62 V supply (67.5 dB). The least phase margin is at ss transistors with low
passives and 105 C (60.8 degrees), where the low Rz gives the least phase lead, and the longest
settling is at ss_cold with 1.62 V (66.2 ns against 80 ns). The undershoot of the falling step grows
with the crossover frequency, to 37 mV at ss transistors with low passives and 105 C, and it is
inside the settling time.

The same crossings on the schematic netlists of commit 4a13adb, before the core was drawn, gave the
same picture with about one degree more phase margin (least 61.6 degrees, same crossing), settling
of at most 66.3 ns (ss_cold_1v62), undershoot of at most 30 mV, and the same gains within 0.1 dB.
