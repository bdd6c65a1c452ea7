import cmath
import csv
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import optimize

from wangle import bias, device, feedback, intermod, ota, passive, sim, unit
from wangle.device import Device
from wangle.intermod import SAMPLES, Cubic, IntermodError, Tones
from wangle.spec import load_bbtia
from test_feedback import network, point

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
SPEC = load_bbtia(ROOT / "specs" / "bbtia.toml")
TT = SPEC.limits.corner("tt")
F1, F2 = SPEC.two_tone.f1_hz, SPEC.two_tone.f2_hz
PERIOD = 1 / (F2 - F1)
STEP = PERIOD / SAMPLES


# the product phasor

X1, X2 = 0.3 * cmath.exp(0.7j), 0.5 * cmath.exp(-2.1j)


def cube_spectrum(x1, x2):
    """The cube of tones on bins 5 and 7 of 64 samples: its products fall on bins 3 and 9,
    clear of its other terms on 5, 7, 15, 17, 19 and 21."""
    t = np.arange(64) / 64
    v = (x1 * np.exp(2j * np.pi * 5 * t)).real + (x2 * np.exp(2j * np.pi * 7 * t)).real
    return np.fft.fft(v ** 3) * 2 / 64


def third_miss(third):
    s = cube_spectrum(X1, X2)
    return max(abs(third(X1, X2) - s[3]), abs(third(X2, X1) - s[9])) / abs(s[3])


def test_third_is_the_cubes_product_on_its_bin():
    assert third_miss(intermod.third) < 1e-12


@pytest.mark.parametrize("planted", [
    lambda a, b: 1.5 * a * a * b.conjugate(),
    lambda a, b: 0.75 * a * a * b,
    lambda a, b: 0.75 * (a * a).conjugate() * b,
], ids=["factor_2", "no_conjugate", "conjugate_on_the_square"])
def test_the_spectrum_catches_a_planted_slip(planted):
    assert third_miss(planted) > 0.1


# the pair's cubic

def pair_cubic_term(c: Cubic, x: float = 0.01) -> float:
    """The cubic coefficient of one side's current, gates at +x and -x and the shared source
    solved on an ideal tail, by Richardson over x and x/2 of the odd part."""
    def side(vg, vs):
        vgs = vg - vs
        return c.gm * vgs - c.gmb * vs + c.k2 * vgs ** 2 + c.k3 * vgs ** 3

    def current(x):
        vs = optimize.brentq(lambda s: side(x, s) + side(-x, s), -x, x, xtol=1e-22, rtol=1e-15)
        return side(x, vs)

    def residue(x):
        return ((current(x) - current(-x)) / 2 / x - c.gm) / x ** 2

    return (4 * residue(x / 2) - residue(x)) / 3


# square law, gm 1 mS at Vov 0.2 V: k2 = gm/(2 Vov) = 2.5 mA/V^2, k3_pair = -2 k2^2/gm =
# -gm/(2 Vov^2) = -12.5 mA/V^3, and the sides' difference at v = 2x is gm v - gm v^3/(8 Vov^2)
def test_k3_pair_of_a_square_law_pair_by_hand():
    c = Cubic(1e-3, 0.0, 2.5e-3, 0.0)
    assert c.k3_pair == pytest.approx(-12.5e-3, rel=1e-12)
    v = 0.05
    assert 2 * (c.gm * v / 2 + c.k3_pair * (v / 2) ** 3) == pytest.approx(
        c.gm * v - c.gm * v ** 3 / (8 * 0.2 ** 2), rel=1e-12)
    assert pair_cubic_term(c) == pytest.approx(c.k3_pair, rel=1e-5)


# gmb 0.25 mS and k3 -4 mA/V^3: k3_pair = -4 - 2 * 2.5^2/1.25 = -14 mA/V^3, where a pair
# without the body effect gives -4 - 12.5 = -16.5
def test_k3_pair_with_the_body_effect():
    c = Cubic(1e-3, 0.25e-3, 2.5e-3, -4e-3)
    assert c.k3_pair == pytest.approx(-14e-3, rel=1e-12)
    assert pair_cubic_term(c) == pytest.approx(-14e-3, rel=1e-5)
    assert pair_cubic_term(replace(c, gmb=0.0)) == pytest.approx(-16.5e-3, rel=1e-5)


