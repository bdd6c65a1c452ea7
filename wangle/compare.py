from __future__ import annotations

import argparse
import csv
import datetime
import math
import os
import platform
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import array, measure, sim
from .bias import NULL_MAX, NULL_MIN
from .device import K_B
from .intermod import margin
from .spec import load_bbtia

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ngc_unit_gu.sp"
# the bias replicas that both benches include
IDEAL_BIAS = ROOT / "benches" / "ideal_bias.spice"
PARAMS = ROOT / "design" / "ngc_unit" / "ngc_unit_params.spice"
PREDICTED = ROOT / "design" / "ngc_unit" / "predicted.csv"
VIEWS = {
    "schematic": ROOT / "build" / "netlist" / "ngc_unit.sim.spice",
    "extracted": ROOT / "build" / "pex" / "ngc_unit.spice",
}
ARRAY_VIEWS = {
    "schematic": ROOT / "build" / "netlist" / "ngc_array.sim.spice",
    "extracted": ROOT / "build" / "pex" / "ngc_array.spice",
}
ARRAY_BENCH = ROOT / "benches" / "ngc_array_g.sp"
ARRAY_PREDICTED = ROOT / "design" / "ngc_array" / "predicted.csv"
# the array bench's AC frequency
ARRAY_F_HZ = 1e6
# the figures the g_u bench prints, and the predicted.csv figure each is held against
BENCH_FIGURES = ("g_u_on", "g_u_off", "c_vgnd_on", "c_vgnd_off", "idc_vgndp_on", "idc_vgndp_off", "idd_on")
TOLERANCE = 0.05  # g_u: predicted within 5% of schematic and extracted
ESTIMATE_FACTOR = 2.0  # the other figures are estimates: a miss beyond a factor of 2


def read_predicted(path: Path = PREDICTED) -> dict[tuple[str, str], dict]:
    """(figure, corner) -> row of predicted.csv."""
    try:
        with open(path, newline="") as fh:
            rows = list(csv.DictReader(row for row in fh if not row.startswith("#")))
    except OSError as exc:
        raise sim.SimError(f"{path}: cannot read: {exc.strerror}") from exc
    need = {"figure", "corner", "predicted", "unit", "method"}
    if not rows or not need <= set(rows[0]):
        raise sim.SimError(f"{path}: no rows with columns {sorted(need)}")
    out = {}
    for r in rows:
        try:
            r["predicted"] = float(r["predicted"])
        except ValueError as exc:
            raise sim.SimError(f"{path}: figure {r['figure']} at {r['corner']}: "
                               f"predicted {r['predicted']!r} is not a number") from exc
        out[(r["figure"], r["corner"])] = r
    return out


def predicted_value(predicted: dict, figure: str, corner: str) -> float:
    try:
        return predicted[(figure, corner)]["predicted"]
    except KeyError:
        raise sim.SimError(f"{PREDICTED}: no predicted {figure} at {corner}; run wangle size") from None


