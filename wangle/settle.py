from __future__ import annotations

import argparse
import datetime
import math
import os
import platform
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate

from . import bias, probe, sim
from .spec import load_bbtia

ROOT = Path(__file__).resolve().parent.parent
TRAN_BENCH = ROOT / "benches" / "settle_tran.sp"
AC_BENCH = ROOT / "benches" / "settle_g_ac.sp"
BIAS_PARAMS = ROOT / "design" / "ngc_bias" / "ngc_bias_params.spice"
SPEC = ROOT / "specs" / "bbtia.toml"
REPORT = ROOT / "reports" / "settle-ngc_bias.md"
VIEWS = bias.NETLISTS
GUARDED = ("rref", "vbn", "vbp", "vbg", "ready", "vgndp", "vgndn")
# the vectors the transient bench writes to settle.txt, in its order
WRITTEN = ("v(rref)", "v(vbn)", "v(vbg)", "v(ready)", "i(vp)", "i(vn)", "v(vdd)")

# settling band and ripple limit, both relative
BAND = 1e-3
RIPPLE_MAX = 1e-3
# the fewest samples a measurement window may hold
MIN_POINTS = 20
# even points to a period at which the in-phase part reads the record
GRID = 256

# stability runs
CAPS_F = (0.0, 10e-12, 50e-12)
STEP_T = 2e-6
EDGE_T = 1e-9
STABILITY_STOP = 30e-6
# after the code step has settled, a pulse of KICK_A for KICK_W drawn from rref at KICK_T;
# the code step alone moves the reference by under 1%
KICK_A = 5e-6
KICK_T = 15e-6
KICK_W = 100e-9
NO_KICK = {"ikick": 0.0, "tkick": 1.0, "wkick": 1e-9}
FINAL_WINDOW = 2e-6
RIPPLE_WINDOW = 5e-6
# how far the reference current may move between the operating point and the end
OP_SHIFT = 0.01
# largest time step: 20 points in a period at 5 MHz, where the reference would ring
TMAX = 10e-9

# start-up runs
SUPPLY_RAMP = 1e-6
CODE_ON = 31
# the enable run adds the group of 32 to CODE_ON
CODE_ALL = 63
# per side; at 5 mV the pair's compression already takes 0.3% off g at ss_cold
DRIVE_V = 2e-3
DRIVE_HZ = 1e6
PERIODS = 2
AT = 20e-6
STARTUP_STOP = 60e-6
STARTUP_CORNERS = ("ss_cold", "tt")
# the budget of g_u about its target
G_HIGH, G_LOW = 0.035, 0.045


class SettleError(sim.SimError):
    """A waveform, window or record that gives no figure."""


def read_wrdata(path: str | Path, names) -> dict[str, np.ndarray]:
    """The columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames: time, then names in that order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise SettleError(f"{path}: cannot read: {exc.strerror}") from exc
    lines = [l for l in text.splitlines() if l.strip()]
    want = ["time"] + [n.lower() for n in names]
    if not lines or lines[0].lower().split() != want:
        head = lines[0].strip() if lines else ""
        raise SettleError(f"{path}: header {head!r} is not {' '.join(want)!r}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            row = [float(p) for p in parts]
        except ValueError:
            row = []
        if len(row) != len(want) or not all(math.isfinite(v) for v in row):
            raise SettleError(f"{path}:{n}: not a row of {len(want)} numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} rows; a waveform needs at least 2")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise SettleError(f"{path}: time does not rise")
    return {name: data[:, k] for k, name in enumerate(["time"] + list(names))}


def _waveform(t, y) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise SettleError("a waveform needs equal time and value arrays of at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SettleError("the waveform holds a value that is not a number")
    if not np.all(np.diff(t) > 0):
        raise SettleError("the waveform's time does not rise")
    return t, y


def _window(t: np.ndarray, start: float, stop: float, min_points: int, what: str) -> np.ndarray:
    """The samples from start to stop, which must lie inside the record."""
    slack = 1e-9 * (t[-1] - t[0])
    if not (start < stop and start >= t[0] - slack and stop <= t[-1] + slack):
        raise SettleError(f"{what}: window {start:.4g} to {stop:.4g} s is not inside the "
                          f"record, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t >= start - slack) & (t <= stop + slack)
    count = int(inside.sum())
    if count < min_points:
        raise SettleError(f"{what}: {count} points from {start:.4g} to {stop:.4g} s; "
                          f"at least {min_points} are needed")
    return inside


def _mean(t: np.ndarray, y: np.ndarray) -> float:
    """Time-weighted mean, since a transient's steps are not even."""
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


