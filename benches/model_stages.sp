* Wurtrim model fit: the core's stages, by DC sweeps and AC admittances at the closed loop's operating point
* Run by the model bench on the blocks' transistors. The core's inner nets are reached by their flattened
* names, which the bench renames for an extracted core (xota.tail becomes xota_tail).
.include ../netlist/wurtrim.spice

.param vdd=1.8
* the closed loop's operating point, which the model bench reads from model_fit.sp and writes in here
.param v_inp=0.325 v_inn=0.325 v_tail=0.9 v_n1=0.45 v_n2=0.45 v_nz=0.45 v_out=0.65 v_vbp=0.8 v_vcn=0.9 v_cas=0.2

* the core with vbt from its own bias block, and its inner nets brought out through wires
.subckt held_core vdd inp inn tail n1 n2 nz out vbp vcn cas
xbias vdd 0 vbp_bias vbt wurtrim_bias
xcore vdd 0 inp inn out vbp vbt 0 0 0 0 0 0 wurtrim_core
vtail xcore.xota.tail tail 0
vn1 xcore.n1 n1 0
vn2 xcore.n2 n2 0
vnz xcore.xota.nz nz 0
vvcn xcore.xota.vcn vcn 0
vcas xcore.xota.cas cas 0
.ends held_core

vsupply vdd 0 {vdd}

* p, m, s, k, j: the pair (inp swept), the mirror (n1), the second stage (n2), its cascode (cas, with n2 at 0 V)
* and the second stage down to triode (cas again, with n2 at its operating point)
* The sweeps are slow ramps in one transient, because a DC sweep of these copies falls back to gmin
* stepping at every point in ngspice's compatibility mode for the kit. A ramp of 40 us moves the held
* nets' capacitances by well under 0.1 % of the stage currents.
xp vdd inp_p inn_p tail_p n1_p n2_p nz_p out_p vbp_p vcn_p cas_p held_core
vinp_p inp_p 0 pwl(0 {v_inp - 0.6} 40u {v_inp + 0.6})
vinn_p inn_p 0 {v_inn}
vn1_p n1_p 0 {v_n1}
vn2_p n2_p 0 {v_n2}
vout_p out_p 0 {v_out}
vvbp_p vbp_p 0 {v_vbp}

xm vdd inp_m inn_m tail_m n1_m n2_m nz_m out_m vbp_m vcn_m cas_m held_core
vinp_m inp_m 0 {v_inp}
vinn_m inn_m 0 {v_inn}
vn1_m n1_m 0 pwl(0 0 40u {v_n1 + 0.25})
vn2_m n2_m 0 {v_n2}
vout_m out_m 0 {v_out}
vvbp_m vbp_m 0 {v_vbp}

xs vdd inp_s inn_s tail_s n1_s n2_s nz_s out_s vbp_s vcn_s cas_s held_core
vinp_s inp_s 0 {v_inp}
vinn_s inn_s 0 {v_inn}
vn1_s n1_s 0 {v_n1}
vn2_s n2_s 0 pwl(0 0 40u {v_n2 + 0.3})
vout_s out_s 0 {v_out}
vvbp_s vbp_s 0 {v_vbp}
vvcn_s vcn_s 0 {v_vcn}
vcas_s cas_s 0 {v_cas}

xk vdd inp_k inn_k tail_k n1_k n2_k nz_k out_k vbp_k vcn_k cas_k held_core
vinp_k inp_k 0 {v_inp}
vinn_k inn_k 0 {v_inn}
vn1_k n1_k 0 {v_n1}
vn2_k n2_k 0 0
vout_k out_k 0 {v_out}
vvbp_k vbp_k 0 {v_vbp}
vvcn_k vcn_k 0 {v_vcn}
vcas_k cas_k 0 pwl(0 0 40u {v_vcn - 0.2})

xj vdd inp_j inn_j tail_j n1_j n2_j nz_j out_j vbp_j vcn_j cas_j held_core
vinp_j inp_j 0 {v_inp}
vinn_j inn_j 0 {v_inn}
vn1_j n1_j 0 {v_n1}
vn2_j n2_j 0 {v_n2}
vout_j out_j 0 {v_out}
vvbp_j vbp_j 0 {v_vbp}
vvcn_j vcn_j 0 {v_vcn}
vcas_j cas_j 0 pwl(0 0 40u {v_vcn - 0.2})

* a: every net held at its operating point, one copy for each net that the AC drive moves
.subckt held_net vdd params: d_inp=0 d_inn=0 d_tail=0 d_n1=0 d_n2=0 d_nz=0 d_out=0 d_vbp=0 d_vcn=0 d_cas=0
xcore vdd inp inn tail n1 n2 nz out vbp vcn cas held_core
vinp inp 0 dc {v_inp} ac {d_inp}
vinn inn 0 dc {v_inn} ac {d_inn}
vtail tail 0 dc {v_tail} ac {d_tail}
vn1 n1 0 dc {v_n1} ac {d_n1}
vn2 n2 0 dc {v_n2} ac {d_n2}
vnz nz 0 dc {v_nz} ac {d_nz}
vout out 0 dc {v_out} ac {d_out}
vvbp vbp 0 dc {v_vbp} ac {d_vbp}
vvcn vcn 0 dc {v_vcn} ac {d_vcn}
vcas cas 0 dc {v_cas} ac {d_cas}
.ends held_net