def prepare(title: str, view: str, netlist: Path, corner, itail: float, vsrc: float,
            folder: Path) -> None:
    """A bench's run folder: the kit at the corner, the unit's sizes, the bias current,
    the replicas and the netlist under test."""
    if not netlist.is_file():
        raise sim.SimError(f"{view} netlist {netlist} is missing: build it first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(sim.header(corner, f"{title}, {view}"))
    shutil.copy(PARAMS, folder / "params.spice")
    (folder / "bias.spice").write_text(f".param itail={itail:.6e} vsrc={vsrc:.6g}\n")
    shutil.copy(IDEAL_BIAS, folder / "ideal_bias.spice")
    shutil.copy(netlist, folder / "dut.spice")


def run_bench(view: str, netlist: Path, corner, itail: float, vsrc: float, folder: Path) -> dict:
    """One g_u bench run: both cell states and the high-pass sweep, in its own folder."""
    prepare("ngc_unit g_u", view, netlist, corner, itail, vsrc, folder)
    # a sweep left by an earlier run must not stand in for this one's
    (folder / "hp_sweep.txt").unlink(missing_ok=True)
    out = sim.run(BENCH.read_text(), folder, "ngc_unit_gu")
    found = sim.values(out)
    got = dict(zip(BENCH_FIGURES, sim.need(found, BENCH_FIGURES, f"{folder}/ngc_unit_gu.log")))
    got["f_hp"] = measure.highpass_corner(measure.read_sweep(folder / "hp_sweep.txt"), got["g_u_on"])
    return got


def run_array_bench(view: str, netlist: Path, corner, itail: float, vsrc: float, folder: Path) -> dict:
    """One array bench run, every code in one ngspice process, in its own folder."""
    prepare("ngc_array", view, netlist, corner, itail, vsrc, folder)
    out = sim.run(ARRAY_BENCH.read_text(), folder, "ngc_array_g")
    return read_array_output(out, f"{folder}/ngc_array_g.log")


def read_array_output(out: str, where: str) -> dict:
    """The array bench's figures: at every code the bits read back and an AC result at
    ARRAY_F_HZ, or the run fails; then the step and the largest deviation."""
    found = sim.values(out)
    got = {}
    g = {}
    for code in measure.CODES:
        names = [f"code_read_{code}"] + [f"{n}_code_{code}" for n in
                                         ("f", "g", "idc_vgndp", "idc_vgndn", "idd", "c_vgndp", "c_vgndn")]
        read, f, *figures = sim.need(found, names, where)
        if abs(read - code) > 1e-6:
            raise sim.SimError(f"{where}: the bits of code {code} read back as {read:g}")
        if abs(f / ARRAY_F_HZ - 1) > 1e-9:
            raise sim.SimError(f"{where}: code {code}: the AC result is at {f:g} Hz, "
                               f"not {ARRAY_F_HZ:g} Hz")
        got.update(zip(names[2:], figures))
        g[code] = got[f"g_code_{code}"]
    got["step"] = measure.array_step(g)
    got["deviation_code"], got["deviation"] = measure.largest_deviation(g, got["step"])
    return got


def ratio(a: float, b: float) -> float:
    return a / b if b else float("nan")


def cli(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="wangle compare")
    ap.add_argument("spec")
    ap.add_argument("--views", default="schematic,extracted")
    ap.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", default=str(ROOT / "build" / "compare"))
    ap.add_argument("--block", action="store_true",
                    help="bbtia's rows against signoff's schematic values, after signoff run")
    args = ap.parse_args(argv)
    spec = load_bbtia(args.spec)
    if args.block:
        return bbtia_cli(spec, args.workers, Path(args.out))
    predicted = read_predicted()
    array_predicted = read_predicted(ARRAY_PREDICTED)
    views = [v for v in args.views.split(",") if v]
    for v in views:
        if v not in VIEWS:
            raise sim.SimError(f"unknown view {v!r} (known: {', '.join(VIEWS)})")
    out = Path(args.out)
    bias = {c.name: (predicted_value(predicted, "itail", c.name), predicted_value(predicted, "vsrc", c.name))
            for c in spec.limits.corners}
    jobs = [(run_bench, VIEWS, v, c, out / f"{c.name}_{v}") for c in spec.limits.corners for v in views]
    jobs += [(run_array_bench, ARRAY_VIEWS, v, c, out / "ngc_array" / f"{c.name}_{v}")
             for c in spec.limits.corners for v in views]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = [pool.submit(bench, v, netlists[v], c, *bias[c.name], folder)
                   for bench, netlists, v, c, folder in jobs]
        results = [f.result() for f in futures]
    unit = {(v, c.name): r for (bench, _, v, c, _), r in zip(jobs, results) if bench is run_bench}
    whole = {(v, c.name): r for (bench, _, v, c, _), r in zip(jobs, results) if bench is run_array_bench}
    text, _ = table(spec.limits.corners, predicted, unit, views)
    print(text)
    add_columns(unit, views)
    write_report(text)
    text, _ = array_table(spec.limits.corners, array_predicted, whole, views,
                          {name: i for name, (i, _) in bias.items()})
    print("\nngc_array" + text)
    add_array_columns(whole, views)
    write_array_report(text)
    return 0


# predicted.csv figure -> bench figure, scale for printing, unit as printed
SHOWN = [
    ("g_u", "g_u_on", 1e3, "mS"),
    ("g_u_off", "g_u_off", 1e3, "mS"),
    ("c_vgnd_off", "c_vgnd_off", 1e15, "fF"),
    ("c_vgnd_on", "c_vgnd_on", 1e15, "fF"),
    ("f_hp", "f_hp", 1.0, "Hz"),
]
# the prediction each view is held against, where it is not the figure's own: the
# schematic has no wiring, the extracted cell has all of it
AGAINST = {("schematic", "g_u"): "g_u_devices",
           ("extracted", "c_vgnd_off"): "c_vgnd_off_wired",
           ("extracted", "c_vgnd_on"): "c_vgnd_on_wired"}


def table(corners, predicted, measured, views) -> tuple[str, list[str]]:
    """The printed table and the g_u misses: a ratio outside 1 +- TOLERANCE."""
    lines = []
    misses = []
    for fig, bench_fig, scale, unit in SHOWN:
        lines.append(f"\n{fig} ({unit})")
        head = f"{'corner':8} {'predicted':>10}" + "".join(f" {v:>10} {'ratio':>6}" for v in views)
        lines.append(head)
        held = [f"{v} against {AGAINST[(v, fig)]}" for v in views if (v, fig) in AGAINST]
        if held:
            lines[-1] += ": " + ", ".join(held)
        for corner in corners:
            p = predicted.get((fig, corner.name))
            pv = p["predicted"] if p else float("nan")
            cells = f"{corner.name:8} {pv * scale:10.4g}"
            for v in views:
                p = predicted.get((AGAINST.get((v, fig), fig), corner.name))
                pv = p["predicted"] if p else float("nan")
                mv = measured[(v, corner.name)][bench_fig]
                r = ratio(pv, mv)
                # a ratio to a predicted zero says nothing
                cells += f" {mv * scale:10.4g} " + (f"{r:6.3f}" if pv else f"{'-':>6}")
                if fig == "g_u" and not abs(r - 1) <= TOLERANCE:
                    misses.append(f"g_u at {corner.name}: predicted/{v} = {r:.3f}, outside 1 +- {TOLERANCE}")
                elif fig != "g_u" and pv and not 1 / ESTIMATE_FACTOR <= r <= ESTIMATE_FACTOR:
                    misses.append(f"{fig} at {corner.name}: predicted/{v} = {r:.3f}, "
                                  f"beyond a factor of {ESTIMATE_FACTOR:g}")
            lines.append(cells)
    gu_miss = [m for m in misses if m.startswith("g_u ")]
    if not gu_miss:
        lines.append(f"\ng_u: predicted within {TOLERANCE:.0%} of every view at every corner")
    if misses:
        lines.append(f"\nmisses (g_u beyond {TOLERANCE:.0%}; estimates beyond a factor of {ESTIMATE_FACTOR:g}):")
        lines += ["  " + m for m in misses]
    return "\n".join(lines), misses


def fill_columns(path: Path, views, value) -> None:
    """Put each view's value beside the prediction in a predicted.csv, in a column of its
    own: value(view, row) gives the cell, empty where no bench measures the figure."""
    with open(path, newline="") as fh:
        head = [l for l in fh if l.startswith("#")]
        fh.seek(0)
        reader = csv.DictReader(l for l in fh if not l.startswith("#"))
        fields = list(reader.fieldnames)
        rows = list(reader)
    for v in views:
        if v not in fields:
            fields.append(v)
        for r in rows:
            r[v] = value(v, r)
    with open(path, "w", newline="") as fh:
        fh.writelines(head)
        w = csv.DictWriter(fh, fieldnames=fields, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)


def add_columns(measured, views, path: Path = PREDICTED) -> None:
    """The unit's measured figures beside its predictions."""
    bench_of = {fig: bench for fig, bench, _, _ in SHOWN}
    bench_of.update({other: bench_of[fig] for (_, fig), other in AGAINST.items()})

    def value(v, r):
        bench = bench_of.get(r["figure"])
        return f"{measured[(v, r['corner'])][bench]:.6g}" if bench else ""
    fill_columns(path, views, value)


REPORT = ROOT / "reports" / "compare-ngc_unit.md"


def write_report(table: str) -> None:
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(
        "# ngc_unit: prediction beside ngspice\n\n"
        "Generated by `wangle compare specs/bbtia.toml` (wangle/compare.py, `make compare`); "
        "do not edit.\n"
        f"Run of {datetime.date.today().isoformat()} on {platform.node() or 'this machine'}, "
        f"ngspice on the xschem netlist (schematic) and on the merged Magic extraction of "
        f"`make pex` (extracted), the g_u bench at every corner of the limits file.\n\n"
        "```" + table + "\n```\n")


def judge(figure: str, corner: str, view: str, predicted: float, measured: float,
          reference: float | None = None) -> str | None:
    """The miss, if any: a ratio predicted/measured outside 1 +- TOLERANCE, or, for a
    figure predicted zero, a measured value beyond TOLERANCE of its reference."""
    if predicted:
        r = ratio(predicted, measured)
        if not abs(r - 1) <= TOLERANCE:
            return f"{figure} at {corner}: predicted/{view} = {r:.3f}, outside 1 +- {TOLERANCE:g}"
        return None
    if reference is None or not math.isfinite(reference) or reference <= 0:
        return f"{figure} at {corner}: predicted zero, with no reference to hold {view} against"
    if not abs(measured) <= TOLERANCE * reference:
        return (f"{figure} at {corner}: {view} {measured:.4g} is beyond {TOLERANCE:g} of "
                f"{reference:.4g}, for a prediction of zero")
    return None


def _shown(predicted: float, measured: float, reference: float | None, scale: float) -> tuple[str, str]:
    """A measured cell and its ratio cell: predicted/measured, or for a prediction of
    zero measured/reference."""
    if predicted:
        r = ratio(predicted, measured)
    else:
        r = measured / reference if reference else float("nan")
    return f" {measured * scale:10.4g}", f" {r:6.3f}"


def array_table(corners, predicted, measured, views, itail) -> tuple[str, list[str]]:
    """The array's printed table and its misses. itail is one unit's tail current by
    corner, half of which scales the DC currents predicted zero."""
    lines = []
    misses = []

    def value(figure, corner):
        row = predicted.get((figure, corner))
        return row["predicted"] if row else float("nan")

    def check(figure, corner, view, p, m, reference=None):
        miss = judge(figure, corner, view, p, m, reference)
        if miss:
            misses.append(miss)

    head = "".join(f" {v:>10} {'ratio':>6}" for v in views)
    lines.append("\nstep (mS): least-squares slope of the conductance against code, no intercept; "
                 "the schematic held against step_devices, which has no wiring on the gates")
    lines.append(f"{'corner':8} {'predicted':>10} {'devices':>10}" + head)
    for c in corners:
        p, pd = value("step", c.name), value("step_devices", c.name)
        cells = f"{c.name:8} {p * 1e3:10.4g} {pd * 1e3:10.4g}"
        for v in views:
            fig, want = ("step_devices", pd) if v == "schematic" else ("step", p)
            m = measured[(v, c.name)]["step"]
            cells += "".join(_shown(want, m, None, 1e3))
            check(fig, c.name, v, want, m)
        lines.append(cells)

    lines.append("\ndeviation (uS): the largest g - M*step over the codes, at the code given; "
                 "/unit is the deviation over the predicted step")
    lines.append(f"{'corner':8} {'predicted':>10}" + "".join(f" {v:>10} {'code':>4} {'/unit':>6}" for v in views))
    for c in corners:
        p = value("deviation", c.name)
        step = value("step", c.name)
        cells = f"{c.name:8} {p * 1e6:10.4g}"
        for v in views:
            got = measured[(v, c.name)]
            m = got["deviation"]
            shown, r = _shown(p, m, step, 1e6)
            cells += shown + f" {got['deviation_code']:4d}" + r
            check("deviation", c.name, v, p, m, step)
        lines.append(cells)

    for net in array.NETS:
        lines.append(f"\nDC current into {net} (nA): /unit is the current over half a unit's "
                     "tail current")
        lines.append(f"{'corner':8} {'code':>4} {'predicted':>10}"
                     + "".join(f" {v:>10} {'/unit':>6}" for v in views))
        for c in corners:
            for code in measure.CODES:
                fig = f"idc_{net}_code_{code}"
                p = value(fig, c.name)
                half = itail.get(c.name, float("nan")) / 2
                cells = f"{c.name:8} {code:4d} {p * 1e9:10.4g}"
                for v in views:
                    m = measured[(v, c.name)][fig]
                    cells += "".join(_shown(p, m, half, 1e9))
                    check(fig, c.name, v, p, m, half)
                lines.append(cells)

    lines.append("\ncapacitance on each VGND (fF): the schematic held against the devices, the "
                 "extracted netlist against devices, wiring and the wiring's coupling to the "
                 "opposite VGND once more, since that moves in antiphase")
    cols = f"{'corner':8} {'net':5} {'code':>4} {'devices':>9}"
    if "schematic" in views:
        cols += f" {'schematic':>10} {'ratio':>6}"
    cols += f" {'wiring':>8} {'opposite':>8} {'predicted':>10}"
    if "extracted" in views:
        cols += f" {'extracted':>10} {'ratio':>6}"
    lines.append(cols)
    for c in corners:
        for net in array.NETS:
            for code in array.C_CODES:
                fig = f"c_{net}_code_{code}"
                dev, wire, across, full = (value(f, c.name) for f in (
                    f"{fig}_devices", f"wiring_{net}", f"wiring_{net}_{array.opposite(net)}", fig))
                cells = f"{c.name:8} {net:5} {code:4d} {dev * 1e15:9.1f}"
                if "schematic" in views:
                    m = measured[("schematic", c.name)][fig]
                    cells += "".join(_shown(dev, m, None, 1e15))
                    check(f"{fig}_devices", c.name, "schematic", dev, m)
                cells += f" {wire * 1e15:8.1f} {across * 1e15:8.1f} {full * 1e15:10.1f}"
                if "extracted" in views:
                    m = measured[("extracted", c.name)][fig]
                    cells += "".join(_shown(full, m, None, 1e15))
                    check(fig, c.name, "extracted", full, m)
                lines.append(cells)

    fig = f"idd_code_{array.IDD_CODE}"
    lines.append(f"\nsupply current at code {array.IDD_CODE} (mA), the array's own vdd")
    lines.append(f"{'corner':8} {'predicted':>10}" + head)
    for c in corners:
        p = value(fig, c.name)
        cells = f"{c.name:8} {p * 1e3:10.4g}"
        for v in views:
            m = measured[(v, c.name)][fig]
            cells += "".join(_shown(p, m, None, 1e3))
            check(fig, c.name, v, p, m)
        lines.append(cells)

    if misses:
        lines.append(f"\nmisses (outside {TOLERANCE:.0%} of the prediction, or of one unit's share "
                     "where the prediction is zero):")
        lines += ["  " + m for m in misses]
    else:
        lines.append(f"\nevery figure within {TOLERANCE:.0%} of its prediction in every view at every corner")
    return "\n".join(lines), misses


def add_array_columns(measured, views, path: Path = ARRAY_PREDICTED) -> None:
    """Each view's value beside the array's predictions; a devices-only row takes the
    capacitance measured, and the wiring rows, which no bench measures, stay empty."""

    def value(v, r):
        got = measured[(v, r["corner"])]
        fig = r["figure"].removesuffix("_devices")
        return f"{got[fig]:.6g}" if fig in got else ""
    fill_columns(path, views, value)


ARRAY_REPORT = ROOT / "reports" / "compare-ngc_array.md"


def write_array_report(table: str, path: Path = ARRAY_REPORT) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f"<!-- generated by wangle compare specs/bbtia.toml (wangle/compare.py), run of "
        f"{datetime.date.today().isoformat()}; do not edit -->\n"
        "# ngc_array: prediction beside ngspice\n\n"
        f"The array bench at every corner of the limits file, run on {platform.node() or 'this machine'} "
        "on the xschem netlist (schematic) and on the merged Magic extraction of `make pex` "
        "(extracted). One unit's ideal bias replicas at the tool's current for that corner "
        "bias all 63 units, and the virtual grounds are driven at VDD/2 in antiphase. The "
        "step is the least-squares slope of a line through the origin: the array is meant to "
        "add nothing at code 0, so what the off units leave there counts as deviation instead "
        "of being absorbed by an intercept. A "
        f"figure is a miss when its ratio to the prediction lies outside 1 +- {TOLERANCE:g}; "
        "a figure predicted zero is a miss when it exceeds that fraction of its reference, "
        "the step for the deviation and half a unit's tail current for a DC current. A miss "
        "is listed and does not fail the command.\n\n"
        "```" + table + "\n```\n")


