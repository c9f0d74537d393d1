* wurtrim_ota: two-stage Miller OTA, PMOS input, cascoded second stage, sized by gm/ID (see size.py)

.subckt wurtrim_ota vdd vss inp inn out vbp n1 n2

* tail and input pair
* w=20 l=1 copies the vbp reference 5x for 50 uA, fingers as wide as the reference
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.480 as=3.480 pd=25.74 ps=25.74
* gm/ID 12 in the table, 14 with the n-well on vdd; L 2 for gain, no longer because of the input pole
* 16 fingers of 8.75 as drawn, four pieces of four on each side
XM1 n1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=2 nf=16 ad=20.300 as=22.837 pd=144.64 ps=162.72
* matches XM1
XM2 n2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=2 nf=16 ad=20.300 as=22.837 pd=144.64 ps=162.72

* mirror load
* LVT at gm/ID 20, so n1 sits about 0.1 V below a regular device's Vgs and the pair stays saturated at 0.2 V in
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90
* matches XM3
XM4 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90

* second stage
* LVT at the mirror's Vgs, so n2 sits level with n1; L 0.5 keeps its gate capacitance at n2 small
XM6 cas n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=40 ad=92.800 as=97.440 pd=651.60 ps=684.18
* cascode, lifts the stage's output resistance far above the divider's 16 kOhm
XM8 out vcn cas vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29.000 as=31.900 pd=205.80 ps=226.38
* w=160 l=1 copies the vbp reference 40x for 400 uA, fingers as wide as the reference
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.200 as=24.360 pd=171.60 ps=180.18

* local vbp reference
* The bias block sinks 40 uA from this diode. Its 0.4 mS holds vbp against XM7's gate-drain kick when
* the output swings, where the beta multiplier's own diode had a tenth of that and crept back for 150 ns.
XM12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.320 as=3.480 pd=17.16 ps=25.74

* cascode bias
* 10 uA copy of vbp
XM9 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
* replica of XM8 at its current density, so cas sits level with rep
XM10 vcn vcn rep vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
* In triode under XM10 with its gate on vcn, so rep is a self-cascode voltage of a few kT/q that
* follows XM6's Vdsat and keeps XM6 about 70 to 105 mV clear of it. It is a regular device like
* XM10, because an LVT one puts the gap between the two thresholds into rep and lifts it when hot.
XM11 rep vcn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* overload clamp
* Off in normal operation (vcn - n2 is 0.3 to 0.4 V), it turns on once an overload pulls n2 below about
* 0.15 V and passes n1's current into n2, so the second stage restarts from there and not from vss.
* A regular device on vcn: an LVT one leaks 130 nA at ff_hot and moves the offset by 0.5 mV.
XM13 n1 vcn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58

* Miller compensation
* 1.2 pF sets the crossover with gm1, now that the divider's Cf takes out the feedback pole; 1.1 pF
* settled faster, but the model then missed the transistors' step by up to 19 %
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=24.25 l=24.25
* about 2.1 kOhm at tt with its heads; lower than the phase margin alone asks, for 11 dB of gain margin
* and a faster tail at ss_cold
XRz n2 nz vss sky130_fd_pr__res_high_po w=1.41 l=8

.ends wurtrim_ota
