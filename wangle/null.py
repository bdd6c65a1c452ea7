from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import shutil
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bias, measure, sim
from .bias import EXTREME_OF_30, NULL_MAX, NULL_MIN
from .compare import read_predicted
from .spec import Corner, load_bbtia

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ngc_null.sp"
SPEC = ROOT / "specs" / "bbtia.toml"
PREDICTED = ROOT / "design" / "ngc_bias" / "predicted.csv"
REPORT = ROOT / "reports" / "null-ngc_array.md"
VIEWS = bias.NETLISTS
SAMPLES = 30
RREF_ERRORS = (-0.01, 0.01)
# what the deck prints once a run, and at each code
FIGURES = ("step", "r_f", "m_null", "idd_63", "i_ref", "r_ref")
CODE_FIGURES = ("code_read_{}", "f_code_{}", "g_code_{}")
F_HZ = 1e6
# the printed step and null against the same figures from the printed conductances and
# R_F; the deck prints ten digits
AGREE = 1e-6
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# ngspice prefixes the plot's name to a vector printed from another plot
LINE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ROOTED = re.compile(r"\$(?:ROOT\b|\{ROOT\})/(\S+)")
MARK = re.compile(r"^\s*sample\s*=\s*(.*?)\s*$")
# ngspice's notes when gmin stepping fails; the op that follows may have found another state
FALLBACKS = {"Starting source stepping": "source stepping", "Transient op started": "transient op"}
# a checkvalid warning is a vector that was not there, which ngspice computes on without
BAD = re.compile(sim.BAD.pattern + r"|Warning from checkvalid")


@dataclass(frozen=True)
class Sample:
    corner: str
    view: str
    rref_error: float
    seed: int  # 0 is the nominal run, without mismatch
    step: float
    r_f: float
    m_null: float
    idd_63: float
    i_ref: float
    r_ref: float
    fallback: str = ""  # how an op of the run converged, where gmin stepping did not


@dataclass(frozen=True)
class Job:
    corner: Corner
    view: str
    rref_error: float
    samples: int  # 0 for the nominal run

    @property
    def tag(self) -> str:
        if not self.samples:
            return f"{self.corner.name}_{self.view}_nominal"
        return f"{self.corner.name}_{self.view}_rref{self.rref_error * 100:+g}pct"


def deck_r_o(text: str) -> float:
    m = re.search(r"(?m)^\.param\s+r_o\s*=\s*(\S+)\s*$", text)
    if not m or not NUMBER.fullmatch(m.group(1)):
        raise sim.SimError(f"{DECK}: no '.param r_o=NUMBER'")
    return float(m.group(1))


def deck(corner: Corner, view: str, rref_error: float, samples: int, root: Path = ROOT) -> str:
    """The bench as signoff runs it, with what signoff supplies added: the models at the
    corner, the cells of the view, rref's error, and for samples > 0 a loop of that many
    fixed seeds around the deck's own control block. The project's files are read under
    root, the project's or a copy of its inputs."""
    text = DECK.read_text()
    netlists = [root / path.relative_to(ROOT) for path in VIEWS[view]]
    for path in netlists:
        if not path.is_file():
            raise sim.SimError(f"{view} netlist {path} is missing: build it first")
    title, _, body = text.partition("\n")
    body = ROOTED.sub(lambda m: str(root / m.group(1)), body)
    found = re.search(r"(?ms)^\.control\s*\n(.*?)^\.endc\s*$", body)
    if not found:
        raise sim.SimError(f"{DECK}: no .control block")
    circuit, control, rest = body[:found.start()], found.group(1), body[found.end():]
    head = sim.header(corner, f"{title.strip()}, {view}, rref {rref_error:+g}", mismatch=samples > 0)
    if samples:
        # reset re-reads .option seed and would give every sample the same draws, so
        # setseed before each reset fixes the seed instead; setseed refuses 0
        fixed = ".option seed=1\n"
        if fixed not in head:
            raise sim.SimError("the model header sets no seed of its own to take out")
        head = head.replace(fixed, "")
        # each sample's plots are dropped after it, since the loop slows down as they pile up
        control = (f"let sample = 1\nwhile sample <= {samples}\nsetseed $&sample\nreset\n"
                   f"echo \"sample = $&sample\"\n{control}destroy all\nlet sample = sample + 1\nend\n")
    cells = "".join(f".include {path}\n" for path in netlists)
    # the last .param of a name wins, as under signoff
    return (head + circuit + cells + f".param rref_error={rref_error:g}\n"
            + ".control\n" + control + ".endc" + rest)