@dataclass(frozen=True)
class Settling:
    time: float  # from t0 to the last entry into the band
    final: float  # mean over the late window
    peak: float  # largest deviation from final after t0, relative


def settling(t, y, t0: float, band: float = BAND, window: float = FINAL_WINDOW,
             min_points: int = MIN_POINTS) -> Settling:
    """Time from t0 until y stays within band (relative) of its final value, the mean
    over the last window of the record; the crossing is interpolated between samples.

    A record whose late window is not all inside the band never settled, and gives no
    figure. A record that stays inside the band from t0 on settles in zero time."""
    t, y = _waveform(t, y)
    if not band > 0:
        raise SettleError(f"settling: band {band!r} is not positive")
    late = _window(t, t[-1] - window, t[-1], min_points, "settling's final value")
    if not t[0] <= t0 < t[late][0]:
        raise SettleError(f"settling: t0 = {t0:.4g} s is not before the late window, "
                          f"which starts at {t[late][0]:.4g} s")
    final = _mean(t[late], y[late])
    if final == 0:
        raise SettleError("settling: the final value is zero, so a relative band has no width")
    tol = band * abs(final)
    after = t >= t0
    dev = np.abs(y - final)
    peak = float(dev[after].max() / abs(final))
    outside = np.flatnonzero(after & (dev > tol))
    if outside.size and late[outside[-1]]:
        raise SettleError(f"settling: the waveform is outside {band:g} of its final value "
                          f"{final:.6g} at {t[outside[-1]]:.4g} s, inside the late window; "
                          "it never settles")
    if not outside.size:
        return Settling(0.0, final, peak)
    k = outside[-1]
    edge = final + tol if y[k] > final else final - tol
    frac = (y[k] - edge) / (y[k] - y[k + 1])
    return Settling(float(t[k] + frac * (t[k + 1] - t[k]) - t0), final, peak)


def ripple(t, y, window: float = RIPPLE_WINDOW, min_points: int = MIN_POINTS) -> float:
    """Peak-to-peak of y over the last window of the record, relative to its mean."""
    t, y = _waveform(t, y)
    inside = _window(t, t[-1] - window, t[-1], min_points, "ripple")
    mean = _mean(t[inside], y[inside])
    if mean == 0:
        raise SettleError("ripple: the mean is zero, so a relative ripple has no size")
    return float((y[inside].max() - y[inside].min()) / abs(mean))


def steady(rip: float) -> bool:
    """Whether a reference's ripple is below RIPPLE_MAX; a ripple that is not a number
    is not."""
    return bool(rip < RIPPLE_MAX)


