* wurtrim_bias: beta-multiplier bias (a 40 uA sink for the core's vbp) and temperature-shaped trim reference (vbt)

.subckt wurtrim_bias vdd vss vbp vbt

* beta multiplier
* multiplier PMOS reference, 10 uA
XMPA vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half current, saves 5 uA
XMPB vbn vpm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID about 18, L 2 for matching
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 8x density ratio, weak inversion
XMN2 vpm vbn sb vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
* about 5.8 kOhm in five segments, sets 10 uA
* Each segment carries its own head resistance, so the five bodies total 44.95 um and not 50.
XRB1 sb rb1 vss sky130_fd_pr__res_high_po w=2.85 l=8.99
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2.85 l=8.99
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2.85 l=8.99
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=2.85 l=8.99
XRB5 rb4 vss vss sky130_fd_pr__res_high_po w=2.85 l=8.99

* core's vbp
* 15 fingers of XMN1's 8 um: 40 uA with its higher drain voltage, read as 10 uA through a w=4 copy of vbp
XMS vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64

* start-up
* The pull-ups are gated by vbn, so the keeper current almost vanishes once the loop runs.
* weak pull-up, longest L
XMPU1 pu vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stacked to halve the keeper current
XMPU2 st vbn pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outruns the pull-up at every corner
XMSN st vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* injector, small to limit the kick
XMST vpm st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Vsg/R current (CTAT)
* about 0.3 uA into the sensing device
XMI1 dc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion, Vsg sets the current
XMA dc gc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* wide for headroom at ss_cold
XMB nc mb_gate gc gc sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* loop probe point
* A 0.3 um square of metal1 between dc and XMB's gate, so that benches/bias_loop.sp can put Tian's probe
* across it on the extracted block.
RLINK dc mb_gate sky130_fd_pr__res_generic_m1 w=0.3 l=0.3
* loop compensation
* dc is the loop's only high-impedance node, so 0.1 pF there sets the crossover at gm(XMA)/C, 2.8 to 6.3 MHz,
* well below the poles at gc. Without it the schematic's loop crossed at 26 to 49 MHz with 27 to 35 degrees.
* A MIM because vdd - dc runs from 0.45 V to 1.3 V over the corners, and to vdd because dc follows it.
XCLOOP dc vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 300 kOhm in ten segments, 1.5 uA
* Nine extra heads take 8.7 um off the total body length, 291.3 um in place of 300.
XRC1 vdd rc1 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC4 rc3 rc4 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC5 rc4 rc5 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC6 rc5 rc6 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC7 rc6 rc7 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC8 rc7 rc8 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC9 rc8 rc9 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
XRC10 rc9 gc vss sky130_fd_pr__res_high_po w=0.35 l=29.13
* same density as the vbt sinks
XMNC nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* trim reference
* vbt reference, 2 uA, ten fingers each equal to one DAC unit
XMPT vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48
* PTAT share of vbt, ratio with XMSC tuned so that I_trim/gm1 of the w=140 l=2 pair holds over temperature
XMSP vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=3.65 l=2 nf=1 ad=1.059 as=1.059 pd=7.88 ps=7.88
* CTAT share of vbt, from the Vsg/R branch
XMSC vbt nc vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=2 nf=2 ad=0.8048 as=1.61 pd=6.13 ps=12.26

.ends wurtrim_bias
