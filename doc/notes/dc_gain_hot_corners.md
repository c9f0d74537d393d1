# Open-loop gain at the hot corners

The specification asks for 65 dB of open-loop gain at every corner. The first circuit's whole run of
`signoff run signoff/wurtrim.toml` on the schematic (commit ebf10a1) gave 66.4 dB at tt, 68.8 dB at
ss_cold and 67.9 dB at ff_cold, but 62.7 dB at ss_hot and 55.0 dB at ff_hot, each at the 0.4 V output.
At ff_hot with a 1.62 V supply (`signoff sim signoff/wurtrim.toml openloop --corner ff_hot --at
vdd=1.62`) it fell to 47.7 dB. The fourth attempt below meets the row, and the crossing is now the
project's row `dc_gain_hot_low_supply` in `signoff/wurtrim.toml`.

## Cause

At 0.2 V in, the input pair keeps only Vin + |Vgs_p| - Vgs_n across it. At the hot corners the LVT
pair's threshold falls faster than the load's, so the pair sits near the edge of saturation. At ff_hot
with a full-scale trim current into n1, `make size` shows Vsd - Vdsat of 50 mV on the pair device on
n2, where its gm/gds falls from about 110 to about 15. A1 drops to 22 dB while A2 holds at 33 dB.

## Attempts

Each attempt was simulated on the whole circuit with `gmid/size.py` and the `openloop`, `stability`
and `settling` benches at ff_cold and ff_hot.

1. Pair length. While the OTA was sized, the pair went from w 260 l 1 to w 140 l 2, which doubles
   its gm/gds at mid-range and gives today's figures. A longer pair (w 200 l 2 and more) adds input
   capacitance against the divider's 4 kOhm and cut the margin to 48 to 52 degrees.
2. LVT NMOS mirror and second stage (nfet_01v8_lvt, w 32 and w 200). The mirror's Vgs fell by 70 mV,
   but the LVT devices have half the gm/gds, so A1 + A2 fell to 63.2 dB at tt and rose only to
   58.4 dB at ff_hot. Rejected.
3. Longer second stage (M6 w 800 l 1), with and without a mirror of l 2. M6 alone raised A1 + A2 to
   67.0 dB at ss_hot and 61.2 dB at ff_hot, but the margin at ff_hot fell to 50 degrees against the
   55 degree row. With the l 2 mirror the mirror pole came down to about 30 MHz and the margin to
   42 degrees, with settling of 96 ns. Rejected.

4. A new first stage and a cascoded second stage (commit 4a13adb). The mirror load became
   nfet_01v8_lvt w 64 l 1 at gm/ID 20, so n1 sits about 0.1 V lower and the pair keeps its Vsd at
   0.2 V in. M6 became nfet_01v8_lvt w 640 l 0.5, whose Vgs at 400 uA equals the mirror's, so n2 is
   level with n1 and the systematic offset goes. The gain that LVT devices lose to their gds (attempt 2)
   comes back from a cascode, nfet_01v8 w 200 l 0.5 on a gate level of about 0.16 V above M6's Vdsat,
   made by a replica and a res_high_po resistor that tracks M6's Vdsat over temperature. `signoff sim`
   on the schematic gave 71.4 dB at tt, 70.5 dB at ss_cold, 71.1 dB at ss_hot, 71.4 dB at ff_cold,
   70.0 dB at ff_hot and 67.5 dB at ff_hot with 1.62 V, with phase margins of 62 to 77 degrees.
   `make size` shows the pair devices 139 mV and more clear of the edge of saturation at ff, 105 C and
   1.62 V with the full-scale code into n1. Accepted. On the drawn core, extracted (the whole
   `signoff run` at commit e39ba5a), the gain is 70.0 dB at ff_hot, 70.5 dB at ss_cold and 67.5 dB
   at ff_hot with 1.62 V, and the phase margin 61.3 degrees at ff_hot.