BBTIA_PREDICTED = ROOT / "design" / "bbtia" / "predicted.csv"
BBTIA_NETLIST = ROOT / "build" / "netlist" / "bbtia.spice"
VALUES = ROOT / "build" / "signoff" / "rxtile" / "spec" / "values.csv"
TIAN_DECK = ROOT / "benches" / "bbtia_tian.sp"
TIAN_POST = ROOT / "benches" / "tian.py"
BBTIA_REPORT = ROOT / "reports" / "compare-bbtia.md"
CONFIG = ROOT / "signoff" / "rxtile.toml"
# spec row, predicted figure, scale to the row's unit, unit, how the two are held: a ratio
# within the tolerance, or a difference within it in the row's unit
ROWS = [
    ("bw", "bw", 1e-6, "MHz", "ratio", 0.10),
    ("pm", "pm", 1.0, "deg", "difference", 5.0),
    ("noise_penalty", "penalty", 1.0, "dB", "difference", 1.5),
    ("psrr", "psrr", 1.0, "dB", "difference", 10.0),
    ("idd", "idd", 1e3, "mA", "ratio", 0.10),
]


def read_values(path: Path = VALUES, netlist: str = "schematic", limits: dict | None = None
                ) -> dict[tuple[str, str], float]:
    """(row, corner) -> the row's figure on one netlist from signoff's values.csv. Over
    mismatch samples the worst is taken: the least for a row with only a lower bound, the
    greatest for one with only an upper bound; limits maps a row to its [[spec]] table,
    and a row with both bounds or none must have one value a corner."""
    try:
        with open(path, newline="") as fh:
            rows = list(csv.DictReader(fh))
    except OSError as exc:
        raise sim.SimError(f"{path}: cannot read signoff's values: {exc.strerror}") from exc
    need = {"row", "where", "value", "netlist"}
    if not rows or not need <= set(rows[0]):
        raise sim.SimError(f"{path}: no rows with columns {sorted(need)}")
    found: dict[tuple[str, str], list[float]] = {}
    for r in rows:
        if r["netlist"] != netlist:
            continue
        corner = r["where"].split()[0] if r["where"].strip() else ""
        if not corner:
            raise sim.SimError(f"{path}: row {r['row']} names no corner")
        try:
            v = float(r["value"])
        except ValueError as exc:
            raise sim.SimError(f"{path}: row {r['row']} at {r['where']}: {r['value']!r} is not a "
                               "number") from exc
        found.setdefault((r["row"], corner), []).append(v)
    out = {}
    for (row, corner), values in found.items():
        bounds = (limits or {}).get(row, {"min": None})
        if len(values) == 1:
            out[(row, corner)] = values[0]
        elif "min" in bounds and "max" not in bounds:
            out[(row, corner)] = min(values)
        elif "max" in bounds and "min" not in bounds:
            out[(row, corner)] = max(values)
        else:
            raise sim.SimError(f"{path}: row {row} has {len(values)} values at {corner} and no one "
                               "bound to pick the worst by")
    return out


