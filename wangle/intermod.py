from __future__ import annotations

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import device, sim
from .bias import NULL_MAX, NULL_MIN
from .feedback import Network, matrix
from .spec import BbtiaSpec, Corner

ROOT = Path(__file__).resolve().parent.parent
# step of VGS for the derivatives of gm, two points of the tables' 10 mV grid
STEP_V = 0.02
CODES = range(63)
# samples of the output stage's run, over one period of the tones' spacing
SAMPLES = 3200
OUTPUT_STAGE = ROOT / "build" / "intermod"
METHOD = ("two tones of the plan's amplitude at the output of the half-circuit model; the array's "
          "pairs' cubic at VGND from the tables, the output stage's currents at the two-tone "
          "voltages from ngspice, both solved through the model at each product")


class IntermodError(sim.SimError):
    """A prediction of the two-tone figures that can't be made."""


@dataclass(frozen=True)
class Cubic:
    """A device's drain current about its operating point, i = gm*v + k2*v^2 + k3*v^3 in
    its gate-source voltage."""
    gm: float
    gmb: float
    k2: float
    k3: float

    @property
    def k3_pair(self) -> float:
        """The per-side cubic of a pair on an ideal tail, whose shared source moves with
        k2: k3 - 2*k2^2/(gm + gmb)."""
        return self.k3 - 2 * self.k2 ** 2 / (self.gm + self.gmb)


def cubic(dev: str, corner: Corner, l_um: float, vds: float, vsb: float, width: float,
          **by) -> Cubic:
    """gm and its first two derivatives over VGS from the tables."""
    p = device.op(dev, corner, l_um, vds, vsb, **by)
    g = [device.op(dev, corner, l_um, vds, vsb, vgs_v=p.vgs_v + i * STEP_V).gm_s_um * width
         for i in (-1, 0, 1)]
    k2 = (g[2] - g[0]) / (2 * STEP_V) / 2
    k3 = (g[2] - 2 * g[1] + g[0]) / STEP_V ** 2 / 6
    return Cubic(p.gm_s_um * width, p.gmb_s_um * width, k2, k3)


def third(x1: complex, x2: complex) -> complex:
    """The 2*f1 - f2 phasor of (Re(x1 e^jw1t) + Re(x2 e^jw2t))^3."""
    return 0.75 * x1 * x1 * x2.conjugate()


@dataclass
class Tones:
    """Node phasors (g, a, o) of one half circuit at each tone, each tone set for its
    amplitude at the output."""
    low: np.ndarray
    high: np.ndarray


def tones(n: Network, code: int, f1: float, f2: float, amp_side: float) -> Tones:
    found = []
    for f in (f1, f2):
        y = matrix(n, code, np.array([2j * math.pi * f]))[0]
        v = np.linalg.solve(y, np.array([1 / n.r_o, 0, 0], dtype=complex))
        found.append(v * amp_side / abs(v[2]))
    return Tones(*found)


def pair_cubic(n: Network, unit_sizes, bias_point) -> tuple[Cubic, float]:
    """One unit's pair device on the bias's current, and the coupling ratio k that gives
    the network's g_u = k*gm - gds_pair - gds_load on it."""
    corner, us = n.corner, unit_sizes
    vdd, vcm = corner.vdd, corner.vdd / 2
    width = us.pair.total
    id_w = bias_point.itail / 2 / width
    vds, vsb = vcm - bias_point.vsrc, bias_point.vsrc
    pair = cubic(device.NFET, corner, us.pair_l, vds, vsb, width, id_a_um=id_w)
    gds = device.op(device.NFET, corner, us.pair_l, vds, vsb, id_a_um=id_w).gds_s_um * width
    load = device.op(device.PFET, corner, us.load_l, vdd - vcm, 0.0,
                     id_a_um=bias_point.iload / us.load.total).gds_s_um * us.load.total
    return pair, (n.g_u + gds + load) / pair.gm


