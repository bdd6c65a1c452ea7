from __future__ import annotations

import argparse
import cmath
import csv
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import sim
from .netlist import logical_lines
from .spec import BbtiaSpec, Corner, SpecError, load_bbtia

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bbtia.toml"
NETLIST = ROOT / "build" / "netlist" / "bbtia.spice"
PARAMS = ROOT / "design" / "bbtia" / "bbtia_params.spice"
GUARDS = ROOT / "design" / "bbtia" / "guard.csv"
PREDICTED = ROOT / "design" / "bbtia" / "predicted.csv"

# code 63 is judged at dc only; a transient there is never asked for
TRAN_CODE_MAX = 62
GAIN_CODES = (0, 31)
TRANSIENTS_MAX = 6
# a record whose tone misses the spec file's amplitude by more than this is no figure
TONE_TOLERANCE = 0.02
# samples in one period of the tones' spacing, and the settling before the record
SAMPLES = 3200
SETTLE_S = 2e-6
# A sine switched on at full amplitude leaves a tail of about 1/(w*tau) of itself in every
# slow high-pass of the block (the array's gates, the output stage's floating gates). The
# tones rise over RISE_S instead.
RISE_S = 1e-6
# The record and the window CHECK_SAMPLES earlier, both of whole periods, must give the
# same phasors. A tone or product that differs by more than this share of itself, and by
# more than STATIONARY_FLOOR of the tone amplitude, marks the record as not stationary.
STATIONARY_SHARE = 0.05
STATIONARY_FLOOR = 1e-5
CHECK_SAMPLES = 400
# how far past a rail a guarded node may go before the transient stops
RAIL_MARGIN_V = 0.1
# Two codes whose IM3 differ by less than this tie: twice the largest change of a record's
# IM3 between the time step and half of it, 0.24 dB, at tt, ss_cold and ff_cold.
FLOOR_DB = 0.5
# bench nodes guarded besides the block's own
BENCH_GUARDS = ("voutp", "voutn", "vinp", "vinn")


class Im3Error(sim.SimError):
    """A bench run that failed or whose output can't be read."""


@dataclass(frozen=True)
class Plan:
    f1_hz: float
    f2_hz: float
    amp_v: float
    r_o_ohm: float
    r_f_ohm: float
    m_opt: float

    @property
    def spacing_hz(self) -> float:
        return self.f2_hz - self.f1_hz

    def bins(self) -> dict[str, int]:
        """Bins of the tones and products in a record of one period of the spacing."""
        if not self.f2_hz > self.f1_hz:
            raise Im3Error(f"the upper tone {self.f2_hz:g} Hz is not above the lower {self.f1_hz:g} Hz")
        found = {}
        for name, f in (("tone_low", self.f1_hz), ("tone_high", self.f2_hz),
                        ("product_low", 2 * self.f1_hz - self.f2_hz),
                        ("product_high", 2 * self.f2_hz - self.f1_hz)):
            k = f / self.spacing_hz
            if abs(k - round(k)) > 1e-6 or round(k) < 1:
                raise Im3Error(f"{name} at {f:g} Hz is not a whole multiple of the spacing "
                               f"{self.spacing_hz:g} Hz")
            found[name] = int(round(k))
        if found["product_high"] >= SAMPLES // 2:
            raise Im3Error("the upper product lies above half the record's sample rate")
        return found


def plan_of(spec: BbtiaSpec) -> Plan:
    t = spec.two_tone
    return Plan(t.f1_hz, t.f2_hz, t.amp_v, spec.r_o_ohm, spec.r_f_ohm, spec.m_opt)


# spectrum

def phasor(samples, k: int) -> complex:
    """The peak phasor of bin k of a record of whole periods: x = |P| cos(wt + arg P)."""
    n = len(samples)
    if n < 2 * k + 2:
        raise Im3Error(f"a record of {n} samples has no bin {k}")
    total = 0j
    step = -2j * math.pi * k / n
    for i, x in enumerate(samples):
        total += x * cmath.exp(step * i)
    return 2 * total / n