def held(kind: str, tolerance: float, predicted: float, measured: float) -> tuple[float, bool]:
    """The ratio predicted/measured or the difference predicted - measured, and whether it
    lies within the tolerance."""
    if kind == "ratio":
        r = ratio(predicted, measured)
        return r, abs(r - 1) <= tolerance
    d = predicted - measured
    return d, abs(d) <= tolerance


def halved_compensation(netlist: str) -> str:
    """The netlist with each Miller capacitor at half its area: W and L over sqrt(2),
    written on XCOMP1 and XCOMP2 as numbers or as the .param values they name."""
    lines = netlist.splitlines()
    found, names = 0, set()
    for i, line in enumerate(lines):
        toks = line.split()
        if not (toks and toks[0].lower() in ("xcomp1", "xcomp2") and "sky130_fd_pr__cap_mim_m3_1" in toks):
            continue
        found += 1
        for j, t in enumerate(toks):
            key, _, value = t.partition("=")
            if key not in ("W", "L"):
                continue
            if value.startswith("{") and value.endswith("}"):
                names.add(value[1:-1])
            else:
                toks[j] = f"{key}={_number(value, toks[0]) / math.sqrt(2):.4g}"
        lines[i] = " ".join(toks)
    if found != 2:
        raise sim.SimError(f"the netlist has {found} Miller capacitors XCOMP1/XCOMP2, not 2")
    scaled = set()
    for i, line in enumerate(lines):
        toks = line.split()
        if not toks or toks[0].lower() != ".param":
            continue
        for j, t in enumerate(toks[1:], 1):
            key, _, value = t.partition("=")
            if key in names:
                toks[j] = f"{key}={_number(value, key) / math.sqrt(2):.4g}"
                scaled.add(key)
        lines[i] = " ".join(toks)
    if names - scaled:
        raise sim.SimError(f"the netlist sets no .param for {', '.join(sorted(names - scaled))}")
    return "\n".join(lines) + "\n"


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise sim.SimError(f"{where}: {text!r} is not a number") from None