def in_phase(t, y, freq: float, t_end: float, periods: int = PERIODS,
             min_points: int = MIN_POINTS) -> float:
    """Amplitude of the part of y in phase with sin(2 pi freq t), over the whole periods
    that end at t_end.

    The record is read at even midpoints of the window, GRID to a period, so that a
    constant and every harmonic below GRID/2 drop out of the correlation. A linear drift
    does not: its slope, the line through the means of the single periods, is taken off
    first, so that a settling DC current does not leak into the figure."""
    t, y = _waveform(t, y)
    if not (freq > 0 and isinstance(periods, int) and periods >= 1):
        raise SettleError(f"in-phase part: frequency {freq!r} and periods {periods!r} "
                          "must be positive")
    start = t_end - periods / freq
    inside = np.flatnonzero(_window(t, start, t_end, min_points * periods, "in-phase part"))
    # a straight line between samples would take about (2 pi freq dt)^2/12 off the figure
    near = slice(max(inside[0] - 2, 0), inside[-1] + 3)
    grid = start + (np.arange(GRID * periods) + 0.5) / (GRID * freq)
    yg = interpolate.CubicSpline(t[near], y[near])(grid)
    if periods > 1:
        means = yg.reshape(periods, GRID).mean(axis=1)
        centres = grid.reshape(periods, GRID).mean(axis=1)
        slope = np.polyfit(centres, means, 1)[0]
        yg = yg - slope * (grid - grid.mean())
    return float(2 * np.mean(yg * np.sin(2 * math.pi * freq * grid)))


def conductance(t, i_p, i_n, amp: float, freq: float, t_end: float,
                periods: int = PERIODS) -> float:
    """Per-side conductance from the pin sources' currents under a differential sine of
    amp a side, with the sign of the array bench: a negative conductance is positive."""
    if not amp > 0:
        raise SettleError(f"conductance: drive amplitude {amp!r} is not positive")
    return in_phase(t, np.asarray(i_p, dtype=float) - np.asarray(i_n, dtype=float),
                    freq, t_end, periods) / (2 * amp)


def rise_time(t, y, level: float) -> float:
    """Time from which y stays at or above level, interpolated; a glitch above it
    earlier does not count."""
    t, y = _waveform(t, y)
    below = np.flatnonzero(y < level)
    if not below.size:
        return float(t[0])
    k = below[-1]
    if k == len(t) - 1:
        raise SettleError(f"the waveform ends below {level:.4g}")
    return float(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))


def read_rref(path: Path = BIAS_PARAMS) -> float:
    """The reference resistor of the bias's parameter file, in ohm."""
    try:
        value = bias.read_params(path).get("rref", math.nan)
    except bias.BiasError as exc:
        raise SettleError(str(exc)) from None
    if not (math.isfinite(value) and value > 0):
        raise SettleError(f"{path}: rref is not set to a positive number of ohm")
    return value


def bits(code_from: int, code_to: int) -> dict[str, int]:
    for code in (code_from, code_to):
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise SettleError(f"code {code!r} is outside 0 to 63")
    out = {f"from_{k}": (code_from >> k) & 1 for k in range(6)}
    out.update({f"to_{k}": (code_to >> k) & 1 for k in range(6)})
    return out


