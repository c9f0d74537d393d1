"""The model's element values, read from benches/model_stages.sp run on the core's transistors.

Each value comes from the admittance between two held nets at the loop's crossover, or from a DC sweep
of one stage; the names are the parameters of model/wurtrim_core.va. Y[a, b] is the current pushed into
net a per volt of AC on net b, so a capacitor C between a and b reads -C there, and a device that pulls
current out of a as b rises reads +gm.
"""

import math

import numpy as np

from . import measure
from .kit import SimulationError

NETS = ("inp", "inn", "tail", "n1", "n2", "nz", "out", "vbp", "vcn", "cas")
# the swept current's range that each law is fitted over, in multiples of its operating current
PAIR_RANGE, MIRROR_RANGE, STAGE_RANGE = 1.5, 3.0, 4.0
# how far the switched copy lifts inp above its operating point, as in benches/model_stages.sp
SWITCH = 0.3


class Reading:
    """Conductance G between two nets at the sweep's lowest frequency, where it sets the DC gain, and
    capacitance C at the sweep point nearest a frequency (the loop's crossover), where it sets the loop."""

    def __init__(self, frequency, matrix, point):
        self.index = nearest(frequency, point)
        self.omega = 2 * math.pi * frequency[self.index]
        self.low = matrix[0]
        self.matrix = matrix[self.index]

    def g(self, row, column):
        return self.low[NETS.index(row), NETS.index(column)].real

    def c(self, row, column):
        return self.matrix[NETS.index(row), NETS.index(column)].imag / self.omega