def run_tian(netlist: str, corner, folder: Path) -> dict[str, float]:
    """The tian bench and its post script on a given netlist of bbtia, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist)
    title, _, rest = TIAN_DECK.read_text().partition("\n")
    deck = (title + "\n" + sim.header(corner, "bbtia tian") + ".include dut.spice\n"
            + rest.replace("$ROOT", str(ROOT)))
    sim.run(deck, folder, "tian")
    proc = subprocess.run(["python3", str(TIAN_POST)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise sim.SimError(f"{folder}: the tian post script failed: {proc.stderr.strip()}")
    return sim.values(proc.stdout)


def bbtia_table(corners, predicted, measured, halved) -> tuple[str, list[str]]:
    lines, misses = [], []
    for row, fig, scale, unit, kind, tol in ROWS:
        sign = "predicted/schematic" if kind == "ratio" else "predicted - schematic"
        lines.append(f"\n{row} ({unit}): {sign}, held within {tol:g}" + ("" if kind == "ratio" else f" {unit}"))
        lines.append(f"{'corner':8} {'predicted':>10} {'schematic':>10} {'held':>8}")
        for c in corners:
            p = predicted.get((fig, c.name))
            m = measured.get((row, c.name))
            if p is None or m is None:
                raise sim.SimError(f"bbtia {row} at {c.name}: no " + ("prediction" if p is None else
                                                                      "schematic value in signoff's values"))
            v, ok = held(kind, tol, p["predicted"] * scale, m)
            lines.append(f"{c.name:8} {p['predicted'] * scale:10.4g} {m:10.4g} {v:8.3f}")
            if not ok:
                misses.append(f"{row} at {c.name}: {sign} = {v:.3f}, beyond {tol:g}")
    lines.append("\npm with C_c/2 (deg): the Miller capacitors at half their area, the tian bench run "
                 "on that netlist")
    lines.append(f"{'corner':8} {'predicted':>10} {'schematic':>10} {'held':>8}")
    for c in corners:
        if ("pm_half_comp", c.name) not in predicted or c.name not in halved:
            raise sim.SimError(f"bbtia pm_half_comp (pm with C_c/2) at {c.name}: no " + (
                "prediction" if ("pm_half_comp", c.name) not in predicted else "tian run"))
        p = predicted[("pm_half_comp", c.name)]["predicted"]
        m = halved[c.name]
        v, ok = held("difference", 5.0, p, m)
        lines.append(f"{c.name:8} {p:10.4g} {m:10.4g} {v:8.3f}")
        if not ok:
            misses.append(f"pm with C_c/2 at {c.name}: predicted - schematic = {v:.3f}, beyond 5")
    lines.append("\nmisses:" if misses else "\nevery figure held within its tolerance at every corner")
    lines += ["  " + m for m in misses]
    return "\n".join(lines), misses


def signoff_sim(bench: str, *options: str) -> tuple[str, Path]:
    """One bench on bbtia's schematic by signoff sim; its command line and the folder
    where it leaves values.csv and each run's log."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--schematic", *options]
    try:
        proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise sim.SimError("signoff is not on PATH") from exc
    if proc.returncode != 0:
        raise sim.SimError(f"{' '.join(command)}: exit {proc.returncode}: {proc.stderr.strip()[-300:]}")
    return " ".join(command), ROOT / "build" / "signoff" / f"{CONFIG.stem}.sim.{bench}" / "spec"