xa_inp vdd held_net d_inp=1
xa_inn vdd held_net d_inn=1
xa_tail vdd held_net d_tail=1
xa_n1 vdd held_net d_n1=1
xa_n2 vdd held_net d_n2=1
xa_nz vdd held_net d_nz=1
xa_out vdd held_net d_out=1
xa_vbp vdd held_net d_vbp=1
xa_vcn vdd held_net d_vcn=1
xa_cas vdd held_net d_cas=1

* w: the pair switched, inp 0.3 V above its operating point so that XM2 is off and XM1 carries the tail;
* tail is free at DC and held for AC by a large capacitor, through a source that reads its current
.subckt switched_net vdd params: d_inp=0 d_inn=0
xcore vdd inp inn tail n1 n2 nz out vbp vcn cas held_core
vinp inp 0 dc {v_inp + 0.3} ac {d_inp}
vinn inn 0 dc {v_inn} ac {d_inn}
vtail tail hold 0
chold hold 0 1n
vn1 n1 0 {v_n1}
vn2 n2 0 {v_n2}
vnz nz 0 {v_nz}
vout out 0 {v_out}
vvbp vbp 0 {v_vbp}
vvcn vcn 0 {v_vcn}
vcas cas 0 {v_cas}
.ends switched_net

xw_inp vdd switched_net d_inp=1
xw_inn vdd switched_net d_inn=1

.control
set wr_singlescale
set wr_vecnames
tran 100n 40u
wrdata stages_sweep.txt v(inp_p) i(vn1_p) i(vn2_p) v(tail_p) v(n1_m) i(vn1_m) i(vn2_m) i(vvbp_m) v(n2_s) i(vout_s) i(vcas_s) v(cas_k) i(vcas_k) i(vout_k) i(vcas_j)
let switched_tail = v(xw_inp.tail)[0]
print switched_tail

* held nets at the operating point, for the admittances
ac dec 20 100k 1g
wrdata stages_ac.txt i(v.xa_inp.vinp) i(v.xa_inp.vinn) i(v.xa_inp.vtail) i(v.xa_inp.vn1) i(v.xa_inp.vn2) i(v.xa_inp.vnz) i(v.xa_inp.vout) i(v.xa_inp.vvbp) i(v.xa_inp.vvcn) i(v.xa_inp.vcas) i(v.xa_inn.vinp) i(v.xa_inn.vinn) i(v.xa_inn.vtail) i(v.xa_inn.vn1) i(v.xa_inn.vn2) i(v.xa_inn.vnz) i(v.xa_inn.vout) i(v.xa_inn.vvbp) i(v.xa_inn.vvcn) i(v.xa_inn.vcas) i(v.xa_tail.vinp) i(v.xa_tail.vinn) i(v.xa_tail.vtail) i(v.xa_tail.vn1) i(v.xa_tail.vn2) i(v.xa_tail.vnz) i(v.xa_tail.vout) i(v.xa_tail.vvbp) i(v.xa_tail.vvcn) i(v.xa_tail.vcas) i(v.xa_n1.vinp) i(v.xa_n1.vinn) i(v.xa_n1.vtail) i(v.xa_n1.vn1) i(v.xa_n1.vn2) i(v.xa_n1.vnz) i(v.xa_n1.vout) i(v.xa_n1.vvbp) i(v.xa_n1.vvcn) i(v.xa_n1.vcas) i(v.xa_n2.vinp) i(v.xa_n2.vinn) i(v.xa_n2.vtail) i(v.xa_n2.vn1) i(v.xa_n2.vn2) i(v.xa_n2.vnz) i(v.xa_n2.vout) i(v.xa_n2.vvbp) i(v.xa_n2.vvcn) i(v.xa_n2.vcas) i(v.xa_nz.vinp) i(v.xa_nz.vinn) i(v.xa_nz.vtail) i(v.xa_nz.vn1) i(v.xa_nz.vn2) i(v.xa_nz.vnz) i(v.xa_nz.vout) i(v.xa_nz.vvbp) i(v.xa_nz.vvcn) i(v.xa_nz.vcas) i(v.xa_out.vinp) i(v.xa_out.vinn) i(v.xa_out.vtail) i(v.xa_out.vn1) i(v.xa_out.vn2) i(v.xa_out.vnz) i(v.xa_out.vout) i(v.xa_out.vvbp) i(v.xa_out.vvcn) i(v.xa_out.vcas) i(v.xa_vbp.vinp) i(v.xa_vbp.vinn) i(v.xa_vbp.vtail) i(v.xa_vbp.vn1) i(v.xa_vbp.vn2) i(v.xa_vbp.vnz) i(v.xa_vbp.vout) i(v.xa_vbp.vvbp) i(v.xa_vbp.vvcn) i(v.xa_vbp.vcas) i(v.xa_vcn.vinp) i(v.xa_vcn.vinn) i(v.xa_vcn.vtail) i(v.xa_vcn.vn1) i(v.xa_vcn.vn2) i(v.xa_vcn.vnz) i(v.xa_vcn.vout) i(v.xa_vcn.vvbp) i(v.xa_vcn.vvcn) i(v.xa_vcn.vcas) i(v.xa_cas.vinp) i(v.xa_cas.vinn) i(v.xa_cas.vtail) i(v.xa_cas.vn1) i(v.xa_cas.vn2) i(v.xa_cas.vnz) i(v.xa_cas.vout) i(v.xa_cas.vvbp) i(v.xa_cas.vvcn) i(v.xa_cas.vcas) i(v.xw_inp.vtail) i(v.xw_inn.vtail) i(v.xw_inp.vinp)
.endc
.end