def _names() -> list[str]:
    return list(FIGURES) + [fig.format(code) for code in measure.CODES for fig in CODE_FIGURES]


def read_values(lines: list[str], where: str) -> dict[str, float]:
    """Every figure the deck prints, once each; one that is missing, printed twice or not
    a finite number fails."""
    wanted = set(_names())
    found = {}
    for line in lines:
        m = LINE.match(line)
        if not m or m.group(1) not in wanted:
            continue
        name, text = m.groups()
        if name in found:
            raise sim.SimError(f"{where}: {name} printed twice")
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise sim.SimError(f"{where}: {name} = {text!r} is not a number")
        found[name] = float(text)
    sim.need(found, _names(), where)
    return found


def check(found: dict[str, float], r_o: float, where: str) -> None:
    """The bits read back, the AC result at F_HZ, and the printed step and null agree with
    the printed conductances and R_F."""
    g = {}
    for code in measure.CODES:
        if abs(found[f"code_read_{code}"] - code) > 1e-6:
            raise sim.SimError(f"{where}: the bits of code {code} read back as "
                               f"{found[f'code_read_{code}']:g}")
        if abs(found[f"f_code_{code}"] / F_HZ - 1) > 1e-9:
            raise sim.SimError(f"{where}: code {code}: the AC result is at {found[f'f_code_{code}']:g} Hz")
        g[code] = found[f"g_code_{code}"]
    step = measure.array_step(g)
    if not abs(found["step"] / step - 1) <= AGREE:
        raise sim.SimError(f"{where}: printed step {found['step']:.6g} against {step:.6g} from the codes")
    if not found["r_f"] > 0:
        raise sim.SimError(f"{where}: r_f = {found['r_f']:g}")
    m = null(r_o, found["r_f"], found["step"])
    if not abs(found["m_null"] / m - 1) <= AGREE:
        raise sim.SimError(f"{where}: printed m_null {found['m_null']:.6g} against {m:.6g} "
                           "from the printed step and r_f")


def null(r_o: float, r_f: float, step: float) -> float:
    return (1 / r_o + 1 / r_f) / step


def split_samples(out: str, count: int, where: str) -> list[list[str]]:
    """The output's lines after each 'sample = N' mark, for N = 1 to count in order."""
    lines = out.splitlines()
    marks = []
    for i, line in enumerate(lines):
        m = MARK.match(line)
        if m:
            if not re.fullmatch(r"\d+", m.group(1)):
                raise sim.SimError(f"{where}: unreadable sample mark {line.strip()!r}")
            marks.append((i, int(m.group(1))))
    seeds = [seed for _, seed in marks]
    if seeds != list(range(1, count + 1)):
        raise sim.SimError(f"{where}: samples {seeds[:5]}{'...' if len(seeds) > 5 else ''} "
                           f"printed, not 1 to {count}")
    ends = [i for i, _ in marks[1:]] + [len(lines)]
    return [lines[i + 1:end] for (i, _), end in zip(marks, ends)]