def sim_values(row: dict, corner: str, limits: dict) -> float:
    """One row at one corner on bbtia's schematic by signoff sim, over the row's mismatch
    samples where it has them: for the corners that signoff run does not measure."""
    options = ["--corner", corner]
    if row.get("samples"):
        options += ["--samples", str(row["samples"])]
    command, folder = signoff_sim(row["figure"].split(".", 1)[0], *options)
    got = read_values(folder / "values.csv", limits=limits)
    if (row["name"], corner) not in got:
        raise sim.SimError(f"{command}: no value of {row['name']} at {corner}")
    return got[(row["name"], corner)]


NOISE_BENCH = "noise"
# the noise bench's differential input-referred densities at 1 MHz, as it prints them
# and as predicted.csv names them
NOISE_FIGURES = ("inoise_code_0", "inoise_code_31")
# code 0's density over R_O's own above which the amplifier's noise is said to dominate
DOMINANT = 2.0


def source_noise(r_o: float, corner) -> float:
    """R_O's own differential input-referred density, V/rtHz: the thermal noise of the
    R_O on each side of the source, sqrt(2 * 4kT R_O) at the corner's temperature."""
    return math.sqrt(2 * 4 * K_B * (corner.temp + 273.15) * r_o)


def read_logs(folder: Path, corners, log_name: str, bench: str, figures) -> dict[str, dict[str, float]]:
    """Corner -> a bench's figures, from each corner's log folder/CORNER/log_name."""
    out = {}
    for c in corners:
        log = folder / c.name / log_name
        try:
            text = log.read_text()
        except OSError as exc:
            raise sim.SimError(f"{log}: cannot read the {bench} bench's log: {exc.strerror}") from exc
        out[c.name] = dict(zip(figures, sim.need(sim.values(text), figures, str(log))))
    return out


def read_noise_runs(folder: Path, corners) -> dict[str, dict[str, float]]:
    """Corner -> the noise bench's densities, from each corner's log folder/CORNER/run.log."""
    out = read_logs(folder, corners, "run.log", "noise", NOISE_FIGURES)
    for c in corners:
        for fig, v in out[c.name].items():
            if not v > 0:
                raise sim.SimError(f"{folder / c.name / 'run.log'}: {fig} = {v:g} is not a density")
    return out


def noise_runs(corners) -> dict[str, dict[str, float]]:
    """The densities at codes 0 and 31 on bbtia's schematic at every corner. signoff run
    keeps only the penalty in its values, so the noise bench runs again by signoff sim, all
    corners in one call."""
    _, folder = signoff_sim(NOISE_BENCH)
    return read_noise_runs(folder / NOISE_BENCH, corners)


