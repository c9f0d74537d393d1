"""The model's element values from a stage reading whose elements are known."""

import math

import numpy as np
import pytest

from wurtrim import measure, stages
from wurtrim.kit import SimulationError

POINT = 25e6
OMEGA = 2 * math.pi * POINT
OP = {"inp": 0.325, "inn": 0.3254, "tail": 0.93, "n1": 0.446, "n2": 0.461, "nz": 0.461, "out": 0.651, "vbp": 0.775,
      "vcn": 0.874, "cas": 0.186}
ELEMENTS = {
    "rz": 2300.0, "cc": 1.17e-12, "c_nz": 7e-15, "c_inputs": 7.6e-15, "cgs_pair": 620e-15, "cgd_pair": 16e-15,
    "cgb_pair": 270e-15, "eta_pair": 0.17, "tau_pair": 0.6e-9, "c_tail": 330e-15, "gm_tail": 380e-6, "c_n1n2": 33e-15,
    "g_n2": 10e-6, "ratio_mirror": 1.02, "tau_mirror": 0.15e-9, "c_n1": 620e-15, "c_n2": 1.75e-12, "c_n2cas": 295e-15,
    "tau_stage": 0.045e-9, "g_cascode": 96e-6, "eta_cascode": 0.19, "c_vcncas": 496e-15, "c_outvcn": 63e-15,
    "c_outcas": 20e-15, "c_cas": 176e-15, "gm_source": 3.1e-3, "g_out": 11.7e-6, "c_outvbp": 24.6e-15,
    "cx_outvbp": -290e-15, "c_out": 122e-15, "c_vbp": 1.03e-12, "g_vbp": 410e-6, "g_vcn": 85e-6, "gm_vcn": 76e-6, "c_vcn": 70e-15,
}
SLOPES = {"gm_pair": 392e-6, "gm_mirror": 592e-6, "gm_stage": 9.0e-3, "gm_cascode": 7.1e-3, "gds_stage": 318e-6}


def stamped(elements=ELEMENTS, slopes=SLOPES):
    """The admittance matrix at POINT of the model's own elements, with each lag to first order."""
    index = {net: number for number, net in enumerate(stages.NETS)}
    y = np.zeros((len(stages.NETS), len(stages.NETS)), dtype=complex)
    e, s = elements, slopes

    def add(row, column, value):
        if row is not None and column is not None:
            y[index[row], index[column]] += value

    def two_terminal(a, b, value):
        add(a, a, value), add(b, b, value), add(a, b, -value), add(b, a, -value)

    def capacitor(a, b, value):
        two_terminal(a, b, 1j * OMEGA * value)

    def pulled(node, control, value):
        """A current value x V(control) that leaves node."""
        add(node, control, value)

    for a, b, name in [("nz", "out", "cc"), ("nz", None, "c_nz"), ("inp", "inn", "c_inputs"), ("inp", "tail", "cgs_pair"),
                       ("inn", "tail", "cgs_pair"), ("inp", "n2", "cgd_pair"), ("inn", "n1", "cgd_pair"),
                       ("inp", None, "cgb_pair"), ("inn", None, "cgb_pair"), ("tail", None, "c_tail"),
                       ("n1", "n2", "c_n1n2"), ("n1", None, "c_n1"), ("n2", None, "c_n2"), ("n2", "cas", "c_n2cas"),
                       ("vcn", "cas", "c_vcncas"), ("out", "vcn", "c_outvcn"), ("out", "cas", "c_outcas"),
                       ("cas", None, "c_cas"), ("out", None, "c_out"), ("out", "vbp", "c_outvbp"), ("vbp", None, "c_vbp"),
                       ("vcn", None, "c_vcn")]:
        capacitor(a, b, e[name])
    two_terminal("n2", "nz", 1 / e["rz"])
    pulled("n2", "n2", e["g_n2"]), pulled("n2", "n1", -e["g_n2"])
    two_terminal("out", "cas", e["g_cascode"])
    two_terminal("out", None, e["g_out"])

    # pair: each device's current flows from tail into its drain
    pair = s["gm_pair"] * (1 - 1j * OMEGA * e["tau_pair"])
    for gate, drain in (("inp", "n2"), ("inn", "n1")):
        pulled("tail", "tail", pair * (1 + e["eta_pair"])), pulled("tail", gate, -pair)
        pulled(drain, "tail", -pair * (1 + e["eta_pair"])), pulled(drain, gate, pair)
    pulled("tail", "vbp", e["gm_tail"])
    pulled("n1", "n1", s["gm_mirror"])
    pulled("n2", "n1", s["gm_mirror"] * e["ratio_mirror"] * (1 - 1j * OMEGA * e["tau_mirror"]))
    pulled("cas", "n2", s["gm_stage"] * (1 - 1j * OMEGA * e["tau_stage"]))
    pulled("cas", "cas", s["gds_stage"])
    # the cascode's current flows from out into cas
    for node, sign in (("out", 1), ("cas", -1)):
        pulled(node, "vcn", sign * s["gm_cascode"])
        pulled(node, "cas", -sign * s["gm_cascode"] * (1 + e["eta_cascode"]))
    pulled("out", "vbp", e["gm_source"] + 1j * OMEGA * e["cx_outvbp"])
    two_terminal("vbp", None, e["g_vbp"])
    pulled("vcn", "vcn", e["g_vcn"])
    pulled("vcn", "vbp", e["gm_vcn"])
    return y