def nearest(frequency, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise SimulationError(f"{point:g} Hz lies outside the admittance sweep")
    return int(np.argmin(np.abs(np.log(frequency / point))))


def positive(name, value):
    """A capacitance or lag that came out negative by more than its reading's noise is a broken reading."""
    if value < (-1e-15 if name.startswith("c") else -1e-12):
        raise SimulationError(f"the stage reading gives {name} = {value:.4g}, below zero")
    return max(value, 0.0)


def small_signal(reading, op):
    """Every linear element, and the small-signal slopes that the laws must pass through."""
    r = reading
    p = {"vbp0": op["vbp"], "vout0": op["out"], "vcn0": op["vcn"], "cas0": op["cas"]}

    # Miller compensation
    p["rz"] = -1 / r.g("nz", "n2")
    p["cc"] = -r.c("nz", "out")
    p["c_nz"] = r.c("nz", "nz") - p["cc"]

    # input pair, both sides averaged
    p["c_inputs"] = -(r.c("inp", "inn") + r.c("inn", "inp")) / 2
    p["cgs_pair"] = -(r.c("inp", "tail") + r.c("inn", "tail")) / 2
    p["cgd_pair"] = -(r.c("inp", "n2") + r.c("inn", "n1")) / 2
    p["cgb_pair"] = (r.c("inp", "inp") + r.c("inn", "inn")) / 2 - p["cgs_pair"] - p["cgd_pair"] - p["c_inputs"]
    gm_pair = (r.g("n2", "inp") + r.g("n1", "inn")) / 2
    p["eta_pair"] = -(r.g("n2", "tail") + r.g("n1", "tail")) / 2 / gm_pair - 1
    # the drain current lags the gate: -C(drain, gate) beyond the gate-drain capacitor is gm tau
    p["tau_pair"] = (-(r.c("n2", "inp") + r.c("n1", "inn")) / 2 - p["cgd_pair"]) / gm_pair
    p["c_tail"] = r.c("tail", "tail") - 2 * p["cgs_pair"] + 2 * (1 + p["eta_pair"]) * gm_pair * p["tau_pair"]
    p["gm_tail"] = r.g("tail", "vbp")

    # mirror and the first stage's output
    p["c_n1n2"] = -r.c("n1", "n2")
    p["g_n2"] = r.g("n2", "n2") - 1 / p["rz"]
    gm3 = r.g("n1", "n1")
    gm4 = r.g("n2", "n1") + p["g_n2"]
    p["ratio_mirror"] = gm4 / gm3
    p["tau_mirror"] = (-r.c("n2", "n1") - p["c_n1n2"]) / gm4
    p["c_n1"] = r.c("n1", "n1") - p["c_n1n2"] - p["cgd_pair"]
    p["c_n2cas"] = -r.c("n2", "cas")
    p["c_n2"] = r.c("n2", "n2") - p["c_n1n2"] - p["cgd_pair"] - p["c_n2cas"]

    # second stage and its cascode
    gm6 = r.g("cas", "n2")
    gm8 = r.g("out", "vcn")
    p["tau_stage"] = (-r.c("cas", "n2") - p["c_n2cas"]) / gm6
    p["g_cascode"] = -r.g("cas", "out")
    p["eta_cascode"] = (-r.g("out", "cas") - p["g_cascode"]) / gm8 - 1
    gds6 = r.g("cas", "cas") + r.g("out", "cas")
    p["c_vcncas"] = -r.c("vcn", "cas")
    p["c_outvcn"] = -r.c("vcn", "out")
    p["c_outcas"] = -r.c("cas", "out")
    p["c_cas"] = r.c("cas", "cas") - p["c_n2cas"] - p["c_vcncas"] - p["c_outcas"]
    p["gm_source"] = r.g("out", "vbp")
    p["g_out"] = r.g("out", "out") - p["g_cascode"]
    p["c_outvbp"] = -r.c("vbp", "out")
    p["cx_outvbp"] = r.c("out", "vbp") + p["c_outvbp"]
    p["c_out"] = r.c("out", "out") - p["cc"] - p["c_outvbp"] - p["c_outvcn"] - p["c_outcas"]
    p["c_vbp"] = r.c("vbp", "vbp") - p["c_outvbp"]
    p["g_vbp"] = r.g("vbp", "vbp")
    p["g_vcn"] = r.g("vcn", "vcn")
    p["gm_vcn"] = r.g("vcn", "vbp")
    p["c_vcn"] = r.c("vcn", "vcn") - p["c_vcncas"] - p["c_outvcn"]

    for name in p:
        if name.startswith(("c_", "cg", "cc", "tau", "g_", "eta")):
            p[name] = positive(name, p[name])
    return p, {"gm_pair": gm_pair, "gm_mirror": gm3, "gm_stage": gm6, "gm_cascode": gm8, "gds_stage": gds6}


def laws(sweep, op, vdd, p, slopes):
    """The large-signal laws and the stage currents, from the DC sweeps of the held copies.

    ngspice reports a holding source's current as flowing into the source, which is what the core's devices
    push into the held net beyond what they take out of it.
    """
    try:
        held_n1, held_n2 = sweep["i(vn1_p)"], sweep["i(vn2_p)"]
        # with inp far below inn, XM1 is off and n1's hold supplies XM3's whole operating current; far above,
        # XM2 is off and n2's hold supplies XM4's
        i1_op, i2_op = -held_n1[0], -held_n2[-1]
        i1, i2 = i1_op + held_n1, i2_op + held_n2
        tail = sweep["v(tail_p)"]
        body = p["eta_pair"] * (tail - vdd)
        vsg = np.concatenate([tail - op["inn"] + body, tail - sweep["v(inp_p)"] + body])
        vsg_op = op["tail"] - op["inp"] + p["eta_pair"] * (op["tail"] - vdd)
        pair = measure.fit_ekv(vsg, np.concatenate([i1, i2]), vsg_op, i2_op, slopes["gm_pair"], PAIR_RANGE)

        i3 = i1_op - sweep["i(vn1_m)"]
        mirror = measure.fit_ekv(sweep["v(n1_m)"], i3, op["n1"], i1_op, slopes["gm_mirror"], MIRROR_RANGE)

        # with n2 at 0 V XM6 is off, so cas's hold carries XM8's whole operating current
        held_cas = sweep["i(vcas_s)"]
        i8_op = held_cas[0]
        i6 = i8_op - held_cas
        i6_op = float(np.interp(op["n2"], sweep["v(n2_s)"], i6))
        stage = measure.fit_ekv(sweep["v(n2_s)"], i6, op["n2"], i6_op, slopes["gm_stage"], STAGE_RANGE)
        i_source = i8_op + sweep["i(vout_s)"][0]
        # vbp's hold takes what XM12 passes into it from vdd
        i_vbp = float(sweep["i(vvbp_m)"][0])

        i8 = sweep["i(vcas_k)"]
        vgs8 = op["vcn"] - (1 + p["eta_cascode"]) * sweep["v(cas_k)"]
        vgs8_op = op["vcn"] - (1 + p["eta_cascode"]) * op["cas"]
        cascode = measure.fit_ekv(vgs8, i8, vgs8_op, i6_op, slopes["gm_cascode"], STAGE_RANGE)

        # the same cas ramp with n2 at its operating point: what XM8 brings less what the hold takes is XM6's
        triode = triode_law(sweep["v(cas_k)"], i8 - sweep["i(vcas_j)"], op, stage, i6_op, slopes["gds_stage"])
    except KeyError as error:
        raise SimulationError(f"the stage sweep lacks the vector {error}") from None
    stage = (triode.pop("is_stage"), *stage[1:])
    if i_vbp <= 0:
        raise SimulationError(f"the vbp diode passes {i_vbp:.4g} A at the operating point")
    found = {"i_tail": i1_op + i2_op, "i_source": i_source, "i_vbp": i_vbp, "vsg_vbp0": vdd - op["vbp"], **triode}
    for name, law in (("pair", pair), ("mirror", mirror), ("stage", stage), ("cascode", cascode)):
        found.update({f"is_{name}": law[0], f"vth_{name}": law[1], f"nu_{name}": law[2]})
    return found


def sigmoid(x):
    return 1 / (1 + math.exp(-x))


def saturating(anchor, others):
    """(top, centre, width) of c = top sigmoid((x - centre) / width) through the (x, c) anchor, nearest the others.

    For each ceiling top the logit of c / top is a line in x through the anchor, with its slope the
    least-squares one over the others; the ceiling with the least residual is kept, searched on a log grid
    from just above the largest capacitance to a thousand times it and then on finer grids around the best.
    Where the capacitance bends over towards a ceiling, as a gate's does from weak to strong inversion, the
    line meets every point; where it does not, the largest ceiling leaves a near-exponential rise.
    """
    points = [anchor, *others]
    if any(c <= 0 for _, c in points) or len({x for x, _ in points}) < len(points):
        raise SimulationError(f"the gate capacitances {points} can't set a law")
    largest = max(c for _, c in points)

    def residual(top):
        logit = [(x - anchor[0], math.log(c / (top - c)) - math.log(anchor[1] / (top - anchor[1]))) for x, c in others]
        slope = sum(dx * dl for dx, dl in logit) / sum(dx * dx for dx, _ in logit)
        return sum((dl - slope * dx) ** 2 for dx, dl in logit), slope

    # a log grid, then finer grids around the best ceiling
    grid = largest * np.exp(np.linspace(math.log(1 + 1e-6), math.log(1e3), 400))
    for _ in range(4):
        tried = [(*residual(top), float(top)) for top in grid]
        tried = [(error, slope, top) for error, slope, top in tried if slope > 0]
        if not tried:
            raise SimulationError(f"the gate capacitances {points} do not rise with inversion")
        index = min(range(len(tried)), key=lambda k: tried[k][0])
        low, high = tried[max(index - 1, 0)][2], tried[min(index + 1, len(tried) - 1)][2]
        grid = np.exp(np.linspace(math.log(low), math.log(high), 41))
    _, slope, top = tried[index]
    centre = anchor[0] - math.log(anchor[1] / (top - anchor[1])) / slope
    return top, centre, 1 / slope


def triode_law(cas, current, op, law, i6_op, gds6):
    """XM6's slope factor n_stage and channel-length term lambda_stage, from its current as cas falls.

    The law is [F(xf) - F(xr)] (1 + lambda (cas - cas0)), with F the forward law on n2 and xr its reverse term
    on n2 - n cas. For each n on a grid from 0.8 to 2.5, is is scaled to keep the operating current and lambda
    set to keep the operating gds; the n that best follows the swept current up to 0.1 V above cas0 is kept.
    """
    i_s, vth, nu = law
    inside = (cas <= op["cas"] + 0.1) & (current > 0)
    if inside.sum() < 5:
        raise SimulationError("fewer than five points of XM6's current below its operating cas")
    best = None
    for n in np.linspace(0.8, 2.5, 171):
        forward = measure.ekv(op["n2"], 1.0, vth, nu)
        reverse = measure.ekv(op["n2"] - n * op["cas"], 1.0, vth, nu)
        scale = i6_op / float(forward - reverse)
        x = (op["n2"] - n * op["cas"] - vth) / (2 * nu)
        # d(reverse)/d(cas) at the operating point, as a conductance that the law already has
        reverse_gds = scale * float(measure.softplus(x)) / (1 + math.exp(-x)) * n / nu
        lam = max(gds6 - reverse_gds, 0.0) / i6_op
        model = scale * (measure.ekv(op["n2"], 1.0, vth, nu) - measure.ekv(op["n2"] - n * cas, 1.0, vth, nu)) \
            * (1 + lam * (cas - op["cas"]))
        error = float(np.sum((model[inside] - current[inside]) ** 2))
        if best is None or error < best[0]:
            best = (error, float(n), lam, scale)
    _, n, lam, scale = best
    return {"n_stage": n, "lambda_stage": lam, "is_stage": scale}


def gate_charge(switched, omega, op, vdd, p, switched_tail, idle_gate):
    """The pair's gate capacitances as functions of each device's inversion.

    The copy with the pair switched (inp 0.3 V high, tail held for AC only) gives the capacitance of an idle
    device and of one that carries the whole tail current; with the operating point's, which is kept exact, they
    set cgs = cgs_pair sigmoid((x - cgs_centre) / cgs_width), x being the inversion in the pair's law. The idle
    device's whole gate capacitance (idle_gate) then sets its gate-to-well part: the well takes over the gate's
    charge as the channel empties, so cgb = cgb_pair + cgb_inversion (cgb_share - sigmoid), which keeps the
    operating point's value and passes through the idle device's.
    """
    def inversion(vsg, tail):
        return (vsg + p["eta_pair"] * (tail - vdd) - p["vth_pair"]) / (2 * p["nu_pair"])

    # the tail's AC hold takes the current that each gate drives into it
    idle, carrying = (-current for current in switched)
    x_op = inversion(op["tail"] - op["inp"], op["tail"])
    # the carrying device's drain current lags its gate as at the operating point
    x_idle = inversion(switched_tail - (op["inp"] + SWITCH), switched_tail)
    cgs_idle = -idle.imag / omega
    others = [(x_idle, cgs_idle),
              (inversion(switched_tail - op["inn"], switched_tail),
               -carrying.real * p["tau_pair"] - carrying.imag / omega)]
    top, centre, width = saturating((x_op, p["cgs_pair"]), others)
    # the charge also follows the body, which adds eta times the capacitance at the tail
    tail = p["c_tail"] - 2 * p["eta_pair"] * p["cgs_pair"]

    # Gate to well: the rest of the idle gate's capacitance once its tail, drain and the other input are taken.
    # It moves along the sigmoid from the operating point's cgb_pair, by cgb_inversion for the whole sigmoid,
    # through the idle device's value; cgb_share is the operating point's place on the sigmoid.
    cgb_idle = (-idle_gate).imag / omega - cgs_idle - p["cgd_pair"] - p["c_inputs"]
    share_op, share_idle = (sigmoid((x - centre) / width) for x in (x_op, x_idle))
    if not share_op > share_idle:
        raise SimulationError(f"the pair's gate charge does not fall from its operating point to off "
                              f"({share_op:.4g} against {share_idle:.4g})")
    return {"cgs_pair": top, "cgs_centre": centre, "cgs_width": width, "c_tail": positive("c_tail", tail),
            "cgb_inversion": (cgb_idle - p["cgb_pair"]) / (share_op - share_idle), "cgb_share": share_op}


def extract(folder, op, vdd, crossover, switched_tail):
    """Every stage parameter of the model from one run of benches/model_stages.sp in folder."""
    path = folder / "stages_ac.txt"
    data = measure.read_wrdata(path)
    frequency, matrix = measure.admittances(data, NETS, path)
    reading = Reading(frequency, matrix, crossover)
    p, slopes = small_signal(reading, op)
    p.update(laws(measure.read_wrdata(folder / "stages_sweep.txt"), op, vdd, p, slopes))
    try:
        switched = [complex(data[f"i(v.xw_{gate}.vtail)"][reading.index]) for gate in ("inp", "inn")]
        idle_gate = complex(data["i(v.xw_inp.vinp)"][reading.index])
    except KeyError as error:
        raise SimulationError(f"the stage reading lacks the vector {error}") from None
    p.update(gate_charge(switched, reading.omega, op, vdd, p, switched_tail, idle_gate))
    return p