def _sine(name: str, node: str, phasors, dc: float, f1: float, f2: float) -> str:
    """Two sources in series giving dc + Re(p1 e^jw1t) + Re(p2 e^jw2t); ngspice takes the
    sine's offset, not its dc value, in a transient."""
    (p1, p2) = phasors
    deg = [math.degrees(cmath.phase(p)) + 90 for p in (p1, p2)]
    return (f"V{name}1 {node}_low 0 dc 0 sin(0 {abs(p1):.9g} {f1:.9g} 0 0 {deg[0]:.6g})\n"
            f"V{name}2 {node} {node}_low dc {dc:.9g} sin({dc:.9g} {abs(p2):.9g} {f2:.9g} 0 0 {deg[1]:.6g})\n")


def output_stage(n: Network, ota_sizes, t: Tones, f1: float, f2: float, folder: Path
                 ) -> tuple[complex, complex]:
    """The output devices' currents leaving the output at 2*f1 - f2 and 2*f2 - f1, each
    turned to its product's reference phase (the output tones' v1^2 v2*). The nfet's gate
    and the pfet's coupled gate carry o1's tones and both drains the output's, in an
    ngspice transient of the two devices alone: the channel-length modulation of these
    short devices under the output's swing is beyond a cubic of the tables' 0.3 V grid."""
    corner, o, s = n.corner, n.ota, ota_sizes
    for f in (f1, f2):
        k = f / (f2 - f1)
        if abs(k - round(k)) > 1e-6:
            raise IntermodError(f"the tone at {f:g} Hz is not a whole multiple of the spacing")
    vdd, vcm = corner.vdd, corner.vdd / 2
    vgs = device.op(device.NFET, corner, s.outn.l, vcm, 0.0, id_a_um=o.i_q / s.outn.width).vgs_v
    va = (t.low[1], t.high[1])
    vo = (t.low[2], t.high[2])
    period = 1 / (f2 - f1)
    step = period / SAMPLES
    deck = (sim.header(corner, "output stage at two tones") + f"Vdd vdd 0 {vdd:.6g}\n"
            + _sine("gn", "gaten", va, vgs, f1, f2)
            + _sine("gp", "gatep", tuple(o.k_couple * v for v in va), o.outg, f1, f2)
            + _sine("out", "out", vo, vcm, f1, f2)
            + f"""Vn out drainn 0
Vp drainp out 0
XN drainn gaten 0 0 sky130_fd_pr__nfet_01v8_lvt L={s.outn.l:g} W={s.outn.w:g} nf=1 m={s.outn.m} mult={s.outn.m}
XP drainp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt L={s.outp.l:g} W={s.outp.w:g} nf=1 m={s.outp.m} mult={s.outp.m}
.control
set wr_singlescale
shell rm -f currents.txt
tran {step:.9g} {2 * period:.9g} {period:.9g} {step:.9g}
linearize i(vn) i(vp)
wrdata currents.txt i(vn) i(vp)
.endc
.end
""")
    sim.run(deck, folder, "output_stage")
    rows = []
    path = folder / "currents.txt"
    try:
        text = path.read_text()
    except OSError as exc:
        raise IntermodError(f"{path}: cannot read: {exc.strerror}") from exc
    for line in text.splitlines():
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(x) for x in row):
            raise IntermodError(f"{path}: expected time and two currents, got {line!r}")
        rows.append(row)
    if len(rows) < SAMPLES:
        raise IntermodError(f"{path}: {len(rows)} samples, expected {SAMPLES}")
    rows = np.array(rows[:SAMPLES])
    grid = period + np.arange(SAMPLES) * step
    if np.max(np.abs(rows[:, 0] - grid)) > 1e-3 * step:
        raise IntermodError(f"{path}: a sample is off the record's time grid")
    # current leaving the output: into the nfet's drain, less what the pfet sends in
    leave = rows[:, 1] - rows[:, 2]
    k = np.arange(SAMPLES)
    found = []
    for a, b, f3 in ((t.low, t.high, 2 * f1 - f2), (t.high, t.low, 2 * f2 - f1)):
        index = round(f3 / (f2 - f1))
        p = 2 * np.sum(leave * np.exp(-2j * np.pi * index * k / SAMPLES)) / SAMPLES
        ref = a[2] ** 2 * b[2].conjugate()
        found.append(complex(p * abs(ref) / ref))
    return found[0], found[1]