def reading(matrix):
    # conductances are read at the lowest frequency and capacitances at the point, so each sees only its own
    frequency = np.array([1e5, POINT, 1e9])
    low = matrix.real.astype(complex)
    return stages.Reading(frequency, np.stack([low, 1j * matrix.imag, np.zeros_like(matrix)]), POINT)


def test_every_element_comes_back_from_its_admittances():
    found, slopes = stages.small_signal(reading(stamped()), OP)
    for name, value in ELEMENTS.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-21), name
    for name, value in SLOPES.items():
        assert slopes[name] == pytest.approx(value, rel=1e-9), name
    assert (found["vbp0"], found["vout0"], found["vcn0"], found["cas0"]) == (0.775, 0.651, 0.874, 0.186)


@pytest.mark.parametrize("name", ["tau_pair", "c_out"])
def test_a_reading_that_gives_a_negative_element_fails(name):
    broken = dict(ELEMENTS)
    broken[name] = -1e-9 if name.startswith("tau") else -100e-15
    with pytest.raises(SimulationError, match=f"{name} = .*below zero"):
        stages.small_signal(reading(stamped(broken)), OP)


def test_a_reading_outside_the_sweep_fails():
    with pytest.raises(SimulationError, match="outside"):
        stages.Reading(np.array([1e6, 2e6]), np.zeros((2, 10, 10), dtype=complex), 25e6)