# ngc_unit's pair at tt
def test_cubic_from_the_tables_against_own_differences():
    w, id_w, h = 10.98, 21.2365e-6 / 2 / 10.98, 0.03
    got = intermod.cubic(device.NFET, TT, 0.25, 0.4, 0.2, w, id_a_um=id_w)
    p = device.op(device.NFET, TT, 0.25, 0.4, 0.2, id_a_um=id_w)
    g = [device.op(device.NFET, TT, 0.25, 0.4, 0.2, vgs_v=p.vgs_v + i * h).gm_s_um * w
         for i in (-1, 0, 1)]
    assert got.gm == pytest.approx(p.gm_s_um * w, rel=1e-12)
    assert got.gmb == pytest.approx(p.gmb_s_um * w, rel=1e-12)
    assert got.k2 == pytest.approx((g[2] - g[0]) / (2 * h) / 2, rel=0.05)
    assert got.k3 == pytest.approx((g[2] - 2 * g[1] + g[0]) / h ** 2 / 6, rel=0.1)


def test_cubic_of_a_long_device_in_strong_inversion_is_nearly_square_law():
    p = device.op(device.NFET, TT, 4.0, 0.6, 0.0, gm_id=6.0)
    got = intermod.cubic(device.NFET, TT, 4.0, 0.6, 0.0, 1.0, gm_id=6.0)
    vov = 2 / p.gm_id
    assert got.k2 == pytest.approx(got.gm / (2 * vov), rel=0.05)
    assert abs(got.k3) * vov < 0.1 * got.k2


# the crossing

@pytest.mark.parametrize("values,code", [
    ([-3.0, -1.0, 2.0, 5.0], 1 + 1 / 3),
    ([3.0, 1.0, -2.0, -5.0], 1 + 1 / 3),
    ([-2.0, -1.0, 0.0, 1.0], 2.0),
    ([2.0, 0.0, -1.0], 1.0),
    ([-1.0, 1.0, -1.0], 0.5),
])
def test_crossing(values, code):
    assert intermod.crossing(values) == pytest.approx(code, abs=1e-12)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [-1.0, -2.0], [], [4.0]])
def test_crossing_without_a_sign_change_fails(values):
    with pytest.raises(IntermodError, match="keeps its sign"):
        intermod.crossing(values)


def test_crossing_at_a_zero_on_the_last_code():
    assert intermod.crossing([-2.0, -1.0, 0.0]) == 2.0


def test_crossing_with_a_nan_fails():
    with pytest.raises(IntermodError):
        intermod.crossing([-1.0, 1.0, math.nan])


# the linear tones

def vgnd_over_output(n, f):
    """v_g/v_o from the first stage's and the output's rows with C_c alone."""
    p, s = n.ota, 2j * math.pi * f
    g_a = p.gds1 + p.gds_load + p.gds_cmref
    g_o = p.gds_n + p.gds_p + 1 / n.r_sense + 1 / n.r_f
    c = p.c_comp
    # v_a = alpha v_g + beta v_o
    alpha, beta = p.gm1 / (g_a + s * c), s * c / (g_a + s * c)
    return -((p.gm2 - s * c) * beta + g_o + s * c) / ((p.gm2 - s * c) * alpha - 1 / n.r_f)


# A1 = 1 mS/100 uS = 10, gm2 = 5 mS, G_o = 200 + 10 + 666.67 uS = 876.67 uS: the output over
# VGND is -(A1 gm2 - 1/R_F)/G_o = -(50 - 0.66667)/0.87667 = -56.274 at any code
@pytest.mark.parametrize("code", [0, 31])
def test_tones_by_hand(code):
    t = intermod.tones(network(point()), code, F1, F2, 0.2)
    for v in (t.low, t.high):
        assert abs(v[2]) == pytest.approx(0.2, rel=1e-12)
        assert v[0] == pytest.approx(v[2] / -56.274, rel=2e-4)
        assert v[1] == pytest.approx(10 * v[0], rel=1e-9)


def test_tones_with_c_c_at_each_tones_own_frequency():
    n = network(point(c_comp=1e-12))
    t = intermod.tones(n, 20, F1, F2, 0.2)
    assert abs(t.low[2]) == pytest.approx(0.2, rel=1e-12)
    assert abs(t.high[2]) == pytest.approx(0.2, rel=1e-12)
    for v, f in ((t.low, F1), (t.high, F2)):
        assert v[0] / v[2] == pytest.approx(vgnd_over_output(n, f), rel=1e-9)
    # C_c turns VGND's tone
    assert abs(cmath.phase(t.low[0] / t.low[2] * -56.274)) > math.radians(3)