@dataclass(frozen=True)
class Prediction:
    corner: str
    im3_dbc: list[float]              # the worse product over the tones' amplitude
    in_phase: list[tuple[float, float]]
    array_part: list[float]           # the array's share of the mean in-phase part
    null: float                       # (1/R_O + 1/R_F)/g_u
    opt: float                        # where the mean in-phase part changes sign
    best: int                         # the code of the lowest IM3

    @property
    def improvement(self) -> float:
        return self.im3_dbc[0] - self.im3_dbc[31]


def crossing(values: list[float]) -> float:
    """The first code where a figure sampled at every code changes sign, linear between."""
    if not all(math.isfinite(v) for v in values):
        raise IntermodError("the predicted in-phase IM3 is not a number at some code")
    for c, a in enumerate(values):
        if a == 0:
            return float(c)
        if c + 1 < len(values) and a * values[c + 1] < 0:
            return c + a / (a - values[c + 1])
    raise IntermodError("the predicted in-phase IM3 keeps its sign over the codes")


def predict(n: Network, unit_sizes, ota_sizes, bias_point, f1: float, f2: float, amp_v: float,
            folder: Path = OUTPUT_STAGE) -> Prediction:
    """IM3 at each code: the array's pairs' cubic currents at VGND and the output stage's at
    the output, from the linear tones at the code, solved through the model at each
    product. The output stage's currents are taken at code 0's tones and turned to each
    code's reference phase; its tones change by well under 1% over the codes."""
    amp_side = amp_v / 2
    pair, k = pair_cubic(n, unit_sizes, bias_point)
    out_low, out_high = output_stage(n, ota_sizes, tones(n, 0, f1, f2, amp_side), f1, f2,
                                     folder / n.corner.name)
    dbc, phase, array_part = [], [], []
    for code in CODES:
        t = tones(n, code, f1, f2, amp_side)
        parts, mags, own = [], [], []
        for (a, b), f3, out in (((t.low, t.high), 2 * f1 - f2, out_low),
                                ((t.high, t.low), 2 * f2 - f1, out_high)):
            ref = a[2] ** 2 * b[2].conjugate()
            turn = ref / abs(ref)
            # each pair's gate moves -k times its own VGND under differential drive
            leave_g = code * pair.k3_pair * third(-k * a[0], -k * b[0])
            y = matrix(n, code, np.array([2j * math.pi * f3]))[0]
            v = np.linalg.solve(y, -np.array([leave_g, 0, out * turn], dtype=complex))
            v_array = np.linalg.solve(y, -np.array([leave_g, 0, 0], dtype=complex))
            parts.append((v[2] / turn).real / amp_side)
            own.append((v_array[2] / turn).real / amp_side)
            mags.append(abs(v[2]) / amp_side)
        dbc.append(20 * math.log10(max(mags)))
        phase.append(tuple(parts))
        array_part.append(sum(own) / 2)
    opt = crossing([sum(p) / 2 for p in phase])
    best = min(CODES, key=lambda c: dbc[c])
    return Prediction(n.corner.name, dbc, phase, array_part, (1 / n.r_o + 1 / n.r_f) / n.g_u, opt, best)


