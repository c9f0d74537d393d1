* Wurtrim whose divider has lost its bottom leg, for the tester procedure's feedback check
.include ../../netlist/wurtrim_bias.spice
.include ../../netlist/wurtrim_core.spice

.subckt wurtrim_divider out fb vss
XRtop1 out top1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop2 top1 top2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop3 top2 top3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
XRtop4 top3 fb vss sky130_fd_pr__res_high_po w=2.85 l=16.3
.ends wurtrim_divider
