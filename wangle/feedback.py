from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from . import device, kit, predicted, supply
from .ota import OtaPoint
from .passive import RF_W_UM, resistor_sigma
from .spec import BbtiaSpec, Corner

ROOT = Path(__file__).resolve().parent.parent


# bbtia: the loop of amplifier, feedback network and array, one half of the differential
# circuit, nodes VGND (g), the first stage's output (a) and the output (o)
BW_MIN_HZ = 8e6
# C_F is the largest whose least bandwidth over the corners keeps this margin, for the
# capacitance that the layout will add at VGND
BW_MARGIN = 0.2
PM_MIN_DEG = 45.0
CF_STEP_UM = 0.5
# C_F's units stand in a square of at most this many a side
CF_COUNT_MAX = 8
CODES = range(64)
F_BAND_HZ = 1e5
F_NOISE_HZ = 1e6
FREQ = np.logspace(4, 10.5, 1301)
# sigma multiple for the worst of 30 mismatch samples
EXTREME_OF_30 = 2.04


class FeedbackError(device.SizeError):
    """A feedback network the tool refuses."""


@dataclass
class Network:
    """What the loop sees at one corner."""
    corner: Corner
    ota: OtaPoint
    r_o: float
    r_f: float
    c_f: float
    r_sense: float
    g_u: float             # one unit's net conductance magnitude under differential drive
    c_on: float            # one unit's capacitance on a VGND, on and off
    c_off: float
    noise_unit: float      # one unit's drain noise into a VGND at 1 MHz, A^2/Hz
    psrr_currents: dict    # mismatch currents per volt of supply: node -> (A/V) at the code


def matrix(n: Network, code: int, s: np.ndarray, c_comp: float | None = None) -> np.ndarray:
    """Admittance matrices (len(s), 3, 3) of the half circuit; rows are the currents leaving
    g, a and o."""
    p = n.ota
    cc = p.c_comp if c_comp is None else c_comp
    y = np.zeros((len(s), 3, 3), dtype=complex)
    yf = 1 / n.r_f + s * n.c_f
    g_arr = -code * n.g_u
    c_g = p.c_in + code * n.c_on + (63 - code) * n.c_off
    # the pair device whose gate is this side's VGND has its drain on the other side's o1
    y[:, 0, 0] = 1 / n.r_o + g_arr + s * (c_g + p.c_gd1) + yf
    y[:, 0, 1] = s * p.c_gd1
    y[:, 0, 2] = -yf
    y[:, 1, 0] = -p.gm1 + s * p.c_gd1
    y[:, 1, 1] = p.gds1 + p.gds_load + p.gds_cmref + s * (p.c1 + cc + p.c_gd1)
    y[:, 1, 2] = -s * cc
    y[:, 2, 0] = -yf
    y[:, 2, 1] = p.gm2 - s * cc
    y[:, 2, 2] = p.gds_n + p.gds_p + 1 / n.r_sense + s * (p.c2 + cc) + yf
    return y


def closed_loop(n: Network, code: int, f: np.ndarray) -> np.ndarray:
    """v_o over the half source behind R_O: the differential gain V_od/V_s."""
    y = matrix(n, code, 2j * np.pi * f)
    rhs = np.zeros((len(f), 3, 1), dtype=complex)
    rhs[:, 0, 0] = 1 / n.r_o
    return np.linalg.solve(y, rhs)[:, 2, 0]


def loop_gain(n: Network, code: int, f: np.ndarray, c_comp: float | None = None) -> np.ndarray:
    """Return ratio of the pair's transconductance: its source replaced by a unit current
    leaving o1, T = gm1 times the VGND voltage that comes back."""
    y = matrix(n, code, 2j * np.pi * f, c_comp)
    y[:, 1, 0] += n.ota.gm1
    rhs = np.zeros((len(f), 3, 1), dtype=complex)
    rhs[:, 1, 0] = -1.0
    return n.ota.gm1 * np.linalg.solve(y, rhs)[:, 0, 0]