def predictions(spec: BbtiaSpec, networks: list[Network], unit_sizes, unit_points, ota_sizes,
                bias_points, folder: Path = OUTPUT_STAGE) -> list[dict]:
    """predicted.csv rows of the two-tone figures at each corner, on the schematic's g_u,
    and the null and optimum of the drawn block, whose g_u has the gates' wiring."""
    t = spec.two_tone
    bias_at = {p.corner.name: p for p in bias_points}
    drawn_at = {p.corner.name: p.g_u for p in unit_points}
    rows = []

    def row(fig, corner, v, unit, method):
        rows.append({"figure": fig, "corner": corner, "predicted": f"{v:.6g}", "unit": unit,
                     "method": method})

    for n in networks:
        name = n.corner.name
        p = predict(n, unit_sizes, ota_sizes, bias_at[name], t.f1_hz, t.f2_hz, t.amp_v, folder)
        row("null_code", name, p.null, "1", "(1/R_O + 1/R_F)/g_u, the schematic's g_u")
        row("opt_code", name, p.opt, "1", "where the in-phase part of IM3 changes sign, the mean of "
            "both products; " + METHOD)
        row("opt_offset", name, p.opt - p.null, "1", "opt_code less null_code")
        row("best_code", name, p.best, "1", "the code of the lowest IM3")
        row("im3_code_0", name, p.im3_dbc[0], "dBc", "the worse product at code 0; " + METHOD)
        row("im3_code_31", name, p.im3_dbc[31], "dBc", "the worse product at code 31; " + METHOD)
        row("improvement", name, p.improvement, "dB", "im3_code_0 less im3_code_31")
        row("array_in_phase", name, p.array_part[round(p.null)], "1", "the array's own share of the "
            "in-phase IM3 at the null's code, over the tone")
        null_drawn = (1 / n.r_o + 1 / n.r_f) / drawn_at[name]
        row("null_code_drawn", name, null_drawn, "1", "(1/R_O + 1/R_F)/g_u with the gates' wiring")
        row("opt_code_drawn", name, null_drawn + p.opt - p.null, "1", "null_code_drawn plus opt_offset")
    return rows


def margin(value: float, low: float, high: float) -> float:
    """The least distance from value to its bounds, negative outside them."""
    if not all(math.isfinite(x) for x in (value, low, high)) or low > high:
        raise IntermodError(f"no margin of {value} to {low} and {high}")
    return min(value - low, high - value)


def print_table(spec: BbtiaSpec, rows: list[dict]) -> None:
    """The two-tone predictions of predictions(), and each corner's margins of the drawn
    block's optimum to im3_code and of its null to null_mismatch."""
    got = {(r["figure"], r["corner"]): float(r["predicted"]) for r in rows}
    code_row = spec.limits.row("im3_code")
    low, high = code_row["min"], code_row["max"]
    print(f"bbtia two tones: M_opt {spec.m_opt:.2f}; margins of the drawn block's optimum to im3_code "
          f"{low:g} to {high:g} and of its null to null_mismatch {NULL_MIN:g} to {NULL_MAX:g}")
    print(f"{'corner':8} {'null':>6} {'opt':>6} {'offset':>6} {'best':>4} {'im3_0':>6} {'im3_31':>6} "
          f"{'gain_dB':>7} {'null_drawn':>10} {'opt_drawn':>9} {'opt_margin':>10} {'null_margin':>11}")
    for corner in spec.limits.corners:
        c = corner.name
        g = {f: got[(f, c)] for f in ("null_code", "opt_code", "opt_offset", "best_code", "im3_code_0",
                                      "im3_code_31", "improvement", "null_code_drawn", "opt_code_drawn")}
        print(f"{c:8} {g['null_code']:6.2f} {g['opt_code']:6.2f} {g['opt_offset']:6.2f} "
              f"{g['best_code']:4.0f} {g['im3_code_0']:6.1f} {g['im3_code_31']:6.1f} {g['improvement']:7.1f} "
              f"{g['null_code_drawn']:10.2f} {g['opt_code_drawn']:9.2f} "
              f"{margin(g['opt_code_drawn'], low, high):10.2f} "
              f"{margin(g['null_code_drawn'], NULL_MIN, NULL_MAX):11.2f}")