def test_laws_and_currents_come_back_from_the_sweeps():
    pair = (1.7e-5, 0.31, 0.048)
    mirror = (6.6e-5, 0.44, 0.042)
    stage = (1.1e-3, 0.46, 0.042)
    vdd, eta, eta8, i_tail, i_source, i_vbp = 1.98, 0.17, 0.19, 70e-6, 563e-6, 57e-6
    p = {"eta_pair": eta, "eta_cascode": eta8}

    # a pair whose tail node sits where the two devices share i_tail
    inp = np.linspace(OP["inp"] - 0.6, OP["inp"] + 0.6, 601)
    tail = np.empty_like(inp)
    for k, gate in enumerate(inp):
        low, high = 0.0, 3.0
        for _ in range(80):
            middle = (low + high) / 2
            body = eta * (middle - vdd)
            total = measure.ekv(middle - OP["inn"] + body, *pair) + measure.ekv(middle - gate + body, *pair)
            low, high = (middle, high) if total < i_tail else (low, middle)
        tail[k] = (low + high) / 2
    i1 = measure.ekv(tail - OP["inn"] + eta * (tail - vdd), *pair)
    i2 = measure.ekv(tail - inp + eta * (tail - vdd), *pair)
    i1_op, i2_op = (float(np.interp(OP["inp"], inp, current)) for current in (i1, i2))
    n1 = np.linspace(0, OP["n1"] + 0.25, 301)
    n2 = np.linspace(0, OP["n2"] + 0.3, 301)
    # XM6 at its operating cas, with the reverse term of its slope factor 1.3
    i6 = measure.ekv(n2, *stage) - measure.ekv(n2 - 1.3 * OP["cas"], *stage)
    i6_op = float(np.interp(OP["n2"], n2, i6))
    # the cascode carries XM6's current at the operating point
    vgs8_op = OP["vcn"] - (1 + eta8) * OP["cas"]
    cascode = (i6_op / float(measure.ekv(vgs8_op, 1.0, 0.57, 0.040)), 0.57, 0.040)
    cas = np.linspace(0, OP["vcn"] - 0.2, 301)
    sweep = {
        "v(inp_p)": inp, "v(tail_p)": tail, "i(vn1_p)": i1 - i1_op, "i(vn2_p)": i2 - i2_op,
        "v(n1_m)": n1, "i(vn1_m)": i1_op - measure.ekv(n1, *mirror),
        "v(n2_s)": n2, "i(vcas_s)": i6_op - i6, "i(vout_s)": np.full(n2.size, i_source - i6_op),
        "v(cas_k)": cas, "i(vcas_k)": measure.ekv(OP["vcn"] - (1 + eta8) * cas, *cascode),
        "i(vvbp_m)": np.full(n1.size, i_vbp),
    }
    # XM6 down into triode with its cas: slope factor 1.3 and a 0.5 per volt channel-length term
    def triode(cas_values):
        return (measure.ekv(OP["n2"], *stage) - measure.ekv(OP["n2"] - 1.3 * cas_values, *stage)) \
            * (1 + 0.5 * (cas_values - OP["cas"]))
    sweep["i(vcas_j)"] = sweep["i(vcas_k)"] - triode(cas)
    gds6 = float(triode(OP["cas"] + 1e-7) - triode(OP["cas"] - 1e-7)) / 2e-7

    def slope(law, v):
        return float(measure.ekv(v + 1e-7, *law) - measure.ekv(v - 1e-7, *law)) / 2e-7

    tail_op = float(np.interp(OP["inp"], inp, tail))
    op = OP | {"tail": tail_op}
    slopes = {"gm_pair": slope(pair, tail_op - OP["inp"] + eta * (tail_op - vdd)), "gm_mirror": slope(mirror, OP["n1"]),
              "gm_stage": slope(stage, OP["n2"]), "gm_cascode": slope(cascode, vgs8_op),
              "gds_stage": gds6}
    # the operating point's currents must agree between the sweeps, as they do in a real run
    sweep["i(vn1_m)"] += float(measure.ekv(OP["n1"], *mirror)) - i1_op
    found = stages.laws(sweep, op, vdd, p, slopes)
    # the device that is off at either end of the sweep still carries a little, so the tail reads a hair low
    assert found["i_tail"] == pytest.approx(i_tail, rel=2e-3)
    assert found["i_source"] == pytest.approx(i_source, rel=1e-4)
    assert found["i_vbp"] == pytest.approx(i_vbp, rel=1e-12)
    assert found["vsg_vbp0"] == pytest.approx(vdd - OP["vbp"], rel=1e-12)
    assert found["n_stage"] == pytest.approx(1.3, abs=0.02)
    assert found["lambda_stage"] == pytest.approx(0.5, rel=0.05)
    for name, law in (("pair", pair), ("cascode", cascode)):
        assert found[f"nu_{name}"] == pytest.approx(law[2], rel=0.03), name
    # the forward law of XM6 also takes up its small reverse term at the operating cas
    assert found["nu_stage"] == pytest.approx(stage[2], rel=0.05)
    with pytest.raises(SimulationError, match="lacks the vector"):
        stages.laws({key: value for key, value in sweep.items() if key != "i(vcas_k)"}, op, vdd, p, slopes)
    with pytest.raises(SimulationError, match="vbp diode passes"):
        stages.laws(sweep | {"i(vvbp_m)": -sweep["i(vvbp_m)"]}, op, vdd, p, slopes)