@dataclass
class Record:
    code: int
    tones: tuple[complex, complex] = (0j, 0j)
    products: tuple[complex, complex] = (0j, 0j)
    drive_v: tuple[float, float] = (0.0, 0.0)
    state: str = "measured"  # measured, unstable, not stationary, drive off
    why: str = ""
    seconds: float = 0.0
    # the same bins of the differential VGND
    vgnd_tones: tuple[complex, complex] = (0j, 0j)
    vgnd_products: tuple[complex, complex] = (0j, 0j)

    @property
    def stable(self) -> bool:
        return self.state == "measured"

    def dbc(self) -> tuple[float, float]:
        """Each product in dB against the mean of the two tones."""
        carrier = (abs(self.tones[0]) + abs(self.tones[1])) / 2
        return tuple(20 * math.log10(max(abs(p), 1e-300) / carrier) for p in self.products)

    @property
    def im3_dbc(self) -> float:
        return max(self.dbc())

    def in_phase(self) -> tuple[float, float]:
        """Each product's part in phase with a cubic's, over the tones' mean: positive for
        y = x + a3*x^3 with a3 > 0."""
        t1, t2 = self.tones
        carrier = (abs(t1) + abs(t2)) / 2
        low = t1 * t1 * t2.conjugate()
        high = t2 * t2 * t1.conjugate()
        return ((self.products[0] * low.conjugate() / abs(low)).real / carrier,
                (self.products[1] * high.conjugate() / abs(high)).real / carrier)


def analyse(samples, plan: Plan, code: int, drive=(0.0, 0.0), scale: int = 1) -> Record:
    """Tones and products of one period of the spacing, with a check that they hold still.

    samples holds CHECK_SAMPLES before the record and then SAMPLES of the record, each
    times scale, the time step's divisor.
    """
    size, check = SAMPLES * scale, CHECK_SAMPLES * scale
    if len(samples) != size + check:
        raise Im3Error(f"code {code}: {len(samples)} samples, expected {size + check}")
    if not all(math.isfinite(x) for x in samples):
        raise Im3Error(f"code {code}: a sample is not a number")
    record = samples[check:]
    early = samples[:size]
    bins = plan.bins()
    found = {}
    for name in ("tone_low", "tone_high", "product_low", "product_high"):
        k = bins[name]
        late = phasor(record, k)
        # the earlier window's phasor turned to the record's start
        before = phasor(early, k) * cmath.exp(2j * math.pi * k * check / size)
        found[name] = late
        moved = abs(late - before)
        if moved > max(STATIONARY_SHARE * abs(late), STATIONARY_FLOOR * plan.amp_v):
            return Record(code, drive_v=tuple(drive), state="not stationary",
                          why=f"the {name.replace('_', ' ')} moved by {moved:.3g} V in "
                              f"{check} samples, against {abs(late):.3g} V")
    tones = (found["tone_low"], found["tone_high"])
    products = (found["product_low"], found["product_high"])
    result = Record(code, tones, products, tuple(drive))
    # a block whose large-signal gain strays from its ac gain is past the null or near
    # its edge of stability, and its record is no figure
    for name, tone in zip(("low", "high"), tones):
        if abs(abs(tone) / plan.amp_v - 1) > TONE_TOLERANCE:
            return Record(code, drive_v=tuple(drive), state="drive off",
                          why=f"the {name} tone reached {abs(tone):.4f} V, more than "
                              f"{TONE_TOLERANCE:.0%} from {plan.amp_v:g} V")
    return result


# netlist and guards