def prepare(folder: Path, corner, view: str, title: str, params: dict, guard: bool,
            views: dict | None = None) -> None:
    """A run folder: the kit at the corner, both netlists of the view (from views, VIEWS
    by default), and run.spice with the run's parameters and, for a transient, the
    guard."""
    views = VIEWS if views is None else views
    if view not in views:
        raise SettleError(f"unknown view {view!r} (known: {', '.join(views)})")
    for netlist in views[view]:
        if not netlist.is_file():
            raise SettleError(f"{view} netlist {netlist} is missing: build it first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(sim.header(corner, f"{title}, {view}"))
    shutil.copy(views[view][0], folder / "bias.spice")
    shutil.copy(views[view][1], folder / "array.spice")
    text = ".param " + " ".join(f"{k}={v:.10g}" if isinstance(v, float) else f"{k}={v}"
                                for k, v in params.items()) + "\n"
    if guard:
        text += probe.guard(GUARDED, corner.vdd)
    (folder / "run.spice").write_text(text)


def check_code(found: dict, name: str, code: int, supply: float, where: str) -> None:
    """The bits read back as the code times the supply; both are printed to six digits."""
    (got,) = sim.need(found, [name], where)
    if abs(got - code * supply) > 1e-5 * 63 * max(supply, 1.0):
        raise SettleError(f"{where}: {name} = {got:.6g}, not code {code} at {supply:g} V")


def check_op(found: dict, vdd: float, where: str) -> float:
    """The reference is on and ready is high at the operating point; its current."""
    iref, ready = sim.need(found, ["iref_op", "ready_op"], where)
    if not iref > 0:
        raise SettleError(f"{where}: the operating point leaves the reference off "
                          f"({iref:.4g} A)")
    if not ready > vdd / 2:
        raise SettleError(f"{where}: ready is {ready:.4g} V at the operating point")
    return iref


def run_transient(folder: Path, corner, view: str, title: str, params: dict, tstop: float,
                  views: dict | None = None):
    """One guarded transient of the settle bench; its printed values, the record and
    its run time."""
    folder = Path(folder)
    params = {**params, "tstop": tstop, "tmax": TMAX, "tedge": EDGE_T}
    prepare(folder, corner, view, title, params, guard=True, views=views)
    # a record left by an earlier run must not stand in for this one's
    (folder / "settle.txt").unlink(missing_ok=True)
    start = time.monotonic()
    found = probe.run_guarded(TRAN_BENCH.read_text(), folder, "settle_tran", tstop)
    seconds = time.monotonic() - start
    return found, read_wrdata(folder / "settle.txt", WRITTEN), seconds


def run_stability(corner, view: str, cref: float, rref: float, folder: Path,
                  views: dict | None = None) -> dict:
    """The array stepped from code 0 to 63 at STEP_T with cref on rref: settling of the
    reference current and of vbn, and the reference's ripple at the end."""
    params = {"rref": rref, "cref": cref, "vstart": corner.vdd, "tramp": EDGE_T,
              "tstep": STEP_T, "amp": 0.0, "freq": DRIVE_HZ, **bits(0, 63),
              "ikick": KICK_A, "tkick": KICK_T, "wkick": KICK_W}
    found, rec, seconds = run_transient(folder, corner, view, "settle stability", params,
                                        STABILITY_STOP, views)
    where = f"{folder}/settle_tran.log"
    check_code(found, "bits_op", 0, corner.vdd, where)
    check_code(found, "bits_end", 63, corner.vdd, where)
    iref_op = check_op(found, corner.vdd, where)
    t = rec["time"]
    iref = rec["v(rref)"] / rref
    # the code step, on the record up to a microsecond before the kick
    before = t <= KICK_T - 1e-6
    ref = settling(t[before], iref[before], STEP_T)
    kick = settling(t, iref, KICK_T + KICK_W)
    # the reference should not follow the load; an operating point far from the end
    # state is most likely the beta multiplier's state without current
    if not abs(iref_op / ref.final - 1) <= OP_SHIFT:
        raise SettleError(f"{where}: the reference current is {iref_op:.4g} A at the "
                          f"operating point and {ref.final:.4g} A at the end")
    vbn = settling(t[before], rec["v(vbn)"][before], STEP_T)
    rip = ripple(t, iref)
    return {"iref_op": iref_op, "iref": ref.final, "iref_settle": ref.time, "iref_peak": ref.peak,
            "kick_settle": kick.time, "kick_peak": kick.peak,
            "vbn_settle": vbn.time, "vbn_peak": vbn.peak, "ripple": rip,
            "passed": steady(rip), "seconds": seconds}


def run_startup(corner, view: str, case: str, rref: float, folder: Path,
                views: dict | None = None) -> dict:
    """The array's per-side conductance AT after the supply ramp (case supply, code
    CODE_ON throughout) or after the group of 32 is enabled (case enable, CODE_ON to
    CODE_ALL), and over the last periods of the record."""
    if case == "supply":
        code_from = code_to = CODE_ON
        params = {"vstart": 0.0, "tramp": SUPPLY_RAMP, "tstep": 2 * STARTUP_STOP}
        event = 0.0
    elif case == "enable":
        code_from, code_to = CODE_ON, CODE_ALL
        params = {"vstart": corner.vdd, "tramp": EDGE_T, "tstep": STEP_T}
        event = STEP_T
    else:
        raise SettleError(f"unknown start-up case {case!r} (known: supply, enable)")
    params.update({**NO_KICK, "rref": rref, "cref": 0.0, "amp": DRIVE_V, "freq": DRIVE_HZ,
                   **bits(code_from, code_to)})
    found, rec, seconds = run_transient(folder, corner, view, f"settle start-up, {case}",
                                        params, STARTUP_STOP, views)
    where = f"{folder}/settle_tran.log"
    check_code(found, "bits_op", code_from, params["vstart"], where)
    check_code(found, "bits_end", code_to, corner.vdd, where)
    if case == "enable":
        check_op(found, corner.vdd, where)
    t = rec["time"]
    rise = fall = float("nan")
    if case == "supply":
        rise = rise_time(t, rec["v(ready)"], corner.vdd / 2)
    else:
        low = np.flatnonzero(rec["v(ready)"] < corner.vdd / 2)
        if low.size:
            fall = float(t[low[0]])
    g_at = conductance(t, rec["i(vp)"], rec["i(vn)"], DRIVE_V, DRIVE_HZ, event + AT)
    g_late = conductance(t, rec["i(vp)"], rec["i(vn)"], DRIVE_V, DRIVE_HZ, STARTUP_STOP)
    return {"code": code_to, "event": event, "ready_rise": rise, "ready_fall": fall,
            "g_at": g_at, "g_late": g_late, "seconds": seconds}


def run_ac(corner, view: str, code: int, rref: float, folder: Path,
           views: dict | None = None) -> dict:
    """The settled circuit's per-side conductance at DRIVE_HZ from an AC run at code."""
    folder = Path(folder)
    params = {"rref": rref, "cref": 0.0, "freq": DRIVE_HZ, **bits(code, code)}
    prepare(folder, corner, view, "settle conductance", params, guard=False, views=views)
    start = time.monotonic()
    out = sim.run(AC_BENCH.read_text(), folder, "settle_g_ac")
    seconds = time.monotonic() - start
    found = sim.values(out)
    where = f"{folder}/settle_g_ac.log"
    check_code(found, "bits_op", code, corner.vdd, where)
    check_op(found, corner.vdd, where)
    f, g = sim.need(found, ["f_ac", "g_ac"], where)
    if abs(f / DRIVE_HZ - 1) > 1e-6:
        raise SettleError(f"{where}: the AC result is at {f:g} Hz, not {DRIVE_HZ:g} Hz")
    return {"g_ac": g, "seconds": seconds}


def budget(step: float, target: float) -> bool:
    """Whether a per-unit step lies within +G_HIGH / -G_LOW of target."""
    return target * (1 - G_LOW) <= step <= target * (1 + G_HIGH)


@dataclass
class Job:
    kind: str  # stability, startup or ac
    corner: object
    view: str
    folder: Path
    cref: float = 0.0
    case: str = ""
    code: int = 0


def run_job(job: Job, rref: float, views: dict | None = None):
    """A job's result, or the error that stopped it, as text."""
    try:
        if job.kind == "stability":
            return run_stability(job.corner, job.view, job.cref, rref, job.folder, views)
        if job.kind == "startup":
            return run_startup(job.corner, job.view, job.case, rref, job.folder, views)
        return run_ac(job.corner, job.view, job.code, rref, job.folder, views)
    except sim.SimError as exc:
        return str(exc)


def snapshot(views: list[str], folder: Path) -> tuple[dict, list[str]]:
    """Copies of the views' netlists taken once, so that every run reads the same files
    while they are rebuilt; each copy's source and modification time."""
    folder.mkdir(parents=True, exist_ok=True)
    copies, inputs = {}, []
    for view in views:
        if view not in VIEWS:
            raise SettleError(f"unknown view {view!r} (known: {', '.join(VIEWS)})")
        pair = []
        for cell, netlist in zip(("ngc_bias", "ngc_array"), VIEWS[view]):
            copy = folder / f"{cell}_{view}.spice"
            try:
                stamp = netlist.stat().st_mtime
                shutil.copyfile(netlist, copy)
            except OSError as exc:
                raise SettleError(f"{view} netlist {netlist} cannot be read: {exc.strerror}; "
                                  "build it first") from exc
            pair.append(copy)
            name = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
            when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
            inputs.append(f"{name} of {when:%Y-%m-%d %H:%M} UTC")
        copies[view] = tuple(pair)
    return copies, inputs


def plan(corners, extracted: set[str], out: Path) -> list[Job]:
    """Stability at every corner and capacitance on the schematic and at the largest
    capacitance on the extracted view; start-up and its AC runs at STARTUP_CORNERS."""
    jobs = []
    for view in ("schematic", "extracted"):
        for c in corners:
            if view == "extracted" and c.name not in extracted:
                continue
            for cref in CAPS_F if view == "schematic" else CAPS_F[-1:]:
                folder = out / "stability" / f"{c.name}_{cref * 1e12:g}pF_{view}"
                jobs.append(Job("stability", c, view, folder, cref=cref))
    for name in STARTUP_CORNERS:
        for c in (c for c in corners if c.name == name):
            for view in ["schematic"] + (["extracted"] if name in extracted else []):
                for case in ("supply", "enable"):
                    folder = out / "startup" / f"{c.name}_{case}_{view}"
                    jobs.append(Job("startup", c, view, folder, case=case))
                for code in (CODE_ON, CODE_ALL):
                    folder = out / "ac" / f"{c.name}_{code}_{view}"
                    jobs.append(Job("ac", c, view, folder, code=code))
    return jobs


def stability_table(jobs, results) -> tuple[list[str], list[str]]:
    lines = ["| corner | view | C on rref (pF) | I_ref (uA) | I_ref settling (us) | I_ref peak (%) "
             "| vbn settling (us) | vbn peak (%) | kick settling (us) | kick peak (%) "
             "| I_ref ripple (%) | result | run (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for job, r in zip(jobs, results):
        if job.kind != "stability":
            continue
        head = f"| {job.corner.name} | {job.view} | {job.cref * 1e12:g} "
        if isinstance(r, str):
            lines.append(head + "| | | | | | | | | fail (no figure) | |")
            failures.append(f"stability at {job.corner.name}, {job.view}, "
                            f"{job.cref * 1e12:g} pF: {r}")
            continue
        verdict = "pass" if r["passed"] else "fail"
        if not r["passed"]:
            failures.append(f"stability at {job.corner.name}, {job.view}, {job.cref * 1e12:g} pF: "
                            f"ripple {r['ripple'] * 100:.3g}% is not below {RIPPLE_MAX * 100:g}%")
        lines.append(head + f"| {r['iref'] * 1e6:.4g} | {r['iref_settle'] * 1e6:.3g} "
                     f"| {r['iref_peak'] * 100:.3g} | {r['vbn_settle'] * 1e6:.3g} "
                     f"| {r['vbn_peak'] * 100:.3g} | {r['kick_settle'] * 1e6:.3g} "
                     f"| {r['kick_peak'] * 100:.3g} | {r['ripple'] * 100:.3g} | {verdict} "
                     f"| {r['seconds']:.1f} |")
    return lines, failures


def startup_table(jobs, results, g_u: float) -> tuple[list[str], list[str]]:
    ac = {(j.corner.name, j.view, j.code): r for j, r in zip(jobs, results) if j.kind == "ac"}
    lines = ["| case | corner | view | code | ready rises (us) "
             f"| g/code at {AT * 1e6:g} us (mS) "
             "| from target (%) | within budget | g/code late (mS) | g/code AC (mS) "
             f"| at {AT * 1e6:g} us from AC (%) | run (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for job, r in zip(jobs, results):
        if job.kind != "startup":
            continue
        where = f"start-up {job.case} at {job.corner.name}, {job.view}"
        code = CODE_ON if job.case == "supply" else CODE_ALL
        head = f"| {job.case} | {job.corner.name} | {job.view} | {code} "
        settled = ac.get((job.corner.name, job.view, code))
        if isinstance(r, str) or isinstance(settled, str) or settled is None:
            lines.append(head + "| | | | no figure | | | | |")
            why = r if isinstance(r, str) else f"the AC run: {settled}"
            failures.append(f"{where}: {why}")
            continue
        step, late, held = r["g_at"] / code, r["g_late"] / code, settled["g_ac"] / code
        inside = budget(step, g_u)
        if not inside:
            failures.append(f"{where}: g/code {step * 1e3:.4g} mS at {AT * 1e6:g} us is outside "
                            f"+{G_HIGH * 100:g}% / -{G_LOW * 100:g}% of {g_u * 1e3:g} mS")
        if math.isfinite(r["ready_rise"]):
            ready = f"{r['ready_rise'] * 1e6:.3g}"
        elif math.isfinite(r["ready_fall"]):
            ready = f"falls at {r['ready_fall'] * 1e6:.3g}"
            failures.append(f"{where}: ready falls at {r['ready_fall'] * 1e6:.3g} us")
        else:
            ready = "stays high"
        lines.append(head + f"| {ready} | {step * 1e3:.4f} | {(step / g_u - 1) * 100:+.2f} "
                     f"| {'yes' if inside else 'no'} | {late * 1e3:.4f} | {held * 1e3:.4f} "
                     f"| {(step / held - 1) * 100:+.2f} "
                     f"| {r['seconds'] + settled['seconds']:.1f} |")
    return lines, failures


def write_report(path: Path, command: str, rref: float, inputs: list[str], stability: list[str],
                 startup: list[str], failures: list[str], g_u: float) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    caps = ", ".join(f"{c * 1e12:g}" for c in CAPS_F)
    text = [
        f"<!-- generated by {command} (wangle/settle.py), run of "
        f"{datetime.date.today().isoformat()}; do not edit -->",
        "# ngc_bias: settling and start-up with ngc_array",
        "",
        f"ngc_bias drives ngc_array in ngspice on {platform.node() or 'this machine'}, with "
        f"rref = {rref:g} ohm from the bias's parameter file between the rref pin and "
        "ground. The schematic view is the pair of xschem netlists and the extracted view "
        "the pair of merged Magic extractions of `make pex`. Every run reads copies taken "
        f"when the command started, of {', '.join(inputs)}. Each run is one single-threaded "
        "ngspice process, and its run time is given beside its figures. A transient stops "
        f"as a failure when one of {', '.join(GUARDED)} leaves the rails by more than "
        f"{probe.MARGIN:g} V.",
        "",
        "## Stability of the reference",
        "",
        f"Each run starts from the operating point at code 0 with {caps} pF from rref to "
        f"ground, steps every bit to VDD at {STEP_T * 1e6:g} us, draws a pulse of "
        f"{KICK_A * 1e6:g} uA for {KICK_W * 1e9:g} ns from rref at {KICK_T * 1e6:g} us and "
        f"ends at {STABILITY_STOP * 1e6:g} us. The reference current is v(rref)/rref. A "
        f"settling time runs from the step (or the pulse's end) until the waveform stays "
        f"within {BAND * 100:g}% of its final value, the mean over the last "
        f"{FINAL_WINDOW * 1e6:g} us before the next event, and is zero when the event never "
        "moves it that far. The peak is the largest deviation from the final value after "
        "the event. The ripple is the reference current's peak-to-peak "
        f"over the last {RIPPLE_WINDOW * 1e6:g} us relative to its mean, and a run passes "
        f"when it is below {RIPPLE_MAX * 100:g}%. A waveform that is still outside the band "
        "in the final window has no settling time and fails.",
        "",
        *stability,
        "",
        "## Start-up",
        "",
        f"The virtual grounds sit at half the supply with a differential sine of "
        f"{DRIVE_V * 1e3:g} mV a side at {DRIVE_HZ / 1e6:g} MHz. In the supply case the "
        f"supply ramps from 0 to VDD in {SUPPLY_RAMP * 1e6:g} us from time zero with code "
        f"{CODE_ON} set, its bits following the supply. In the enable case the run starts "
        f"from the operating point at code {CODE_ON} and the group of 32 is enabled at "
        f"{STEP_T * 1e6:g} us. The conductance is the part of the pin current in phase with "
        f"the drive over the {PERIODS} whole periods that end {AT * 1e6:g} us after the "
        f"supply ramp starts or the group is enabled, per side and divided by the code. A "
        "linear drift of the pin current is taken off first, and a constant and the "
        "harmonics drop out. The late figure is the same measurement "
        f"over the periods that end at {STARTUP_STOP * 1e6:g} us, and the AC figure comes "
        f"from an AC run of the settled circuit at the same code. The coupled gates recover "
        "through their pseudo-resistors with a time constant of up to 0.4 s, so the late "
        "window shows what is left of a disturbance of the gates, not its end; the AC run "
        "shows the end. The target is "
        f"{g_u * 1e3:g} mS a unit within +{G_HIGH * 100:g}% / -{G_LOW * 100:g}%. Ready rises "
        "when it last crosses half the supply upwards. The run time is the transient's and the AC "
        "run's together.",
        "",
        *startup,
        "",
        "## Failures",
        "",
    ]
    text += [f"- {f}" for f in failures] if failures else ["None."]
    path.write_text("\n".join(text) + "\n")


def cli(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="wangle settle")
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--corners", default="", help="corners to run, comma-separated; all by default")
    ap.add_argument("--extracted", default="tt,ss_cold",
                    help="corners that also run on the extracted view, comma-separated")
    ap.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", default=str(ROOT / "build" / "settle"))
    ap.add_argument("--report", default=str(REPORT))
    args = ap.parse_args(argv)
    if args.workers < 1:
        raise SettleError(f"--workers {args.workers}: at least one is needed")
    spec = load_bbtia(args.spec)
    corners = list(spec.limits.corners)
    if args.corners:
        corners = [spec.limits.corner(n) for n in args.corners.split(",") if n]
    extracted = {n for n in args.extracted.split(",") if n}
    for n in extracted:
        spec.limits.corner(n)
    rref = read_rref(BIAS_PARAMS)
    jobs = plan(corners, extracted, Path(args.out))
    views, inputs = snapshot(sorted({j.view for j in jobs}), Path(args.out) / "netlists")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda j: run_job(j, rref, views), jobs))
    stability, failed = stability_table(jobs, results)
    startup, failed_startup = startup_table(jobs, results, spec.g_u_s)
    failures = failed + failed_startup
    # where the runs and the report go, and how many run at once, change no figure
    chosen = (("--spec", args.spec), ("--corners", args.corners), ("--extracted", args.extracted))
    shown = [f"{flag} {value}" for flag, value in chosen if value != ap.get_default(flag[2:])]
    command = " ".join(["wangle settle"] + shown)
    write_report(Path(args.report), command, rref, inputs, stability, startup, failures,
                 spec.g_u_s)
    print("\n".join(stability))
    print()
    print("\n".join(startup))
    for f in failures:
        print(f"fail: {f}")
    print(f"report: {args.report}")
    return 1 if failures else 0