def noise_table(corners, predicted, densities, r_o: float) -> str:
    """The densities at codes 0 and 31, predicted beside the schematic's, R_O's own, and
    the sentence that says why the penalty is negative, or where it is not explained."""
    lines = ["\ninput-referred noise density at 1 MHz (nV/rtHz), differential, shown beside the "
             "prediction and not held, since noise_penalty holds their ratio. R_O alone is "
             "sqrt(2 * 4kT R_O) at the corner's temperature.",
             f"{'':8} {'code 0':>21} {'code 31':>21} {'R_O':>8}",
             f"{'corner':8} {'predicted':>10} {'schematic':>10} {'predicted':>10} {'schematic':>10} {'alone':>8}"]
    unexplained = []
    for c in corners:
        cells = f"{c.name:8}"
        got = {}
        for fig in NOISE_FIGURES:
            p = predicted.get((fig, c.name))
            m = densities.get(c.name, {}).get(fig)
            if p is None or m is None:
                raise sim.SimError(f"bbtia {fig} at {c.name}: no " + (
                    "prediction" if p is None else "schematic value from the noise bench"))
            cells += f" {p['predicted'] * 1e9:10.4g} {m * 1e9:10.4g}"
            got[fig] = m
        alone = source_noise(r_o, c)
        lines.append(cells + f" {alone * 1e9:8.4g}")
        code_0, code_31 = (got[f] for f in NOISE_FIGURES)
        if not (code_0 > DOMINANT * alone and code_31 < code_0):
            unexplained.append(c.name)
    if unexplained:
        lines.append(f"\nAt {', '.join(unexplained)} the schematic's density at code 0 is not above "
                     f"{DOMINANT:g} times R_O's own or not above code 31's, so the amplifier's noise "
                     "does not make the penalty negative there.")
    else:
        lines.append("\nThe penalty is negative because the amplifier's own input noise dominates at "
                     f"code 0, more than {DOMINANT:g} times R_O's there, and its noise gain falls at code 31, "
                     "where the array cancels most of the conductance at the virtual ground.")
    return "\n".join(lines)


IM3_BENCH = "im3"
# what the im3 bench prints at each corner, as the table reads it
IM3_FIGURES = ("null_conductance", "null_code_low", "null_code_high", "opt_code", "improvement_db",
               "im3_code_0_dbc", "im3_code_31_dbc", "transients")
# predicted - simulated beyond these is a listed miss: the optimum in codes against the
# in-phase nulls' mean, and the improvement in dB
OPT_TOLERANCE = 1.0
IMPROVEMENT_TOLERANCE = 3.0


def read_im3_runs(folder: Path, corners) -> dict[str, dict[str, float]]:
    """Corner -> the im3 bench's figures, from each corner's folder/CORNER/command.log."""
    return read_logs(folder, corners, "command.log", "im3", IM3_FIGURES)


def im3_table(corners, predicted, runs, m_opt: float, code_bounds, null_bounds) -> tuple[str, list[str]]:
    """The predicted null, optimum and improvement beside the im3 bench's, the error in
    codes, the invariant's figure opt_code - M_opt, and each corner's margins."""
    misses = []
    lines = [f"\nim3 (codes, dB): the predicted conductance null and IM3 optimum beside the im3 bench's "
             f"conductance null, in-phase nulls of the lower and upper products and opt_code; the "
             f"error is the predicted optimum less the in-phase nulls' mean, held within "
             f"{OPT_TOLERANCE:g} code, and the improvement within {IMPROVEMENT_TOLERANCE:g} dB",
             f"{'':8} {'null':>15} {'optimum':>31} {'opt_code':>9} {'improvement':>17}",
             f"{'corner':8} {'pred':>7} {'sim':>7} {'pred':>7} {'low':>7} {'high':>7} {'error':>7} "
             f"{'sim':>4} {'-M_opt':>5} {'pred':>8} {'sim':>8}"]
    for c in corners:
        got = {f: predicted.get((f, c.name)) for f in ("null_code", "opt_code", "improvement")}
        if any(v is None for v in got.values()) or c.name not in runs:
            raise sim.SimError(f"bbtia im3 at {c.name}: no " + (
                "im3 run" if c.name not in runs else "prediction of the null, optimum and improvement"))
        p = {f: v["predicted"] for f, v in got.items()}
        r = runs[c.name]
        centre = (r["null_code_low"] + r["null_code_high"]) / 2
        error = p["opt_code"] - centre
        lines.append(f"{c.name:8} {p['null_code']:7.2f} {r['null_conductance']:7.2f} {p['opt_code']:7.2f} "
                     f"{r['null_code_low']:7.2f} {r['null_code_high']:7.2f} {error:+7.2f} "
                     f"{r['opt_code']:4.0f} {r['opt_code'] - m_opt:+5.1f} {p['improvement']:8.2f} "
                     f"{r['improvement_db']:8.2f}")
        if abs(error) > OPT_TOLERANCE:
            misses.append(f"im3 optimum at {c.name}: predicted - in-phase nulls' mean = {error:+.2f} codes, "
                          f"beyond {OPT_TOLERANCE:g}")
        if abs(p["improvement"] - r["improvement_db"]) > IMPROVEMENT_TOLERANCE:
            misses.append(f"im3 improvement at {c.name}: predicted - schematic = "
                          f"{p['improvement'] - r['improvement_db']:+.2f} dB, beyond {IMPROVEMENT_TOLERANCE:g}")
    lines.append(f"\nmargins (codes) of the optimum to im3_code {code_bounds[0]:g} to {code_bounds[1]:g} and of "
                 f"the null to null_mismatch {null_bounds[0]:g} to {null_bounds[1]:g}, negative outside: on the "
                 "schematic by the im3 bench, and predicted for the drawn block, whose g_u has the gates' wiring")
    lines.append(f"{'':8} {'schematic':>17} {'drawn, predicted':>17}")
    lines.append(f"{'corner':8} {'optimum':>8} {'null':>8} {'optimum':>8} {'null':>8}")
    for c in corners:
        r = runs[c.name]
        drawn = {f: predicted.get((f, c.name)) for f in ("opt_code_drawn", "null_code_drawn")}
        if any(v is None for v in drawn.values()):
            raise sim.SimError(f"bbtia im3 at {c.name}: no prediction of the drawn block's null and optimum")
        cells = [margin(r["opt_code"], *code_bounds), margin(r["null_conductance"], *null_bounds),
                 margin(drawn["opt_code_drawn"]["predicted"], *code_bounds),
                 margin(drawn["null_code_drawn"]["predicted"], *null_bounds)]
        lines.append(f"{c.name:8} " + " ".join(f"{v:8.2f}" for v in cells))
    return "\n".join(lines), misses