def subcircuits(text: str) -> dict[str, dict]:
    """Each subcircuit's ports, nodes and instances (name to subcircuit), lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                       "nodes": set(), "instances": {}}
            current["nodes"].update(current["ports"])
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if head.startswith("x"):
                if not nodes:
                    raise Im3Error(f"instance {words[0]} names no subcircuit")
                current["instances"][head] = nodes[-1]
                current["nodes"].update(nodes[:-1])
            else:
                current["nodes"].update(nodes[:_node_count(head)])
    return found


def _node_count(name: str) -> int:
    return {"m": 4, "q": 3}.get(name[0], 2)


def has_node(cells: dict[str, dict], cell: str, path: str) -> bool:
    """Whether path (INSTANCE.INSTANCE.NODE) names a node inside cell."""
    parts = path.lower().split(".")
    here = cells.get(cell.lower())
    for part in parts[:-1]:
        if here is None or part not in here["instances"]:
            return False
        here = cells.get(here["instances"][part])
    return here is not None and parts[-1] in here["nodes"]


def read_guards(path: Path = GUARDS) -> list[tuple[str, str]]:
    """The guarded nets: each net's label in bbtia's layout and its path in the schematic."""
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as exc:
        raise Im3Error(f"{path}: cannot read: {exc.strerror}") from exc
    if not rows or set(rows[0]) != {"label", "net"}:
        raise Im3Error(f"{path}: expected the columns label,net")
    guards = []
    for row in rows:
        label, net = (row["label"] or "").strip(), (row["net"] or "").strip()
        if not label or not net or " " in label or " " in net:
            raise Im3Error(f"{path}: a row without a label or net: {row}")
        guards.append((label, net))
    return guards


def guard_nodes(netlist_text: str, guards, instance: str = "x1", cell: str = "bbtia") -> list[str]:
    """The bench's guarded nodes as ngspice names; a guard that the netlist lacks, under
    its label or its schematic path, refuses the run."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise Im3Error(f"the netlist holds no subcircuit {cell}")
    nodes = list(BENCH_GUARDS)
    for label, net in guards:
        if has_node(cells, cell, label):
            nodes.append(f"{instance}.{label}")
        elif has_node(cells, cell, net):
            nodes.append(f"{instance}.{net}")
        else:
            raise Im3Error(f"the guard {label} ({net}) names no node of {cell} in the netlist")
    return nodes


# decks

# the source split about vdd/2 behind R_O a side, R_F and C_F closed on the outputs
CLOSED_LOOP = """Esp sp cm vs 0 0.5
Esn sn cm vs 0 -0.5
Rop sp vinp {r_o}
Ron sn vinn {r_o}
Vfp vfbp voutp 0
Vfn vfbn voutn 0
X1 vinp vinn voutp voutn vfbp vfbn b0 b1 b2 b3 b4 b5 rref vdd 0 bbtia
"""


def _bits(code: int, vdd: float) -> list[str]:
    return [f"alter vb{i} dc={vdd if code >> i & 1 else 0:g}" for i in range(6)]


def _top(setup: str, plan: Plan) -> str:
    return f"""{setup}
.param r_o={plan.r_o_ohm:.6g}
Vdd vdd 0 {{vdd}}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vcm cm 0 {{vdd/2}}
"""