def phase_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """180 deg plus the phase of T at its last unity crossing, wrapped to (-180, 180], and
    the crossing's frequency."""
    mag = np.abs(t)
    above = mag >= 1
    cross = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(cross):
        raise FeedbackError("the loop gain has no unity crossing in the swept band")
    i = cross[-1]
    x = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    ph = np.angle(t[i]) + x * np.angle(t[i + 1] / t[i])
    fc = math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))
    pm = (180 + math.degrees(ph) + 180) % 360 - 180
    return (180.0 if pm == -180 else pm), fc


def bandwidth(f: np.ndarray, h: np.ndarray) -> float:
    """The first frequency above F_BAND_HZ where |h| falls 3 dB below its value there."""
    mag = np.abs(h)
    ref = np.interp(math.log(F_BAND_HZ), np.log(f), mag)
    edge = ref / math.sqrt(2)
    for i in range(np.searchsorted(f, F_BAND_HZ), len(f) - 1):
        if mag[i] >= edge > mag[i + 1]:
            x = (mag[i] - edge) / (mag[i] - mag[i + 1])
            return math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))
    raise FeedbackError("the closed loop does not fall 3 dB in the swept band")


def stable(n: Network, code: int, c_comp: float | None = None) -> bool:
    """No closed-loop pole in the right half-plane: the eigenvalues of the pencil (G, -C)."""
    g = matrix(n, code, np.array([0.0]), c_comp)[0].real
    c = (matrix(n, code, np.array([1.0]), c_comp)[0] - matrix(n, code, np.array([0.0]), c_comp)[0]).real
    poles = scipy.linalg.eigvals(g, -c)
    poles = poles[np.isfinite(poles)]
    return bool(np.all(poles.real < 0))


def input_noise(n: Network, code: int) -> float:
    """Input-referred noise density at F_NOISE_HZ (V/rtHz over the half source): R_O, R_F
    and the array's on units at VGND, the first stage at o1, the output devices and the
    sense resistor at the output."""
    kt4 = 4 * device.K_B * (n.corner.temp + 273.15)
    y = matrix(n, code, np.array([2j * np.pi * F_NOISE_HZ]))[0]
    z = np.linalg.inv(y)
    s_o = (abs(z[2, 0]) ** 2 * (kt4 / n.r_o + code * n.noise_unit)
           + abs(z[2, 0] - z[2, 2]) ** 2 * kt4 / n.r_f
           + abs(z[2, 1]) ** 2 * n.ota.noise_a
           + abs(z[2, 2]) ** 2 * (n.ota.noise_o + kt4 / n.r_sense))
    h = closed_loop(n, code, np.array([F_NOISE_HZ]))[0]
    return math.sqrt(s_o) / abs(h)


def psrr(n: Network, code: int) -> float:
    """Gain from the source over gain from VDD to the differential output, dB, at 1 MHz.
    The supply moves the array's and the first stage's loads through their output
    conductance, since their gates follow it, the output pfets through their gm as well,
    since their gates follow o1, and the output's common mode, which the divider holds at
    VDD/2, drives a common-mode current through each R_F. The mismatch of each pair of
    sides at EXTREME_OF_30 sigma leaves a differential current at g, a and o, and across
    R_F."""
    y = matrix(n, code, np.array([2j * np.pi * F_NOISE_HZ]))[0]
    z = np.linalg.inv(y)
    per_node = n.psrr_currents
    # a current across R_F leaves o and enters g
    transfer = {k: (z[2, 0] - z[2, 2] if k == "rf" else z[2, k]) for k in per_node}
    supply = math.sqrt(sum(abs(transfer[k]) ** 2 * (EXTREME_OF_30 * per_node[k](code)) ** 2 for k in per_node))
    h = closed_loop(n, code, np.array([F_NOISE_HZ]))[0]
    return 20 * math.log10(abs(h) / supply)


OUT = ROOT / "design" / "bbtia"
BW_CODES = (0, 31)
PM_CODE = 35
NULL_CODE = 31