def read_run(out: str, job: Job, r_o: float, where: str) -> list[Sample]:
    parts = split_samples(out, job.samples, where) if job.samples else [out.splitlines()]
    result = []
    for seed, lines in enumerate(parts, 1 if job.samples else 0):
        here = f"{where}, sample {seed}" if job.samples else where
        found = read_values(lines, here)
        check(found, r_o, here)
        notes = dict.fromkeys(word for line in lines for key, word in FALLBACKS.items() if key in line)
        result.append(Sample(job.corner.name, job.view, job.rref_error, seed,
                             *(found[n] for n in FIGURES), " and ".join(notes)))
    if len({s.step for s in result}) < len(result):
        raise sim.SimError(f"{where}: two samples have the same step, so a seed did not draw anew")
    return result


def run(text: str, folder: Path, name: str = "ngc_null", timeout_s: float = 4 * 3600) -> str:
    """sim.run with the output merged, so that each sample's notes fall after its own
    mark; a warning from checkvalid fails the run too."""
    return sim.run(text, folder, name, timeout_s, merged=True, bad=BAD)


def sizes(text: str) -> list[str]:
    return sorted(line.split() for line in text.splitlines() if line.startswith(".param"))


def snapshot(folder: Path, views) -> Path:
    """Copies of the files the deck includes and of the views' netlists, under folder as
    under the project's root, so that a rebuild during a run cannot mix two versions. A
    schematic whose sizes differ from the params file, or an extraction older than its
    cell's netlist, is stale."""
    files = [ROOT / name for name in ROOTED.findall(DECK.read_text())]
    netlists = [path for v in views for path in VIEWS[v]]
    for path in files + netlists:
        if not path.is_file():
            raise sim.SimError(f"{path} is missing: build it first")
    params = ROOT / "design" / "ngc_bias" / "ngc_bias_params.spice"
    schematic = VIEWS["schematic"][0]
    if params in files and schematic in netlists and sizes(params.read_text()) != sizes(schematic.read_text()):
        raise sim.SimError(f"{schematic}: sizes differ from {params}: run make netlists pex")
    for path in netlists:
        if path.is_relative_to(ROOT / "build" / "pex"):
            source = ROOT / "build" / "netlist" / path.name
            if source.is_file() and path.stat().st_mtime < source.stat().st_mtime:
                raise sim.SimError(f"{path} is older than {source}: run make pex")
    for path in files + netlists:
        copy = folder / path.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
    return folder


def run_job(job: Job, folder: Path, r_o: float, root: Path = ROOT) -> tuple[list[Sample], float]:
    start = time.monotonic()
    out = run(deck(job.corner, job.view, job.rref_error, job.samples, root), folder)
    return read_run(out, job, r_o, f"{folder}/ngc_null.log"), time.monotonic() - start


def outside(m: float) -> bool:
    return not NULL_MIN <= m <= NULL_MAX


def margin(m: float) -> float:
    """Distance inside the nearer limit; negative outside."""
    return min(m - NULL_MIN, NULL_MAX - m)


def worst(samples: list[Sample]) -> Sample:
    """The sample nearest a limit or furthest past one; ties go to the first."""
    if not samples:
        raise sim.SimError("no samples to pick a worst from")
    best = None
    for s in samples:
        if not math.isfinite(s.m_null):
            raise sim.SimError(f"{s.corner} {s.view} sample {s.seed}: m_null is not a number")
        if best is None or margin(s.m_null) < margin(best.m_null):
            best = s
    return best


def summary(samples: list[Sample]) -> dict[str, float]:
    m = [s.m_null for s in samples]
    if len(m) < 2:
        raise sim.SimError("a spread needs 2 samples or more")
    least, greatest = min(m), max(m)
    mean = statistics.fmean(m)
    # the spread within each rref, pooled, which the prediction of g_u's spread counts
    groups = {}
    for s in samples:
        groups.setdefault(s.rref_error, []).append(s.m_null)
    within = sum(sum((x - statistics.fmean(g)) ** 2 for x in g) for g in groups.values())
    dof = len(m) - len(groups)
    return {"mean": mean, "sigma": statistics.stdev(m),
            "within": math.sqrt(within / dof) / mean if dof > 0 else float("nan"),
            "least": least, "greatest": greatest,
            "margin_low": least - NULL_MIN, "margin_high": NULL_MAX - greatest,
            "outside": sum(outside(x) for x in m), "count": len(m)}