def test_gate_capacitance_law_through_three_points_of_a_sigmoid():
    def capacitance(x):
        return 1.6e-12 / (1 + math.exp(-(x - 1.6) / 1.0))

    top, centre, width = stages.saturating((1.15, capacitance(1.15)), [(-1.3, capacitance(-1.3)), (1.85, capacitance(1.85))])
    assert (top, centre, width) == pytest.approx((1.6e-12, 1.6, 1.0), rel=1e-3)


def test_gate_capacitance_law_keeps_the_operating_point_when_no_sigmoid_fits():
    # rising faster than an exponential, so the widest ceiling is the best that the law can do
    anchor, others = (0.0, 300e-15), [(-3.2, 20e-15), (0.5, 500e-15)]
    top, centre, width = stages.saturating(anchor, others)
    assert top / (1 + math.exp(-(anchor[0] - centre) / width)) == pytest.approx(anchor[1], rel=1e-9)
    assert top > 100 * others[1][1]


def test_gate_capacitance_that_falls_with_inversion_fails():
    with pytest.raises(SimulationError, match="do not rise"):
        stages.saturating((0.0, 300e-15), [(-2.0, 500e-15), (1.0, 100e-15)])


def test_gate_to_well_line_through_the_operating_point_and_the_idle_gate():
    # a known sigmoid for cgs and a gate-to-well line along it: cgb = 300 fF at the operating point and
    # 400 fF at the idle device, which sit at known places on the sigmoid
    p = {"eta_pair": 0.0, "vth_pair": 0.3, "nu_pair": 0.05, "tau_pair": 0.0, "cgs_pair": None, "c_tail": 1e-12,
         "cgd_pair": 16e-15, "c_inputs": 8e-15, "cgb_pair": 300e-15}
    top, centre, width = 1.6e-12, 1.6, 1.0
    op = {"tail": 1.0, "inp": 0.325, "inn": 0.325}
    switched_tail, vdd, omega = 1.2, 1.8, 2 * math.pi * 20e6

    def x_of(vsg):
        return (vsg - p["vth_pair"]) / (2 * p["nu_pair"])

    def cgs(x):
        return top / (1 + math.exp(-(x - centre) / width))

    x_op, x_idle, x_carry = x_of(1.0 - 0.325), x_of(1.2 - 0.625), x_of(1.2 - 0.325)
    p["cgs_pair"] = cgs(x_op)
    # the holds' currents as the bench reads them: +j w C from a gate into the tail's hold, -j w C from the
    # idle gate's own source
    switched = [1j * omega * cgs(x_idle), 1j * omega * cgs(x_carry)]
    share_op, share_idle = (1 / (1 + math.exp(-(x - centre) / width)) for x in (x_op, x_idle))
    cgb_idle = 400e-15
    idle_gate = -(1j * omega * (cgs(x_idle) + cgb_idle + p["cgd_pair"] + p["c_inputs"]))
    found = stages.gate_charge(switched, omega, op, vdd, p, switched_tail, idle_gate)
    assert (found["cgs_pair"], found["cgs_centre"], found["cgs_width"]) == pytest.approx((top, centre, width), rel=1e-3)
    assert found["cgb_share"] == pytest.approx(share_op, rel=1e-3)
    assert found["cgb_inversion"] == pytest.approx(100e-15 / (share_op - share_idle), rel=1e-3)
    # the line keeps the operating point's value and passes through the idle gate's
    for share, value in ((share_op, 300e-15), (share_idle, 400e-15)):
        assert p["cgb_pair"] + found["cgb_inversion"] * (found["cgb_share"] - share) == pytest.approx(value, rel=1e-3)
    # an operating point below the idle device's inversion is refused
    low = op | {"tail": 0.8}
    with pytest.raises(SimulationError, match="does not fall"):
        stages.gate_charge(switched, omega, low, vdd, p | {"cgs_pair": cgs(x_of(0.8 - 0.325))}, switched_tail, idle_gate)