def admittance_deck(setup: str, plan: Plan, vdd: float, codes) -> str:
    """ngspice's ac lin 2 gives one point, so both decks sweep three and read the ends.

    Closed-loop gain at both tones, and the admittance at VGND with R_F and C_F ended at
    ac ground, at each code. The loop stays closed at dc through the inductors."""
    lines = [_top(setup, plan) + f"""Rref rref 0 {{rref}}
Vs vs 0 dc 0 ac 1
{CLOSED_LOOP}Rref2 rref2 0 {{rref}}
Rop2 cm vinp2 {{r_o}}
Ron2 cm vinn2 {{r_o}}
Iin vinn2 vinp2 dc 0 ac 1
Lp vfbp2 voutp2 1
Ln vfbn2 voutn2 1
Cp vfbp2 0 1
Cn vfbn2 0 1
X2 vinp2 vinn2 voutp2 voutn2 vfbp2 vfbn2 b0 b1 b2 b3 b4 b5 rref2 vdd 0 bbtia
.control
set num_threads=1
* 1e15 ohm from every node to ground: the array's gates sit behind about 1e12 ohm, and
* without it the op can settle in a wrong state
option rshunt=1e15"""]
    for code in codes:
        lines += _bits(code, vdd)
        lines.append(f"ac lin 3 {plan.f1_hz:.9g} {plan.f2_hz:.9g}")
        lines.append("let h = v(voutp,voutn)")
        lines.append("let y = 2/v(vinp2,vinn2)")
        names = []
        for j in (0, 1):
            for part, what in (("re", "real"), ("im", "imag")):
                for vec in ("h", "y"):
                    name = f"{vec}{j + 1}_{part}_{code}"
                    lines.append(f"let {name} = {what}({vec}[{2 * j}])")
                    names.append(name)
        lines.append("print " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def envelope(points: int = 16) -> str:
    """PWL pairs of a raised cosine from 0 to 1 over RISE_S."""
    pairs = []
    for i in range(points + 1):
        t = RISE_S * i / points
        pairs.append(f"{t:.6g} {0.5 * (1 - math.cos(math.pi * i / points)):.6g}")
    return " ".join(pairs)


def transient_deck(setup: str, plan: Plan, vdd: float, code: int, nodes, scale: int = 1) -> str:
    period = 1 / plan.spacing_hz
    step = period / (SAMPLES * scale)
    stop = SETTLE_S + period
    if SETTLE_S <= CHECK_SAMPLES * scale * step:
        raise Im3Error("the settling time is shorter than the stationarity check")
    lines = [_top(setup, plan) + f"""Rref rref 0 {{rref}}
Vs1 vs1 0 dc 0 ac 1 sin(0 0 {plan.f1_hz:.9g})
Vs2 vsum vs1 dc 0 ac 0 sin(0 0 {plan.f2_hz:.9g})
* the tones rise on a raised cosine; the envelope is 1 at the ac run's operating point
Venvelope envelope 0 dc 1 pwl({envelope()})
Bs vs 0 v = v(vsum)*v(envelope)
{CLOSED_LOOP}.control
set num_threads=1
* 1e15 ohm from every node to ground: the array's gates sit behind about 1e12 ohm, and
* without it the op can settle in a wrong state
option rshunt=1e15
set wr_singlescale
shell rm -f record.txt vgnd.txt"""]
    lines += _bits(code, vdd)
    lines += [
        "* each source set for its tone's amplitude at the output, from this code's gain",
        f"ac lin 3 {plan.f1_hz:.9g} {plan.f2_hz:.9g}",
        "let h = v(voutp,voutn)",
        f"let drive_low = {plan.amp_v:.9g}/abs(h[0])",
        f"let drive_high = {plan.amp_v:.9g}/abs(h[2])",
        f"alter @vs1[sin] = [ 0 $&drive_low {plan.f1_hz:.9g} ]",
        f"alter @vs2[sin] = [ 0 $&drive_high {plan.f2_hz:.9g} ]",
        "print drive_low drive_high",
        "* ngspice checks stop conditions in ac sweeps too, so they are set only now",
    ]
    for node in nodes:
        lines.append(f"stop when v({node}) > {vdd + RAIL_MARGIN_V:.6g}")
        lines.append(f"stop when v({node}) < {-RAIL_MARGIN_V:.6g}")
    # ngspice checks stop conditions only at saved points, so every point from 0 is saved
    lines += [
        f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
        "let t_end = vecmax(time)",
        "print t_end",
        f"if t_end < {stop * (1 - 1e-9):.9g}",
        "  echo left the rails",
        "else",
        "  linearize v(voutp) v(voutn) v(vinp) v(vinn)",
        "  let vod = v(voutp) - v(voutn)",
        "  let vgd = v(vinp) - v(vinn)",
        "  wrdata record.txt vod",
        "  wrdata vgnd.txt vgd",
        "end",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_record(path: Path, start: float, step: float) -> list[float]:
    """The differential output from wrdata, checked against the linearized time grid."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise Im3Error(f"{path}: cannot read: {exc.strerror}") from exc
    samples = []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise Im3Error(f"{path}:{n}: expected time and value, got {line!r}")
        try:
            t, x = float(words[0]), float(words[1])
        except ValueError:
            raise Im3Error(f"{path}:{n}: not a number: {line!r}") from None
        if abs(t - (start + len(samples) * step)) > 1e-3 * step:
            raise Im3Error(f"{path}:{n}: time {t:.6g} s is off the record's grid")
        samples.append(x)
    return samples


# runs

@dataclass
class Setup:
    """Where a bench runs and what it includes."""
    corner: Corner
    header: str
    netlist: Path
    params: Path
    folder: Path
    guards: list = field(default_factory=list)

    def text(self) -> str:
        return (self.header.rstrip("\n") + f"\n.include {self.netlist}\n"
                + f".include {self.params}\n")


def admittance(setup: Setup, plan: Plan, codes) -> dict[int, dict[str, complex]]:
    deck = admittance_deck(setup.text(), plan, setup.corner.vdd, codes)
    out = sim.run(deck, setup.folder, "admittance")
    found = sim.values(out)
    result = {}
    for code in codes:
        names = [f"{v}{j}_{p}_{code}" for j in (1, 2) for v in ("h", "y") for p in ("re", "im")]
        vals = dict(zip(names, sim.need(found, names, f"{setup.folder}/admittance.log")))
        result[code] = {
            f"{v}{j}": complex(vals[f"{v}{j}_re_{code}"], vals[f"{v}{j}_im_{code}"])
            for j in (1, 2) for v in ("h", "y")}
    return result


def null_estimate(ys: dict[int, float], low: int = 0, high: int = 31) -> float:
    """The code where the conductance at VGND crosses zero, on a line through two codes."""
    g0, g1 = ys[low], ys[high]
    if not g0 > 0:
        raise Im3Error(f"the conductance at VGND at code {low} is {g0:.4g} S, not positive")
    if g0 == g1:
        raise Im3Error("the conductance at VGND does not change with the code")
    return low + (high - low) * g0 / (g0 - g1)


def transient(setup: Setup, plan: Plan, code: int, scale: int = 1) -> Record:
    if not 0 <= code <= TRAN_CODE_MAX:
        raise Im3Error(f"code {code} is outside 0 to {TRAN_CODE_MAX}")
    nodes = setup.guards
    folder = setup.folder / (f"code_{code}" if scale == 1 else f"code_{code}_step_over_{scale}")
    deck = transient_deck(setup.text(), plan, setup.corner.vdd, code, nodes, scale)
    begin = time.monotonic()
    out = sim.run(deck, folder, "transient")
    seconds = time.monotonic() - begin
    found = sim.values(out)
    where = f"{folder}/transient.log"
    drive_low, drive_high, t_end = sim.need(found, ["drive_low", "drive_high", "t_end"], where)
    period = 1 / plan.spacing_hz
    size, check = SAMPLES * scale, CHECK_SAMPLES * scale
    step = period / size
    stop = SETTLE_S + period
    if "left the rails" in out:
        if t_end >= stop * (1 - 1e-9):
            raise Im3Error(f"{where}: says it left the rails but ran to the end")
        met = [l.strip() for l in out.splitlines() if "condition met" in l.lower()]
        return Record(code, drive_v=(drive_low, drive_high), state="unstable",
                      why=f"left the rails at {t_end:.4g} s" + (f": {met[0]}" if met else ""),
                      seconds=seconds)
    samples = read_record(folder / "record.txt", 0.0, step)
    # linearize ends on the stop time, one sample past the record
    total = round(stop / step) + 1
    if len(samples) != total:
        raise Im3Error(f"{folder}/record.txt: {len(samples)} samples, expected {total}")
    samples = samples[-(size + check + 1):-1]
    found_record = analyse(samples, plan, code, (drive_low, drive_high), scale)
    found_record.seconds = seconds
    if found_record.stable:
        vgnd = read_record(folder / "vgnd.txt", 0.0, step)
        if len(vgnd) != total:
            raise Im3Error(f"{folder}/vgnd.txt: {len(vgnd)} samples, expected {total}")
        window = vgnd[-(size + 1):-1]
        bins = plan.bins()
        found_record.vgnd_tones = (phasor(window, bins["tone_low"]), phasor(window, bins["tone_high"]))
        found_record.vgnd_products = (phasor(window, bins["product_low"]),
                                      phasor(window, bins["product_high"]))
    return found_record


# search

def best_codes(records: dict[int, Record]) -> list[int]:
    """Measured codes from the lowest IM3 up."""
    return sorted((c for c, r in records.items() if r.stable), key=lambda c: (records[c].im3_dbc, c))


def next_code(records: dict[int, Record]) -> int | None:
    """The code that widens the search, or None once the lowest IM3 lies inside what was
    simulated, with an unstable probe counted as past the null."""
    tried = sorted(records)
    best = best_codes(records)
    if not best:
        raise Im3Error("no code of the search gave a measured record")
    top = best[0]
    lowest, highest = tried[0], tried[-1]
    if top == lowest and lowest > 0:
        return lowest - 1
    if top == highest and highest < TRAN_CODE_MAX:
        return highest + 1
    return None


def choose(records: dict[int, Record], m_opt: float, floor_db: float) -> tuple[int, list[int]]:
    """opt_code and the codes that tie for it: of two codes within the floor, the one
    farther from M_opt, so that the floor can fail the row but never pass it."""
    best = best_codes(records)
    if not best:
        raise Im3Error("no measured record to choose from")
    first = best[0]
    if len(best) > 1 and records[best[1]].im3_dbc - records[first].im3_dbc < floor_db:
        pair = [first, best[1]]
        far = max(pair, key=lambda c: (abs(c - m_opt), c))
        return far, pair
    return first, [first]


def zero_crossing(points: list[tuple[int, float]]) -> float | None:
    """The code where a sampled figure changes sign, linear between neighbouring codes."""
    points = sorted(points)
    for (c0, v0), (c1, v1) in zip(points, points[1:]):
        if v0 == 0:
            return float(c0)
        if v0 * v1 < 0:
            return c0 + (c1 - c0) * v0 / (v0 - v1)
    if points and points[-1][1] == 0:
        return float(points[-1][0])
    return None


@dataclass
class Result:
    corner: str
    null_conductance: float
    start: float
    records: dict[int, Record]
    opt_code: int
    tied: list[int]
    improvement_db: float | None
    null_low: float | None
    null_high: float | None


def search(setup: Setup, plan: Plan, offset: float, floor_db: float = FLOOR_DB,
           run=transient, records: dict | None = None, null_predicted: float | None = None
           ) -> Result:
    """Codes 0 and 31 for im3_gain, and the optimum found from the conductance null plus
    the predicted offset, at most TRANSIENTS_MAX transients in all. records, when given,
    collects each transient as it ends, so that a search that fails can still show them.

    With null_predicted, the offset is scaled by the measured null over it: the array's
    cubic and its conductance step scale together with the units' size, so the offset in
    codes goes as the null does (half of it with every unit device twice as wide)."""
    ys = admittance(setup, plan, GAIN_CODES)
    conductance = {c: (v["y1"].real + v["y2"].real) / 2 for c, v in ys.items()}
    null = null_estimate(conductance, *GAIN_CODES)
    if null_predicted is not None:
        offset *= null / null_predicted
    start = null + offset
    records = {} if records is None else records

    def simulate(code: int) -> None:
        if len(records) >= TRANSIENTS_MAX:
            raise Im3Error(f"the search needs more than {TRANSIENTS_MAX} transients")
        records[code] = run(setup, plan, code)

    low = min(max(math.floor(start), 0), TRAN_CODE_MAX - 1)
    for code in (low, low + 1):
        simulate(code)
    while (code := next_code(records)) is not None:
        simulate(code)
    search_records = dict(records)
    opt, tied = choose(search_records, plan.m_opt, floor_db)
    for code in GAIN_CODES:
        if code not in records:
            simulate(code)
    gain = None
    if records[0].stable and records[31].stable:
        gain = records[0].im3_dbc - records[31].im3_dbc
    phase = [(c, r.in_phase()) for c, r in search_records.items() if r.stable]
    null_low = zero_crossing([(c, v[0]) for c, v in phase])
    null_high = zero_crossing([(c, v[1]) for c, v in phase])
    return Result(setup.corner.name, null, start, records, opt, tied, gain, null_low, null_high)


def report_records(records: dict[int, Record]) -> list[str]:
    lines = []
    for code in sorted(records):
        r = records[code]
        lines.append(f"drive_low_code_{code}_v = {r.drive_v[0]:.6g}")
        lines.append(f"drive_high_code_{code}_v = {r.drive_v[1]:.6g}")
        if r.stable:
            low, high = r.dbc()
            lines.append(f"tone_low_code_{code}_v = {abs(r.tones[0]):.6g}")
            lines.append(f"tone_high_code_{code}_v = {abs(r.tones[1]):.6g}")
            lines.append(f"im3_low_code_{code}_dbc = {low:.4f}")
            lines.append(f"im3_high_code_{code}_dbc = {high:.4f}")
            lines.append(f"im3_code_{code}_dbc = {r.im3_dbc:.4f}")
            ip_low, ip_high = r.in_phase()
            lines.append(f"in_phase_low_code_{code} = {ip_low:.6g}")
            lines.append(f"in_phase_high_code_{code} = {ip_high:.6g}")
            lines.append(f"vgnd_tone_code_{code}_v = {sum(map(abs, r.vgnd_tones)) / 2:.6g}")
            lines.append(f"vgnd_im3_code_{code}_v = {max(map(abs, r.vgnd_products)):.6g}")
        else:
            lines.append(f"code {code}: {r.state}, {r.why}")
        lines.append(f"seconds_code_{code} = {r.seconds:.2f}")
    return lines


def report(result: Result) -> list[str]:
    """The figures as name = number lines; words go on lines without an equals sign."""
    lines = report_records(result.records)
    lines.append(f"null_conductance = {result.null_conductance:.4f}")
    lines.append(f"search_start = {result.start:.4f}")
    if len(result.tied) > 1:
        a, b = result.tied
        lines.append(f"codes {a} and {b} tie within the floor; opt_code is the one farther from M_opt")
    lines.append(f"opt_code = {result.opt_code}")
    for name, value in (("null_code_low", result.null_low), ("null_code_high", result.null_high)):
        if value is None:
            lines.append(f"{name}: the in-phase part keeps its sign over the codes simulated")
        else:
            lines.append(f"{name} = {value:.3f}")
    if result.improvement_db is None:
        lines.append("improvement_db: the record at code 0 or 31 is not measured")
    else:
        lines.append(f"improvement_db = {result.improvement_db:.4f}")
    lines.append(f"transients = {len(result.records)}")
    return lines


# the improvement at the step and at half of it must agree within this
AGREE_DB = 1.0


def accuracy(setup: Setup, plan: Plan, result: Result) -> tuple[list[str], bool]:
    """Code 0 and opt_code again at half the time step: each record's IM3 at both steps and
    the change, and whether the improvement agrees within AGREE_DB."""
    lines, changes = [], {}
    for code in sorted({0, result.opt_code}):
        first = result.records[code]
        half = transient(setup, plan, code, scale=2)
        if not (first.stable and half.stable):
            raise Im3Error(f"code {code}: a record at the step or half of it is not measured")
        change = half.im3_dbc - first.im3_dbc
        changes[code] = (first.im3_dbc, half.im3_dbc)
        lines.append(f"im3_code_{code}_half_step_dbc = {half.im3_dbc:.4f}")
        lines.append(f"im3_code_{code}_change_db = {change:.4f}")
        lines.append(f"seconds_code_{code}_half_step = {half.seconds:.2f}")
    gain = changes[0][0] - changes[result.opt_code][0]
    gain_half = changes[0][1] - changes[result.opt_code][1]
    lines.append(f"gain_opt_db = {gain:.4f}")
    lines.append(f"gain_opt_half_step_db = {gain_half:.4f}")
    agree = abs(gain_half - gain) <= AGREE_DB
    if not agree:
        lines.append(f"code 0 over opt_code changes by {gain_half - gain:.2f} dB at half the step, "
                     f"more than {AGREE_DB:g} dB: the step must be shortened")
    return lines, agree


def predicted_codes(corner: str, path: Path = PREDICTED) -> tuple[float, float]:
    """The tool's predicted conductance null and IM3 optimum."""
    try:
        rows = [r for r in csv.reader(path.open()) if r and not r[0].startswith("#")]
    except OSError as exc:
        raise Im3Error(f"{path}: cannot read: {exc.strerror}") from exc
    values = {}
    for row in rows[1:]:
        if len(row) < 3:
            raise Im3Error(f"{path}: a row cut short: {','.join(row)}")
        if row[1] == corner and row[0] in ("opt_code", "null_code"):
            try:
                values[row[0]] = float(row[2])
            except ValueError:
                raise Im3Error(f"{path}: {row[0]} at {corner} is not a number") from None
    missing = {"opt_code", "null_code"} - set(values)
    if missing:
        raise Im3Error(f"{path}: no predicted {' or '.join(sorted(missing))} at {corner}")
    return values["null_code"], values["opt_code"]


def _signoff_setup() -> Setup:
    env = os.environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not env.get(n)]
    if missing:
        raise Im3Error(f"not set: {', '.join(missing)}")
    corner = Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                    float(env["SIGNOFF_TEMP"]), env.get("SIGNOFF_RES") or "nom",
                    env.get("SIGNOFF_CAP") or "nom")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    return Setup(corner, header, Path(env["SIGNOFF_NETLIST"]), PARAMS, Path(env["SIGNOFF_DIR"]))