def network(spec: BbtiaSpec, corner: Corner, ota_point, unit_point, bias_point, unit_sizes,
            ota_sizes, avt: dict[str, float], r_f: float, c_f_count: int, c_f_side: float,
            r_sense: float, sigma_rf: float) -> Network:
    """The loop's elements at one corner: the amplifier's small-signal figures, R_F and C_F
    (c_f_count by c_f_count units of c_f_side) at the corner, and the array's units on the
    bias's current (the schematic's g_u)."""
    vdd, vcm = corner.vdd, corner.vdd / 2
    us = unit_sizes
    # one unit's pair device and load on the bias's current
    id_w = bias_point.itail / 2 / us.pair.total
    sid_pair = device.noise(device.NFET, corner, us.pair_l, vcm - bias_point.vsrc, bias_point.vsrc,
                              id_a_um=id_w) * us.pair.total
    load = device.op(device.PFET, corner, us.load_l, vdd - vcm, 0.0, id_a_um=bias_point.iload / us.load.total)
    sid_load = device.noise(device.PFET, corner, us.load_l, vdd - vcm, 0.0,
                              id_a_um=bias_point.iload / us.load.total) * us.load.total
    gds_unit = load.gds_s_um * us.load.total
    # each load group's relative current spread, A_VT/sqrt(WL) times gm/ID
    sigma_unit = load.gm_id * avt[device.PFET] / math.sqrt(us.load.total * us.load_l)
    o, amp = ota_point, ota_sizes
    ol = device.op(device.PFET, corner, amp.load.l, vdd - o.o1, 0.0, vgs_v=vdd - o.loadg)
    sigma_load = ol.gm_id * avt[device.PFET] / math.sqrt(amp.load.width * amp.load.l)
    sigma_outp = (o.gm_p / o.i_q) * avt[device.PFET] / math.sqrt(amp.outp.width * amp.outp.l)
    # the divider sets the output's common mode at VDD/2, and the virtual grounds follow
    # it through R_F against R_O, so R_F carries a common-mode current of the supply
    g_o, g_f = 1 / spec.r_o_ohm, 1 / r_f
    i_rf = 0.5 * (1 - g_f / (g_f + g_o)) / r_f
    currents = {
        0: lambda code: math.sqrt(2 * code) * sigma_unit * gds_unit,
        1: lambda code: math.sqrt(2) * sigma_load * o.gds_load,
        2: lambda code: math.sqrt(2) * sigma_outp * (o.gm_p + o.gds_p),
        "rf": lambda code: math.sqrt(2) * sigma_rf * i_rf,
    }
    c_f = c_f_count ** 2 * kit.mim_cap(c_f_side, c_f_side, corner.cap)
    return Network(corner, o, spec.r_o_ohm, r_f, c_f, r_sense,
                   bias_point.g_u_devices, unit_point.c_vgnd_on, unit_point.c_vgnd_off,
                   sid_pair + sid_load, currents)


def least_bandwidth(networks: list[Network]) -> tuple[str, float]:
    """The lowest of the codes' bandwidths over the corners."""
    return device.worst({f"code {code} at {n.corner.name}": bandwidth(FREQ, closed_loop(n, code, FREQ))
                         for n in networks for code in BW_CODES}, least=True)


