"""wangle compare: the tool's predictions beside ngspice, schematic and extracted.

For ngc_unit (architecture, section 4.4; design-review finding DR-4): the g_u bench at
every corner of the limits file, on the xschem netlist and on signoff's extracted
netlist, each with the bench's ideal reference current set to the tool's current for
that corner. The predicted column is never overwritten; each view has its own.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import os
import platform
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, sim
from .spec import load_bbtia

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ngc_unit_gu.sp"
PARAMS = ROOT / "design" / "ngc_unit" / "ngc_unit_params.spice"
PREDICTED = ROOT / "design" / "ngc_unit" / "predicted.csv"
VIEWS = {
    "schematic": ROOT / "build" / "netlist" / "ngc_unit.sim.spice",
    "extracted": ROOT / "build" / "extracted" / "ngc_unit.spice",
}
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


def run_bench(view: str, netlist: Path, corner, itail: float, vsrc: float, folder: Path) -> dict:
    """One g_u bench run: both cell states and the high-pass sweep, in its own folder."""
    if not netlist.is_file():
        raise sim.SimError(f"{view} netlist {netlist} is missing: build it first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(sim.header(corner, f"ngc_unit g_u, {view}"))
    shutil.copy(PARAMS, folder / "params.spice")
    (folder / "bias.spice").write_text(f".param itail={itail:.6e} vsrc={vsrc:.6g}\n")
    shutil.copy(netlist, folder / "dut.spice")
    # a sweep left by an earlier run must not stand in for this one's
    (folder / "hp_sweep.txt").unlink(missing_ok=True)
    out = sim.run(BENCH.read_text(), folder, "ngc_unit_gu")
    found = sim.values(out)
    got = dict(zip(BENCH_FIGURES, sim.need(found, BENCH_FIGURES, f"{folder}/ngc_unit_gu.log")))
    got["f_hp"] = measure.highpass_corner(measure.read_sweep(folder / "hp_sweep.txt"), got["g_u_on"])
    return got


def ratio(a: float, b: float) -> float:
    return a / b if b else float("nan")


def cli(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="wangle compare")
    ap.add_argument("spec")
    ap.add_argument("--views", default="schematic,extracted")
    ap.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", default=str(ROOT / "build" / "compare"))
    args = ap.parse_args(argv)
    spec = load_bbtia(args.spec)
    predicted = read_predicted()
    views = [v for v in args.views.split(",") if v]
    for v in views:
        if v not in VIEWS:
            raise sim.SimError(f"unknown view {v!r} (known: {', '.join(VIEWS)})")
    jobs = []
    for corner in spec.limits.corners:
        itail = predicted_value(predicted, "itail", corner.name)
        vsrc = predicted_value(predicted, "vsrc", corner.name)
        for v in views:
            jobs.append((v, corner, itail, vsrc))
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(lambda j: run_bench(j[0], VIEWS[j[0]], j[1], j[2], j[3],
                                                    Path(args.out) / f"{j[1].name}_{j[0]}"), jobs))
    measured = {(j[0], j[1].name): r for j, r in zip(jobs, results)}
    text, _ = table(spec.limits.corners, predicted, measured, views)
    print(text)
    add_columns(measured, views)
    write_report(text)
    return 0


# predicted.csv figure -> bench figure, scale for printing, unit as printed
SHOWN = [
    ("g_u", "g_u_on", 1e3, "mS"),
    ("g_u_off", "g_u_off", 1e3, "mS"),
    ("c_vgnd_off", "c_vgnd_off", 1e15, "fF"),
    ("c_vgnd_on", "c_vgnd_on", 1e15, "fF"),
    ("f_hp", "f_hp", 1.0, "Hz"),
]


def table(corners, predicted, measured, views) -> tuple[str, list[str]]:
    """The printed table and the g_u misses: a ratio outside 1 +- TOLERANCE."""
    lines = []
    misses = []
    for fig, bench_fig, scale, unit in SHOWN:
        lines.append(f"\n{fig} ({unit})")
        head = f"{'corner':8} {'predicted':>10}" + "".join(f" {v:>10} {'ratio':>6}" for v in views)
        lines.append(head)
        for corner in corners:
            p = predicted.get((fig, corner.name))
            pv = p["predicted"] if p else float("nan")
            cells = f"{corner.name:8} {pv * scale:10.4g}"
            for v in views:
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


def add_columns(measured, views, path: Path = PREDICTED) -> None:
    """Put each view's value beside the prediction in predicted.csv, in a column of its
    own; rows with no bench figure keep an empty cell."""
    with open(path, newline="") as fh:
        head = [l for l in fh if l.startswith("#")]
        fh.seek(0)
        reader = csv.DictReader(l for l in fh if not l.startswith("#"))
        fields = list(reader.fieldnames)
        rows = list(reader)
    bench_of = {fig: bench for fig, bench, _, _ in SHOWN}
    for v in views:
        if v not in fields:
            fields.append(v)
        for r in rows:
            bench = bench_of.get(r["figure"])
            r[v] = f"{measured[(v, r['corner'])][bench]:.6g}" if bench else ""
    with open(path, "w", newline="") as fh:
        fh.writelines(head)
        w = csv.DictWriter(fh, fieldnames=fields, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)


REPORT = ROOT / "reports" / "compare-ngc_unit.md"


def write_report(table: str) -> None:
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(
        "# ngc_unit: prediction beside ngspice\n\n"
        "Generated by `wangle compare specs/bbtia.toml` (wangle/compare.py, `make compare`); "
        "do not edit.\n"
        f"Run of {datetime.date.today().isoformat()} on {platform.node() or 'this machine'}, "
        f"ngspice on the xschem netlist (schematic) and on signoff's extracted netlist "
        f"(extracted), the g_u bench at every corner of the limits file.\n\n"
        "```" + table + "\n```\n")