# the worse product

# code 0 has no array, so each product is the output stage's current times z_oo,
# 162.28 ohm at DC for this loop: 2 uA gives 20 log10(162.28 * 2e-6/0.2) = -55.795 dBc
@pytest.mark.parametrize("currents", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_predict_takes_the_worse_product(monkeypatch, tmp_path, currents):
    # the array's cubic only gives predict its crossing
    array = (Cubic(1e-3, 0.0, 0.0, -1e-3), 1.0)
    monkeypatch.setattr(intermod, "pair_cubic", lambda n, unit_sizes, bias_point: array)
    monkeypatch.setattr(intermod, "output_stage", lambda n, s, t, f1, f2, folder: currents)
    got = intermod.predict(network(point()), None, None, None, F1, F2, 0.4, tmp_path)
    assert got.im3_dbc[0] == pytest.approx(-55.795, abs=2e-3)
    assert got.in_phase[0][currents.index(2e-6)] == pytest.approx(2 * got.in_phase[0][currents.index(1e-6)])


# the output stage's currents

O1, O2 = 0.2 * cmath.exp(2.0j), 0.15 * cmath.exp(-0.5j)
GATE = 0.03 * cmath.exp(1.4j)
STAGE_TONES = Tones(np.array([0.005, GATE, O1]), np.array([0.005, GATE, O2]))
STAGE = SimpleNamespace(corner=TT, ota=SimpleNamespace(i_q=560e-6, k_couple=0.8, outg=0.74))
STAGE_SIZES = SimpleNamespace(outn=Device(3.87, 0.15, 6), outp=Device(3.99, 0.35, 66))


def v_out(t):
    return ((O1 * np.exp(2j * np.pi * F1 * t)).real + (O2 * np.exp(2j * np.pi * F2 * t)).real)


def currents_text(n_current=None, p_current=None, rows=SAMPLES + 1, step=STEP):
    t = PERIOD + step * np.arange(rows)
    zero = np.zeros(rows)
    n = zero if n_current is None else n_current(t)
    p = zero if p_current is None else p_current(t)
    return "".join(f" {a:.10e} {b:.10e} {c:.10e} \n" for a, b, c in zip(t, n, p))


def fake_run(text):
    def run(deck, folder, name="run"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (Path(folder) / "currents.txt").write_text(text)
        return ""
    return run


def stage(monkeypatch, folder, text, f1=F1, f2=F2):
    monkeypatch.setattr(sim, "run", fake_run(text))
    return intermod.output_stage(STAGE, STAGE_SIZES, STAGE_TONES, f1, f2, folder)


def cubic_current(c):
    return lambda t: c * v_out(t) ** 3


# c 0.02 A/V^3: 3/4 c |O1|^2 |O2| = 0.75 * 0.02 * 0.04 * 0.15 = 90 uA at 2 f1 - f2 and
# 3/4 c |O2|^2 |O1| = 0.75 * 0.02 * 0.0225 * 0.2 = 67.5 uA at 2 f2 - f1; what the pfet sends
# into the output counts against it
@pytest.mark.parametrize("c,column,sign", [(0.02, "n", 1), (-0.02, "n", -1), (0.02, "p", -1)])
def test_output_stage_of_a_known_cubic(monkeypatch, tmp_path, c, column, sign):
    shape = cubic_current(c)
    text = currents_text(n_current=shape) if column == "n" else currents_text(p_current=shape)
    low, high = stage(monkeypatch, tmp_path, text)
    assert low == pytest.approx(sign * 90e-6, rel=1e-8, abs=1e-14)
    assert high == pytest.approx(sign * 67.5e-6, rel=1e-8, abs=1e-14)


def test_output_stage_reads_exactly_its_samples(monkeypatch, tmp_path):
    low, _ = stage(monkeypatch, tmp_path, currents_text(cubic_current(0.02), rows=SAMPLES))
    assert low == pytest.approx(90e-6, rel=1e-8)


def garble(text, row, line):
    lines = text.splitlines(keepends=True)
    lines[row] = line
    return "".join(lines)


GOOD = currents_text(cubic_current(0.02))


@pytest.mark.parametrize("text,match", [
    (None, "cannot read"),
    ("", "0 samples"),
    (currents_text(cubic_current(0.02), rows=SAMPLES - 1), f"{SAMPLES - 1} samples"),
    (garble(GOOD, 1000, " 6.7e-06 1.0e-04\n"), "expected time and two currents"),
    (garble(GOOD, 1000, " 6.7e-06 1.0e-04 2.0e-04 3.0e-04\n"), "expected time and two currents"),
    (garble(GOOD, 1000, "\n"), "expected time and two currents"),
], ids=["missing", "empty", "cut_short", "two_columns", "four_columns", "blank_line"])
def test_output_stage_refuses_a_bad_currents_file(monkeypatch, tmp_path, text, match):
    with pytest.raises(IntermodError, match=match):
        stage(monkeypatch, tmp_path, text)


def test_output_stage_refuses_a_word_that_is_not_a_number(monkeypatch, tmp_path):
    with pytest.raises(IntermodError):
        stage(monkeypatch, tmp_path, garble(GOOD, 1000, " 6.7e-06 1.0e-04 x2.0e-04\n"))


def test_output_stage_refuses_a_nan_current(monkeypatch, tmp_path):
    with pytest.raises(IntermodError):
        stage(monkeypatch, tmp_path, garble(GOOD, 1000, " 6.7e-06 nan 2.0e-04\n"))


def test_output_stage_refuses_samples_off_its_grid(monkeypatch, tmp_path):
    with pytest.raises(IntermodError):
        stage(monkeypatch, tmp_path, currents_text(cubic_current(0.02), step=2 * STEP))


def test_output_stage_refuses_tones_off_the_spacings_grid(monkeypatch, tmp_path):
    with pytest.raises(IntermodError):
        stage(monkeypatch, tmp_path, GOOD, f1=2.0e6, f2=2.15e6)


# the margin

@pytest.mark.parametrize("value,least", [
    (30.0, 0.5), (33.0, 0.5), (31.0, 1.5), (32.5, 1.0),
    (29.5, 0.0), (33.5, 0.0), (29.49, -0.01), (33.51, -0.01), (28.0, -1.5), (36.0, -2.5),
])
def test_margin(value, least):
    assert intermod.margin(value, 29.5, 33.5) == pytest.approx(least, abs=1e-9)


def test_margin_of_nan_fails():
    with pytest.raises(IntermodError):
        intermod.margin(math.nan, 29.5, 33.5)


# an independent bench

def committed(cell, figure, corner="tt"):
    with open(DESIGN / cell / "predicted.csv", newline="") as fh:
        for r in csv.DictReader(line for line in fh if not line.startswith("#")):
            if (r["figure"], r["corner"]) == (figure, corner):
                return float(r["predicted"])
    raise AssertionError(f"{cell}/predicted.csv has no {figure} at {corner}")


def committed_ota_sizes():
    p = bias.read_params(DESIGN / "ota" / "ota_params.spice")

    def part(name):
        return Device(p[f"ota_{name}_w"], p[f"ota_{name}_l"], int(p[f"ota_{name}_m"]))

    return ota.OtaSizes(part("pair"), part("tail"), part("cmfb"), int(p["ota_cmtail_m"]), part("load"),
                        int(p["ota_loadcopy_m"]), int(p["ota_loadsink_m"]), part("outn"), part("outp"),
                        int(p["ota_outcopy_m"]), int(p["ota_outsink_m"]), p["ota_couple_w"],
                        p["ota_comp_w"])


def tt_network(folder):
    """bbtia's half circuit at tt on the committed sizes, built as wangle size builds it
    for that corner alone."""
    sizes = bias.read_sizes(DESIGN / "ngc_bias" / "ngc_bias_params.spice",
                            DESIGN / "ngc_unit" / "ngc_unit_params.spice")
    wiring = unit.read_gate_wiring(DESIGN / "ngc_unit" / "wiring.csv")
    bias_point = bias.solve(sizes, TT, wiring=wiring)
    unit_sizes = sizes.unit
    # the unit's bisection starts from a density, which the parameter file does not hold
    unit_sizes.pair_id_w = bias_point.itail / 2 / unit_sizes.pair.total
    only_tt = replace(SPEC, limits=replace(SPEC.limits, corners=(TT,)))
    unit_point, = unit.characterise(only_tt, unit_sizes, wiring)
    amplifier = committed_ota_sizes()
    finger = Device(unit_sizes.tail.w, unit_sizes.tail_l, 1)
    amplifier_point = ota.solve(amplifier, TT, bias_point.vbn, finger)
    params = bias.read_params(DESIGN / "bbtia" / "bbtia_params.spice")
    r_f, r_sense = passive.resistances(TT, [(passive.RF_W_UM, params["resistor_l"]), ota.SENSE], folder)
    # A_VT and R_F's spread set only the supply's mismatch currents, which no tone uses
    n = feedback.network(SPEC, TT, amplifier_point, unit_point, bias_point, unit_sizes, amplifier,
                         {device.NFET: math.nan, device.PFET: math.nan}, r_f,
                         math.isqrt(int(params["capacitor_m"])), params["capacitor_w"], r_sense, math.nan)
    return n, amplifier


def wave(dc, x1, x2):
    return (f"{dc:.12g} + {abs(x1):.12g}*cos({2 * math.pi * F1:.12g}*time{cmath.phase(x1):+.12g})"
            f" + {abs(x2):.12g}*cos({2 * math.pi * F2:.12g}*time{cmath.phase(x2):+.12g})")


def own_bench(n, amplifier, t, folder, samples=5000):
    """The two output devices on behavioural sources, the current leaving the output read
    through one sense source over the third spacing period, and its products."""
    o, vcm = n.ota, TT.vdd / 2
    nfet, pfet = amplifier.outn, amplifier.outp
    vgs = device.op(device.NFET, TT, nfet.l, vcm, 0.0, id_a_um=o.i_q / nfet.width).vgs_v
    step = PERIOD / samples
    deck = (sim.header(TT, "output devices at two tones, behavioural sources")
            + f"Vsupply vdd 0 {TT.vdd}\n"
            + f"Bn gn 0 V={wave(vgs, t.low[1], t.high[1])}\n"
            + f"Bp gp 0 V={wave(o.outg, o.k_couple * t.low[1], o.k_couple * t.high[1])}\n"
            + f"Bo drive 0 V={wave(vcm, t.low[2], t.high[2])}\n"
            + "Vsense drive out 0\n"
            + f"XN out gn 0 0 sky130_fd_pr__nfet_01v8_lvt L={nfet.l:g} W={nfet.w:g} nf=1 "
              f"m={nfet.m} mult={nfet.m}\n"
            + f"XP out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={pfet.l:g} W={pfet.w:g} nf=1 "
              f"m={pfet.m} mult={pfet.m}\n"
            + f".control\ntran {step:.12g} {3 * PERIOD:.12g} {2 * PERIOD:.12g} {step:.12g}\n"
              "linearize i(vsense)\nwrdata leave.txt i(vsense)\n.endc\n.end\n")
    sim.run(deck, folder, "own")
    data = np.loadtxt(folder / "leave.txt")
    assert data.shape == (samples + 1, 2)
    assert data[:samples, 0] == pytest.approx(2 * PERIOD + step * np.arange(samples), abs=1e-3 * step)
    spectrum = np.fft.fft(data[:samples, 1]) * 2 / samples
    found = []
    for a, b, f3 in ((t.low, t.high, 2 * F1 - F2), (t.high, t.low, 2 * F2 - F1)):
        ref = a[2] ** 2 * b[2].conjugate()
        found.append(complex(spectrum[round(f3 / (F2 - F1))] * abs(ref) / ref))
    return found


def test_output_stage_against_its_own_bench_at_tt(tmp_path):
    n, amplifier = tt_network(tmp_path / "resistors")
    # against the committed figures
    assert n.ota.i_q == pytest.approx(committed("ota", "i_q"), rel=2e-5)
    assert (1 / n.r_o + 1 / n.r_f) / n.g_u == pytest.approx(committed("bbtia", "null_code"), rel=2e-5)
    bw = feedback.bandwidth(feedback.FREQ, feedback.closed_loop(n, 0, feedback.FREQ))
    assert bw == pytest.approx(committed("bbtia", "bw_code_0"), rel=2e-5)
    t = intermod.tones(n, 0, F1, F2, SPEC.two_tone.amp_v / 2)
    got = intermod.output_stage(n, amplifier, t, F1, F2, tmp_path / "stage")
    own = own_bench(n, amplifier, t, tmp_path / "own")
    for g, o in zip(got, own):
        assert abs(20 * math.log10(abs(g) / abs(o))) < 0.5
        assert abs(cmath.phase(g / o)) < math.radians(5)
