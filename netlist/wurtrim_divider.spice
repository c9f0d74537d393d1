* Wurtrim feedback divider, gain 2
.subckt wurtrim_divider out fb vss
* top resistor, out to fb: w 2.85 for the ratio's matching, four units of l 16.3 for 8.0 kOhm at tt
* (each unit has its own head, so the four bodies add up to less than the 68.98 um of one resistor)
XRtop1 out top1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop2 top1 top2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop3 top2 top3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop4 top3 fb vss sky130_fd_pr__res_high_po w=2.85 l=16.3
* bottom resistor, fb to vss: the same four units, so the ratio is 2 by construction
XRbottom1 fb bottom1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRbottom4 bottom3 vss vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* feedback lead
* 0.2 pF across the top resistor matches the input pair's capacitance at fb, so the ratio holds up to
* the loop's high frequencies and the feedback pole (about 11 degrees at ff_hot) is gone
XCf fb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dummies at the ends of the row, the same size as a unit and shorted to vss
XRdummy1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRdummy2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16.3
.ends wurtrim_divider