def choose_cf(make, capacitor: kit.Capacitor | None = None) -> tuple[int, float, tuple[str, float]]:
    """C_F as n by n units of one side (um, on a CF_STEP_UM grid within the limits of the
    kit's generator for cap_mim_m3_1). The side is the largest whose least bandwidth keeps
    BW_MARGIN over BW_MIN_HZ, and n is the least count for which that side lies within the
    limits, that is, for which one step past the generator's largest side no longer keeps
    the margin. make(n, side) gives the networks with that C_F. The bandwidth falls as C_F
    grows."""
    cap = capacitor or kit.capacitor(kit.MIM)
    lo = math.ceil(max(cap.w_min, cap.l_min) / CF_STEP_UM - 1e-9) * CF_STEP_UM
    hi = math.floor(min(cap.w_max, cap.l_max) / CF_STEP_UM + 1e-9) * CF_STEP_UM
    need = BW_MIN_HZ * (1 + BW_MARGIN)
    grid = [lo + k * CF_STEP_UM for k in range(int(round((hi - lo) / CF_STEP_UM)) + 1)]

    def meets(n, side):
        return least_bandwidth(make(n, side))[1] >= need

    n = next((k for k in range(1, CF_COUNT_MAX + 1) if not meets(k, hi + CF_STEP_UM)), None)
    if n is None:
        raise FeedbackError(f"C_F of {CF_COUNT_MAX} x {CF_COUNT_MAX} units of {hi + CF_STEP_UM:g} um "
                            f"still keeps the bandwidth over {need / 1e6:.1f} MHz")
    if not meets(n, lo):
        raise FeedbackError(f"even C_F of {n} x {n} units of {lo:g} um leaves the bandwidth under "
                            f"{need / 1e6:.1f} MHz")
    good, bad = 0, len(grid)
    if meets(n, grid[-1]):
        good = len(grid) - 1
    else:
        bad = len(grid) - 1
        while bad - good > 1:
            mid = (good + bad) // 2
            if meets(n, grid[mid]):
                good = mid
            else:
                bad = mid
    side = grid[good]
    cap.check(side, side)
    return n, side, least_bandwidth(make(n, side))


def stable_range(n: Network, c_comp: float | None = None) -> int:
    """The highest code up to which every code's closed loop is stable; -1 if code 0 is not."""
    top = -1
    for code in CODES:
        if not stable(n, code, c_comp):
            break
        top = code
    return top


def predictions(networks: list[Network], bias_supply: dict[str, float], r_divide: dict[str, float]
                ) -> list[dict]:
    rows = []

    def row(fig, n, v, unit, method):
        rows.append({"figure": fig, "corner": n.corner.name, "predicted": f"{v:.6g}",
                     "unit": unit, "method": method})

    for n in networks:
        bws = {code: bandwidth(FREQ, closed_loop(n, code, FREQ)) for code in BW_CODES}
        for code, bw in bws.items():
            row(f"bw_code_{code}", n, bw, "Hz", "closed-loop -3 dB against 100 kHz, half-circuit model of "
                "the amplifier's stages, R_F, C_F, R_O and the array")
        row("bw", n, min(bws.values()), "Hz", "the lower of codes 0 and 31")
        for name, cc in (("pm", None), ("pm_half_comp", n.ota.c_comp / 2)):
            t = loop_gain(n, PM_CODE, FREQ, cc)
            pm, fc = phase_margin(FREQ, t)
            what = "C_c" if cc is None else "C_c/2"
            row(name, n, pm, "deg", f"code {PM_CODE}, with {what}: 180 deg + phase of the pair's return ratio "
                "at its last unity crossing, wrapped")
            row(f"f_unity{'' if cc is None else '_half_comp'}", n, fc, "Hz", f"that crossing, with {what}")
            row(f"stable_max{'' if cc is None else '_half_comp'}", n, stable_range(n, cc), "1",
                f"highest code up to which the model's closed loop has no right-half-plane pole, with {what}")
        t_low = loop_gain(n, PM_CODE, np.array([F_BAND_HZ]))[0].real
        row("t_low", n, t_low, "1", f"real part of T at 100 kHz, code {PM_CODE}")
        noise = {code: math.sqrt(2) * input_noise(n, code) for code in (0, NULL_CODE)}
        for code, v in noise.items():
            row(f"inoise_code_{code}", n, v, "V/rtHz", "differential input-referred density at 1 MHz: R_O, "
                "R_F, the on units' drain noise, the first stage, the output devices, the sense resistor")
        row("penalty", n, 20 * math.log10(noise[NULL_CODE] / noise[0]), "dB", f"code {NULL_CODE} over code 0")
        row("psrr", n, psrr(n, NULL_CODE), "dB", f"code {NULL_CODE} at 1 MHz: the mismatch at "
            f"{EXTREME_OF_30:g} sigma of R_F under the output's common mode at VDD/2, of the array's "
            "and first stage's loads' output conductance and of the output pfets' gm")
        idd = n.ota.supply() + bias_supply[n.corner.name] + supply.divider(n.corner, r_divide[n.corner.name])
        row("idd", n, idd, "A", "code 63: the amplifier, the divider, the array's 63 tails and the bias")
        row("r_f", n, n.r_f, "ohm", "res_high_po at the corner, ngspice")
        row("c_f", n, n.c_f, "F", "cap_mim_m3_1 at the corner's cap model")
    return rows