def predicted_value(predicted: dict, figure: str, corner: str) -> float:
    try:
        return predicted[(figure, corner)]["predicted"]
    except KeyError:
        raise sim.SimError(f"{PREDICTED}: no predicted {figure} at {corner}; run wangle size") from None


def table(corners, views, nominal: dict, spread: dict, predicted: dict) -> str:
    """Markdown tables: the null's spread beside its prediction, then the nominal runs."""
    lines = ["| corner | view | nominal | predicted | mean | sigma | least | predicted least | "
             f"greatest | predicted greatest | margin to {NULL_MIN:g} | margin to {NULL_MAX:g} | outside |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c in corners:
        for v in views:
            s, n = spread[(c.name, v)], nominal[(c.name, v)]
            own = "m_null_devices" if v == "schematic" else "m_null"
            lines.append(
                f"| {c.name} | {v} | {n.m_null:.2f} | {predicted_value(predicted, own, c.name):.2f} | "
                f"{s['mean']:.2f} | {s['sigma']:.3f} | {s['least']:.2f} | "
                f"{predicted_value(predicted, 'm_null_least', c.name):.2f} | {s['greatest']:.2f} | "
                f"{predicted_value(predicted, 'm_null_greatest', c.name):.2f} | "
                f"{s['margin_low']:+.2f} | {s['margin_high']:+.2f} | {s['outside']} of {s['count']} |")
    lines += ["", "| corner | view | spread within each rref | predicted sigma of g_u | step (mS) | "
              "R_F (ohm) | predicted | reference current (uA) | supply at code 63 (mA) | predicted |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c in corners:
        for v in views:
            s, n = spread[(c.name, v)], nominal[(c.name, v)]
            lines.append(
                f"| {c.name} | {v} | {s['within'] * 100:.2f}% | "
                f"{predicted_value(predicted, 'sigma_g_u', c.name) * 100:.2f}% | {n.step * 1e3:.4f} | "
                f"{n.r_f:.1f} | {predicted_value(predicted, 'r_f', c.name):.1f} | {n.i_ref * 1e6:.2f} | "
                f"{n.idd_63 * 1e3:.3f} | {predicted_value(predicted, 'idd_63', c.name) * 1e3:.3f} |")
    return "\n".join(lines)


def named(s: Sample, view: bool = True) -> str:
    where = f" on the {s.view} view" if view else ""
    return f"seed {s.seed} at {s.corner}{where} with rref {s.rref_error * 100:+g}%, M_null = {s.m_null:.3f}"


def report(corners, views, samples: list[Sample], nominal: dict, predicted: dict) -> str:
    spread = {(c.name, v): summary([s for s in samples if (s.corner, s.view) == (c.name, v)])
              for c in corners for v in views}
    bad = worst(samples)
    every = SAMPLES * len(RREF_ERRORS)
    count = sum(outside(s.m_null) for s in samples)
    verdict = (f"Every one of the {len(samples)} samples lies within {NULL_MIN:g} to {NULL_MAX:g}."
               if not count else
               f"{count} of the {len(samples)} samples lie outside {NULL_MIN:g} to {NULL_MAX:g}.")
    odd = [s for s in samples if s.fallback] + [n for n in nominal.values() if n.fallback]
    if odd:
        converged = (f"In {len(odd)} runs an operating point converged only through source stepping "
                     "or ngspice's transient fallback, which may find another state than gmin "
                     "stepping; their values stand in the tables.\n\n"
                     "| corner | view | rref | seed | M_null | convergence |\n|---|---|---:|---:|---:|---|\n"
                     + "".join(f"| {s.corner} | {s.view} | {s.rref_error * 100:+g}% | "
                               f"{s.seed or 'nominal'} | {s.m_null:.3f} | {s.fallback} |\n" for s in odd)
                     + "\n")
    else:
        converged = "Every operating point converged without source stepping or the transient fallback.\n\n"
    return (
        f"<!-- generated by wangle null (wangle/null.py), run of {datetime.date.today().isoformat()}; "
        "do not edit -->\n"
        "# ngc_array: the null over corners and mismatch\n\n"
        "The null M_null = (1/R_O + 1/R_F)/step is measured with the array on its constant-gm "
        "bias, referenced to the external resistor at rref, by the bench `benches/ngc_null.sp`. "
        "The step is the least-squares slope through the origin of the per-side conductance at "
        f"{F_HZ / 1e6:g} MHz over the codes {', '.join(map(str, measure.CODES))}, and R_F is one "
        "res_high_po of the feedback resistor's size in the same run. Each corner and view has a nominal run "
        f"without mismatch at the resistor's value and {SAMPLES} fixed-seed mismatch samples "
        f"(seeds 1 to {SAMPLES}) with the resistor at each of "
        f"{' and '.join(f'{e * 100:+g}%' for e in RREF_ERRORS)}, {every} samples in all. "
        "Seed N draws as sample N of the sign-off's row at the same corner and resistor value.\n\n"
        "## Results\n\n"
        f"{verdict} The worst sample, nearest a limit or furthest past one, is {named(bad)}. "
        + " ".join(f"On the {v} view it is {named(worst([s for s in samples if s.view == v]), False)}."
                   for v in views) + "\n\n"
        + converged +
        "The schematic's nominal null is held against the prediction without the gates' wiring, the "
        "extracted one against the prediction with it. The predicted least and greatest are the "
        f"wired null less and plus {EXTREME_OF_30:g} predicted sigma and rref's 1%, for both views. "
        f"Sigma is taken over all {every} samples, so it holds the step between the two resistor "
        "values.\n\n"
        + table(corners, views, nominal, spread, predicted) + "\n\n"
        "The spread within each rref is the pooled relative standard deviation of M_null about "
        "each resistor value's own mean. The second table's step, R_F, reference current and "
        "supply current of array and bias at code 63 are the nominal run's.\n")


def cli(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="wangle null")
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", default=str(ROOT / "build" / "null"))
    args = ap.parse_args(argv)
    spec = load_bbtia(args.spec)
    r_o = deck_r_o(DECK.read_text())
    if r_o != spec.r_o_ohm:
        raise sim.SimError(f"{DECK}: r_o = {r_o:g} ohm, but {args.spec} has r_o_ohm = {spec.r_o_ohm:g}")
    predicted = read_predicted(PREDICTED)
    corners, views = spec.limits.corners, list(VIEWS)
    jobs = [Job(c, v, e, SAMPLES) for v in reversed(views) for c in corners for e in RREF_ERRORS]
    jobs += [Job(c, v, 0.0, 0) for v in reversed(views) for c in corners]
    # ngspice runs in each job's folder, so every path it reads is absolute
    out = Path(args.out).resolve()
    inputs = snapshot(out / "inputs", views)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = [pool.submit(run_job, j, out / j.tag, r_o, inputs) for j in jobs]
        try:
            results = [f.result() for f in futures]
        except BaseException:
            # the first failure ends the run: the jobs not yet started are dropped
            pool.shutdown(cancel_futures=True)
            raise
    for j, (_, seconds) in zip(jobs, results):
        print(f"{j.tag:36} {seconds:7.1f} s")
    print(f"{len(jobs)} runs on {max(1, args.workers)} workers: {time.monotonic() - start:.1f} s")
    samples = [s for j, (got, _) in zip(jobs, results) if j.samples for s in got]
    nominal = {(j.corner.name, j.view): got[0] for j, (got, _) in zip(jobs, results) if not j.samples}
    text = report(corners, views, samples, nominal, predicted)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text)
    return 0
