# OTA sizing

The OTA is sized by gm/ID. `make gmid` sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt
at the five corners and at lengths from 0.25 um (0.35 um for the LVT PMOS, 0.5 um for the LVT NMOS)
to 4 um, and `make size` reads the tt tables, works out each device's width from its chosen gm/ID,
length and current, and then simulates the whole circuit (bias, core with the trim DAC, divider) in its
closed loop with the 1 kOhm source and 2 pF load.

The first stage is an LVT PMOS pair on an LVT NMOS mirror at gm/ID 20, whose low Vgs leaves the pair
its Vsd at 0.2 V in. The second stage is an LVT NMOS (xm6) at the mirror's Vgs, so n2 sits level with
n1, under a cascode (xm8) whose gate vcn is a replica of xm8 over a self-cascode device (xm11), so that
the cascode node sits a few kT/q above ground and follows xm6's own Vdsat (`doc/notes/cascode_bias.md`).
The cascode gives back the output resistance that the LVT devices lose. The vbp mirrors (xm5, xm7) have no gm/ID
of their own, since they repeat the fingers of the core's own vbp diode xm12 (four of w 4 l 1, fed 40 uA
by the bias block). The pair's table is taken with the bulk
at the source, while its n-well sits on vdd, which raises its |Vgs| by about 0.17 V and its gm/ID from
12 to about 14.

The tables below are the output of `make size` on the schematic netlists of commit 81ec056.

```
Chosen operating points (tt tables, |Vds| 0.6 V, bulk at source)
device role                            gm/ID   ID uA    W um  L um    Vgs  Vdsat  gm/gds  fT MHz
xm1    pair, gate inn                   12.0    25.0   140.0  2.00  0.555  0.123     137      48
       w=140 l=2 nf=16 ad=20.300 as=22.837 pd=144.64 ps=162.72
xm2    pair, gate inp                   12.0    25.0   140.0  2.00  0.555  0.123     137      48
       w=140 l=2 nf=16 ad=20.300 as=22.837 pd=144.64 ps=162.72
xm3    mirror diode, n1                 20.6    25.0    64.0  1.00  0.491  0.064      79     280
       w=64 l=1 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90
xm4    mirror output, n2                20.6    25.0    64.0  1.00  0.491  0.064      79     280
       w=64 l=1 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90
xm5    tail, 5 x vbp reference             -    50.0       -  1.00
xm6    second stage                     21.1   400.0   640.0  0.50  0.516  0.064      78     953
       w=640 l=0.5 nf=40 ad=92.800 as=97.440 pd=651.60 ps=684.18
xm8    second-stage cascode             16.6   400.0   200.0  0.50  0.688  0.091     111    2139
       w=200 l=0.5 nf=20 ad=29.000 as=31.900 pd=205.80 ps=226.38
xm7    second-stage source, 40 x vbp       -   400.0       -  1.00

Simulated operating points (whole circuit at tt, 0.325 V in, output 0.651 V)
device  gm/ID   ID uA    Vgs    Vds  Vdsat  gm/gds  fT MHz
xm1      14.0    25.0  0.728  0.560  0.120     131      75
xm2      14.0    25.2  0.728  0.538  0.121     129      75
xm3      20.7    25.0  0.494  0.494  0.065      87     281
xm4      20.7    25.2  0.494  0.515  0.065      88     282
xm5       7.1    50.2  1.259  0.746  0.250     185     528
xm6      21.4   365.6  0.515  0.152  0.065      28     848
xm8      17.3   365.6  0.711  0.499  0.088      93    2060
xm7       7.2   406.3  1.259  1.148  0.250     303     535

Stage gains with their real loads (divider included), lowest of 0.2 V and 0.45 V in
corner       A1 dB  A2 dB  A1+A2
tt            31.9   39.7   71.6
ss_cold       32.2   38.6   70.8
ss_hot        31.5   39.1   70.6
ff_cold       32.2   39.8   72.0
ff_hot        30.0   40.4   70.4
ff_hot_1v62   28.0   38.8   66.9

Second stage Vds - Vdsat (mV) at both ends of the output range
corner       out V   xm6   xm8
tt           0.401    81   163
tt           0.901    93   658
ss_cold      0.401    74   218
ss_cold      0.901    85   713
ss_hot       0.401    94   107
ss_hot       0.901   107   603
ff_cold      0.401    71   208
ff_cold      0.901    81   703
ff_hot       0.401    94    84
ff_hot       0.901   107   580
ff_hot_1v62  0.401    90    95
ff_hot_1v62  0.901   104   590

Headroom Vsd - Vdsat (mV)
ss_cold     0.45 V in
            xm1   650  xm2   626  xm5   161  xm6    85  xm8   713  xm7   533
ff_hot_1v62 0.2 V in, full scale into n1
            xm1   161  xm2   136  xm5   518  xm6    91  xm8   131  xm7   856
```

A1 and A2 are the small-signal stage gains from the simulated gm and gds, with the divider's
conductance at that corner in A2's load and the cascode's gain in the second stage's output
resistance. ff_hot_1v62 is the crossing of fast transistors, 105 C and a 1.62 V supply. The headroom
cases are ss_cold with 0.45 V in, and that crossing with 0.2 V in and the DAC's full scale steered into
n1, where the pair device on n2 is 136 mV clear of the edge of saturation. The second stage's table
gives xm6 and xm8 at both ends of the output range: at 0.4 V out xm6 keeps 71 mV or more above its
Vdsat and xm8 84 mV or more, both least at the fast corners.