def write_params(rf_l: float, c_f_count: int, c_f_side: float, rref: float, path: Path) -> None:
    lines = [f"* {predicted.GENERATOR}",
             "* bbtia feedback sizes in um, C_F in capacitor_m units; rref in ohm is the bench's",
             f".param resistor_w={RF_W_UM:g} resistor_l={rf_l:g} capacitor_w={c_f_side:g} capacitor_l={c_f_side:g}"
             f" capacitor_m={c_f_count ** 2}",
             f".param rref={rref:g}"]
    path.write_text("\n".join(lines) + "\n")


def size_feedback(spec: BbtiaSpec, unit_sizes, unit_points: list, bias_sizes, bias_points: list,
                  ota_sizes, ota_points: list, avt: dict[str, float], r_f: dict[str, float], rf_l: float,
                  r_sense: dict[str, float], r_divide: dict[str, float], out: Path = OUT,
                  more=None) -> list[Network]:
    """Choose C_F for the bandwidth row at the slowest corner, write bbtia's parameter file
    and predicted.csv into out, and print the loop's predictions. more, given the chosen
    networks, returns further rows of predicted.csv. Return the networks."""
    corners = spec.limits.corners
    at = {c.name: {} for c in corners}
    for kind, points in (("ota", ota_points), ("unit", unit_points), ("bias", bias_points)):
        for p in points:
            at[p.corner.name][kind] = p

    sigma_rf = resistor_sigma(RF_W_UM, rf_l)

    def make(count, side):
        return [network(spec, c, at[c.name]["ota"], at[c.name]["unit"], at[c.name]["bias"],
                        unit_sizes, ota_sizes, avt, r_f[c.name], count, side, r_sense[c.name], sigma_rf)
                for c in corners]

    count, side, (where, least) = choose_cf(make)
    networks = make(count, side)
    rows = predictions(networks, {p.corner.name: supply.array_and_bias(p) for p in bias_points}, r_divide)
    if more is not None:
        rows += more(networks)
    out.mkdir(parents=True, exist_ok=True)
    write_params(rf_l, count, side, bias_sizes.rref, out / "bbtia_params.spice")
    predicted.write(rows, out / "predicted.csv")
    got = {(r["figure"], r["corner"]): float(r["predicted"]) for r in rows}
    print(f"bbtia: C_F {count} x {count} units of {side:g} x {side:g} um "
          f"({count ** 2 * kit.mim_cap(side, side) * 1e12:.2f} pF at nominal), "
          f"the least bandwidth {least / 1e6:.2f} MHz at {where}; R_F's spread {sigma_rf:.2%} (60 samples)")
    print(f"{'corner':8} {'bw0_MHz':>8} {'bw31_MHz':>8} {'pm_deg':>7} {'pm_half':>7} {'stable':>6} "
          f"{'stable_half':>11} {'penalty_dB':>10} {'psrr_dB':>7} {'idd_mA':>7}")
    for c in corners:
        g = {f: got[(f, c.name)] for f, _ in rows_by_corner(rows, c.name)}
        print(f"{c.name:8} {g['bw_code_0'] / 1e6:8.2f} {g['bw_code_31'] / 1e6:8.2f} {g['pm']:7.1f} "
              f"{g['pm_half_comp']:7.1f} {g['stable_max']:6.0f} {g['stable_max_half_comp']:11.0f} "
              f"{g['penalty']:10.2f} {g['psrr']:7.1f} {g['idd'] * 1e3:7.3f}")
    return networks


def rows_by_corner(rows: list[dict], corner: str) -> list[tuple[str, dict]]:
    return [(r["figure"], r) for r in rows if r["corner"] == corner]
