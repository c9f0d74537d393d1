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

The figures below are from `make crossings` on the schematic netlists of commit 4a13adb (the cascoded
second stage). A range is the spread over the bench's own cases (rising and falling step, outputs of
0.4 V and 0.9 V, or the two signs of the DAC). signoff reported no row missed at any crossing.

| Crossing | Block | Figure | Value |
|---|---|---|---|
| ss_cold_1v62 | bias | powerup.t_bias_us | 0 |
| ss_cold_1v62 | bias | powerup.bias_vbp_ua | 6.917 |
| ss_cold_1v62 | OTA | stability.pm_deg | 76.09 to 76.86 |
| ss_cold_1v62 | OTA | stability.crossover_mhz | 16.86 to 17.81 |
| ss_cold_1v62 | OTA | openloop.dc_gain_db | 70.5 |
| ss_cold_1v62 | whole circuit | settling.t_settle_ns | 61.57 to 66.31 |
| ss_cold_1v62 | whole circuit | settling.undershoot_mv | 0.0211 |
| ss_cold_1v62 | trim DAC | trim_range.range_mv | 18.5 to 18.63 |
| ss_cold_1v62 | whole circuit | supply.idd_ma | 0.3351 |
| ff_hot_1v62 | bias | powerup.t_bias_us | 0 |
| ff_hot_1v62 | bias | powerup.bias_vbp_ua | 13.66 |
| ff_hot_1v62 | OTA | stability.pm_deg | 61.88 to 61.89 |
| ff_hot_1v62 | OTA | stability.crossover_mhz | 24.77 to 24.85 |
| ff_hot_1v62 | OTA | openloop.dc_gain_db | 67.53 |
| ff_hot_1v62 | whole circuit | settling.t_settle_ns | 22.27 to 29.56 |
| ff_hot_1v62 | whole circuit | settling.undershoot_mv | 27.59 |
| ff_hot_1v62 | trim DAC | trim_range.range_mv | 18.9 to 19.17 |
| ff_hot_1v62 | whole circuit | supply.idd_ma | 0.6484 |
| ss_passives_low_cold | bias | powerup.t_bias_us | 0 |
| ss_passives_low_cold | bias | powerup.bias_vbp_ua | 9.336 |
| ss_passives_low_cold | OTA | stability.pm_deg | 64.31 to 64.71 |
| ss_passives_low_cold | OTA | stability.crossover_mhz | 26.09 to 27.53 |
| ss_passives_low_cold | OTA | openloop.dc_gain_db | 70.42 |
| ss_passives_low_cold | whole circuit | settling.t_settle_ns | 32 to 34.13 |
| ss_passives_low_cold | whole circuit | settling.undershoot_mv | 18.69 |
| ss_passives_low_cold | trim DAC | trim_range.range_mv | 19.7 to 19.83 |
| ss_passives_low_cold | whole circuit | supply.idd_ma | 0.4518 |
| ss_passives_low_hot | bias | powerup.t_bias_us | 0 |
| ss_passives_low_hot | bias | powerup.bias_vbp_ua | 13.54 |
| ss_passives_low_hot | OTA | stability.pm_deg | 61.56 to 61.8 |
| ss_passives_low_hot | OTA | stability.crossover_mhz | 25.51 to 25.79 |
| ss_passives_low_hot | OTA | openloop.dc_gain_db | 70.59 |
| ss_passives_low_hot | whole circuit | settling.t_settle_ns | 22.33 to 30.24 |
| ss_passives_low_hot | whole circuit | settling.undershoot_mv | 30.07 |
| ss_passives_low_hot | trim DAC | trim_range.range_mv | 19.56 to 19.78 |
| ss_passives_low_hot | whole circuit | supply.idd_ma | 0.6474 |
| ff_passives_high_cold | bias | powerup.t_bias_us | 0 |
| ff_passives_high_cold | bias | powerup.bias_vbp_ua | 7.403 |
| ff_passives_high_cold | OTA | stability.pm_deg | 77.06 to 77.8 |
| ff_passives_high_cold | OTA | stability.crossover_mhz | 18.52 to 19.31 |
| ff_passives_high_cold | OTA | openloop.dc_gain_db | 71.5 |
| ff_passives_high_cold | whole circuit | settling.t_settle_ns | 60.16 to 63.78 |
| ff_passives_high_cold | whole circuit | settling.undershoot_mv | 0.0142 |
| ff_passives_high_cold | trim DAC | trim_range.range_mv | 17.69 to 17.86 |
| ff_passives_high_cold | whole circuit | supply.idd_ma | 0.3549 |
| ff_passives_high_hot | bias | powerup.t_bias_us | 0 |
| ff_passives_high_hot | bias | powerup.bias_vbp_ua | 10.5 |
| ff_passives_high_hot | OTA | stability.pm_deg | 74.84 to 74.97 |
| ff_passives_high_hot | OTA | stability.crossover_mhz | 17.77 to 17.9 |
| ff_passives_high_hot | OTA | openloop.dc_gain_db | 70.78 |
| ff_passives_high_hot | whole circuit | settling.t_settle_ns | 56.29 to 60.08 |
| ff_passives_high_hot | whole circuit | settling.undershoot_mv | 0.0073 |
| ff_passives_high_hot | trim DAC | trim_range.range_mv | 17.61 to 17.85 |
| ff_passives_high_hot | whole circuit | supply.idd_ma | 0.5008 |

The gain at ff, 105 C and 1.62 V was 47.7 dB with the first circuit, and it is the one crossing that
became a row of its own, `dc_gain_hot_low_supply` in `signoff/wurtrim.toml`, which the whole run now
holds at ff_hot with a 1.62 V supply. The least phase margin is at ss transistors with low passives
and 105 C (61.6 degrees), where the low Rz gives the least phase lead, and the longest settling is at
ss_cold with 1.62 V (66.3 ns against 80 ns). The undershoot of the falling step grows with the
crossover frequency, to 30 mV at ss transistors with low passives and 105 C, and it is inside the
settling time.

These are schematic figures. The crossings are not run on the extracted core.