def cli(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="wangle im3")
    ap.add_argument("spec", nargs="?", default=str(SPEC))
    ap.add_argument("--corner", help="run one corner of the limits file outside signoff")
    ap.add_argument("--netlist", default=str(NETLIST))
    ap.add_argument("--out", default=str(ROOT / "build" / "im3"))
    ap.add_argument("--offset", type=float, help="the optimum's offset from the null, "
                    "in codes, in place of the predicted one")
    ap.add_argument("--accuracy", action="store_true",
                    help="run code 0 and opt_code again at half the time step")
    args = ap.parse_args(argv)
    spec = load_bbtia(args.spec)
    plan = plan_of(spec)
    plan.bins()
    if args.corner:
        corner = spec.limits.corner(args.corner)
        setup = Setup(corner, sim.header(corner, "im3"), Path(args.netlist).resolve(),
                      PARAMS, Path(args.out) / corner.name)
    else:
        setup = _signoff_setup()
    setup.guards = guard_nodes(setup.netlist.read_text(), read_guards())
    if args.offset is not None:
        offset, null_predicted = args.offset, None
    else:
        null_predicted, opt_predicted = predicted_codes(setup.corner.name)
        offset = opt_predicted - null_predicted
    records: dict[int, Record] = {}
    try:
        result = search(setup, plan, offset, records=records, null_predicted=null_predicted)
    except Im3Error:
        # the records so far, with no figure signoff could read as the bench's
        for line in report_records(records):
            print(line.replace(" = ", ": "), flush=True)
        raise
    for line in report(result):
        print(line, flush=True)
    if args.accuracy:
        lines, agree = accuracy(setup, plan, result)
        for line in lines:
            print(line, flush=True)
        return 0 if agree else 1
    return 0


def main() -> int:
    try:
        return cli()
    except (sim.SimError, SpecError) as exc:
        print(f"im3: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