def add_bbtia_column(measured, halved, densities, path: Path = BBTIA_PREDICTED, im3_runs=None) -> None:
    """The schematic's figures beside bbtia's predictions, in the predictions' units."""
    rows = {fig: (row, scale) for row, fig, scale, *_ in ROWS}

    def value(view, r):
        if r["figure"] == "pm_half_comp":
            return f"{halved[r['corner']]:.6g}"
        if r["figure"] in NOISE_FIGURES:
            return f"{densities[r['corner']][r['figure']]:.6g}"
        if im3_runs is not None and r["figure"] in IM3_COLUMNS:
            run = im3_runs[r["corner"]]
            return f"{IM3_COLUMNS[r['figure']](run):.6g}"
        if r["figure"] in rows:
            row, scale = rows[r["figure"]]
            return f"{measured[(row, r['corner'])] / scale:.6g}"
        return ""
    fill_columns(path, ["schematic"], value)


# predicted.csv's two-tone figures and the im3 bench's figures that stand beside them
IM3_COLUMNS = {
    "null_code": lambda r: r["null_conductance"],
    "opt_code": lambda r: (r["null_code_low"] + r["null_code_high"]) / 2,
    "best_code": lambda r: r["opt_code"],
    "im3_code_0": lambda r: r["im3_code_0_dbc"],
    "im3_code_31": lambda r: r["im3_code_31_dbc"],
    "improvement": lambda r: r["improvement_db"],
}


def bbtia_cli(spec, workers: int, out: Path, values: Path = VALUES) -> int:
    predicted = read_predicted(BBTIA_PREDICTED)
    limits = {r["name"]: r for r in spec.limits.rows}
    measured = read_values(values, limits=limits)
    # signoff run measures a row with samples at the typical corner only; signoff sim
    # measures the others, one at a time, since its runs share a folder
    extra = []
    for name, *_ in ROWS:
        for c in spec.limits.corners:
            if (name, c.name) not in measured:
                measured[(name, c.name)] = sim_values(limits[name], c.name, limits)
                extra.append(f"{name} at {c.name}")
    if not BBTIA_NETLIST.is_file():
        raise sim.SimError(f"{BBTIA_NETLIST} is missing: make netlists first")
    halved_netlist = halved_compensation(BBTIA_NETLIST.read_text())
    corners = spec.limits.corners
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = {c.name: pool.submit(run_tian, halved_netlist, c, out / "bbtia_half_comp" / c.name)
                for c in corners}
        halved = {}
        for name, fut in runs.items():
            got = fut.result()
            if "pm_deg" not in got:
                raise sim.SimError(f"{out / 'bbtia_half_comp' / name}: the post script printed no pm_deg")
            halved[name] = got["pm_deg"]
    text, _ = bbtia_table(corners, predicted, measured, halved)
    densities = noise_runs(corners)
    text += "\n" + noise_table(corners, predicted, densities, spec.r_o_ohm)
    im3_runs = read_im3_runs(values.parent / IM3_BENCH, corners)
    code_row = limits["im3_code"]
    im3_text, im3_misses = im3_table(corners, predicted, im3_runs, spec.m_opt,
                                     (code_row["min"], code_row["max"]), (NULL_MIN, NULL_MAX))
    text += "\n" + im3_text
    if im3_misses:
        text += "\n\nmisses:\n" + "\n".join("  " + m for m in im3_misses)
    else:
        text += "\n\nevery two-tone figure held within its tolerance at every corner"
    add_bbtia_column(measured, halved, densities, im3_runs=im3_runs)
    if extra:
        text += "\n\nmeasured by signoff sim, not by signoff run: " + ", ".join(extra)
    print("\nbbtia" + text)
    BBTIA_REPORT.parent.mkdir(parents=True, exist_ok=True)
    BBTIA_REPORT.write_text(
        f"<!-- generated by wangle compare specs/bbtia.toml --block (wangle/compare.py), run of "
        f"{datetime.date.today().isoformat()}; do not edit -->\n"
        "# bbtia: prediction beside the schematic\n\n"
        "The tool's predictions of the spec rows measured on the schematic, against the figures "
        "of `signoff run signoff/rxtile.toml` at every corner (for psrr, the least of its 30 "
        "mismatch samples), and the phase margin with the Miller capacitors halved, from the "
        "tian bench on that netlist. A figure outside its tolerance is a listed miss and does "
        "not fail the command. The noise bench's densities at codes 0 and 31 come from "
        "`signoff sim` of that bench at every corner, since the run keeps only their ratio, and "
        "stand beside R_O's own density. The two-tone figures come from the im3 bench's log at "
        "every corner of the same run.\n\n```" + text + "\n```\n")
    return 0
