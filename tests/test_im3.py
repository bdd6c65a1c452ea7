import math
import re
from pathlib import Path

import numpy as np
import pytest

from wangle import im3, sim
from wangle.im3 import CHECK_SAMPLES, SAMPLES, Im3Error, Plan, Record, Setup
from wangle.spec import Corner, load_bbtia

SPEC = load_bbtia(im3.SPEC)
PLAN = im3.plan_of(SPEC)
BINS = PLAN.bins()
TT = Corner("tt", "tt", 1.2, 27)
HEADER = "* im3 stand-in\n.param vdd=1.2\n.temp 27\n"
STEP = 1 / PLAN.spacing_hz / SAMPLES
START = im3.SETTLE_S - CHECK_SAMPLES * STEP


def record_samples(tones=(PLAN.amp_v, PLAN.amp_v), a3=0.0, products=(0.0, 0.0),
                   phases=(0.3, 1.1), extra=None):
    """Two tones on their bins through y = x + a3*x^3, with products added on theirs,
    over the check window and the record."""
    n = np.arange(SAMPLES + CHECK_SAMPLES)
    w = 2 * np.pi * n / SAMPLES
    x = (tones[0] * np.cos(BINS["tone_low"] * w + phases[0])
         + tones[1] * np.cos(BINS["tone_high"] * w + phases[1]))
    y = x + a3 * x ** 3
    y += products[0] * np.cos(BINS["product_low"] * w + 0.7)
    y += products[1] * np.cos(BINS["product_high"] * w - 0.4)
    if extra is not None:
        y += extra(n)
    return [float(v) for v in y]


def measured(code, dbc, amp=PLAN.amp_v):
    product = amp * 10 ** (dbc / 20)
    return Record(code, (amp + 0j, amp + 0j), (product + 0j, product + 0j))


def ngspice_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


# known answers of the spectrum

@pytest.mark.parametrize("a3", [0.02, -0.02])
def test_cubic_products_and_their_sign(a3):
    amp = PLAN.amp_v
    record = im3.analyse(record_samples(a3=a3), PLAN, 0)
    assert record.state == "measured"
    expected = 0.75 * abs(a3) * amp ** 3
    for product in record.products:
        assert abs(20 * math.log10(abs(product) / expected)) < 0.1
    assert all(math.copysign(1, v) == math.copysign(1, a3) for v in record.in_phase())


def fourier_magnitudes(out):
    """Harmonic number to magnitude from the table that ngspice's fourier prints."""
    found = {}
    rows = out.split("Harmonic Frequency", 1)
    assert len(rows) == 2, "ngspice printed no fourier table"
    for line in rows[1].splitlines():
        m = re.match(r"\s*(\d+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", line)
        if m:
            found[int(m.group(1))] = float(m.group(2))
    return found


def test_phasor_agrees_with_ngspice_fourier(cases, tmp_path):
    deck = (cases / "im3" / "cubic.spice").read_text()
    out = sim.run(deck, tmp_path, "cubic")
    harmonics = fourier_magnitudes(out)
    samples = im3.read_record(tmp_path / "record.txt", 0.0, STEP)
    assert len(samples) == SAMPLES + 1
    for name in ("product_low", "product_high", "tone_low", "tone_high"):
        k = BINS[name]
        assert k in harmonics, f"no harmonic {k} in ngspice's fourier table"
        ours = abs(im3.phasor(samples[:SAMPLES], k))
        assert abs(20 * math.log10(ours / harmonics[k])) < 0.5, name


@pytest.mark.parametrize("tone", [0, 1])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("share,passes", [(1.05, False), (0.95, True)])
def test_tone_off_the_plan(tone, direction, share, passes):
    tones = [PLAN.amp_v, PLAN.amp_v]
    tones[tone] *= 1 + direction * share * im3.TONE_TOLERANCE
    samples = record_samples(tones=tones, products=(1e-4, 1e-4))
    if passes:
        assert im3.analyse(samples, PLAN, 7).state == "measured"
    else:
        # no figure: the record counts as past the null, and a row that needs it fails
        name = ("low", "high")[tone]
        record = im3.analyse(samples, PLAN, 7)
        assert record.state == "drive off" and not record.stable
        assert record.why.startswith(f"the {name} tone reached")


def settling_bound(products, tau):
    """The amplitude of D*exp(-n/tau) that moves one bin by its stationarity bound. The
    settling is over before the record begins, so it lies in the check window alone."""
    components = {"tone_low": PLAN.amp_v, "tone_high": PLAN.amp_v,
                  "product_low": products[0], "product_high": products[1]}
    bounds = []
    for name, size in components.items():
        r = np.exp(-1 / tau - 2j * np.pi * BINS[name] / SAMPLES)
        moved = abs(2 / SAMPLES * (1 - r ** SAMPLES) / (1 - r))
        limit = max(im3.STATIONARY_SHARE * size, im3.STATIONARY_FLOOR * PLAN.amp_v)
        bounds.append(limit / moved)
    return min(bounds)


@pytest.mark.parametrize("products", [(1e-3, 5e-3), (5e-3, 1e-3), (1e-6, 1e-6)],
                         ids=["low product", "high product", "floor"])
@pytest.mark.parametrize("share,passes", [(1.02, False), (0.98, True)])
def test_settling_just_past_the_stationarity_bound(products, share, passes):
    tau = 40
    size = share * settling_bound(products, tau)
    samples = record_samples(products=products, extra=lambda n: size * np.exp(-n / tau))
    record = im3.analyse(samples, PLAN, 5)
    assert record.state == ("measured" if passes else "not stationary")
    assert record.stable == passes


def test_slow_drift_is_not_stationary():
    samples = record_samples(a3=0.02, extra=lambda n: 0.01 * np.exp(-n / 2000))
    record = im3.analyse(samples, PLAN, 5)
    assert record.state == "not stationary" and not record.stable
    assert "moved by" in record.why


@pytest.mark.parametrize("products", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_im3_is_the_worse_product(products):
    record = Record(0, (0.4 + 0j, 0.4 + 0j), tuple(p + 0j for p in products))
    assert record.im3_dbc == pytest.approx(20 * math.log10(2e-3 / 0.4))


def test_phasor_past_the_record_fails():
    samples = [0.0] * 100
    im3.phasor(samples, 49)
    with pytest.raises(Im3Error, match="no bin 50"):
        im3.phasor(samples, 50)


@pytest.mark.parametrize("f1,f2,match", [
    (2.10e6, 1.95e6, "is not above"),
    (1.95e6, 2.12e6, "not a whole multiple"),
    (1e6, 2e6, "product_low at 0 Hz"),
    (1598e3, 1599e3, "above half the record's sample rate")])
def test_plan_off_its_bins_fails(f1, f2, match):
    with pytest.raises(Im3Error, match=match):
        Plan(f1, f2, 0.4, 180.0, 1500.0, 31.1).bins()


def test_plan_just_inside_half_the_sample_rate():
    assert Plan(1597e3, 1598e3, 0.4, 180.0, 1500.0, 31.1).bins()["product_high"] == 1599


# the stand-in of ideal elements

def standin(cases, folder):
    netlist = cases / "im3" / "standin.spice"
    setup = Setup(TT, HEADER, netlist, cases / "im3" / "standin_params.spice", folder)
    setup.guards = im3.guard_nodes(netlist.read_text(), im3.read_guards())
    return setup


def test_standin_null_at_its_design(cases, tmp_path):
    ys = im3.admittance(standin(cases, tmp_path), PLAN, im3.GAIN_CODES)
    conductance = {c: (v["y1"].real + v["y2"].real) / 2 for c, v in ys.items()}
    assert conductance[0] == pytest.approx(1 / 180 + 1 / 1500, rel=1e-6)
    assert im3.null_estimate(conductance) == pytest.approx(15.6, abs=0.01)


def test_standin_measures_beside_the_null(cases, tmp_path):
    record = im3.transient(standin(cases, tmp_path), PLAN, 16)
    assert record.state == "measured"
    assert record.im3_dbc < -60


def test_standin_code_31_leaves_the_rails(cases, tmp_path):
    record = im3.transient(standin(cases, tmp_path), PLAN, 31)
    assert record.state == "unstable" and not record.stable
    assert "condition met" in record.why


def test_standin_search(cases, tmp_path):
    result = im3.search(standin(cases, tmp_path), PLAN, offset=0)
    assert result.null_conductance == pytest.approx(15.6, abs=0.01)
    assert result.opt_code in (15, 16)
    assert result.records[31].state == "unstable"
    assert result.improvement_db is None
    assert len(result.records) <= im3.TRANSIENTS_MAX


# the search with a stand-in for the transient

def point(g):
    return {"h1": -8 + 1j, "h2": -8 + 2j, "y1": complex(g, 1e-4), "y2": complex(g, 1.1e-4)}


@pytest.fixture
def null_at(monkeypatch):
    def place(null):
        g0 = 1 / 180 + 1 / 1500
        ys = {0: point(g0), 31: point(g0 * (1 - 31 / null))}
        monkeypatch.setattr(im3, "admittance", lambda setup, plan, codes: ys)
    return place


class Runs:
    def __init__(self, table, default=-50.0):
        self.table = table
        self.default = default
        self.codes = []

    def __call__(self, setup, plan, code):
        self.codes.append(code)
        value = self.table.get(code, self.default)
        if isinstance(value, str):
            return Record(code, state=value, why="stand-in")
        return measured(code, value)


def fake_setup(folder):
    return Setup(TT, HEADER, Path("unused.spice"), Path("unused_params.spice"), folder)


@pytest.mark.parametrize("table,codes,opt", [
    ({20: -72, 21: -66, 19: -66}, [20, 21, 19, 0, 31], 20),
    ({20: -66, 21: -72, 22: -66}, [20, 21, 22, 0, 31], 21),
    ({20: -66, 21: -60, 19: -75, 18: -68}, [20, 21, 19, 18, 0, 31], 19),
    ({20: -60, 21: -66, 22: -75, 23: -68}, [20, 21, 22, 23, 0, 31], 22),
], ids=["down", "up", "down twice", "up twice"])
def test_search_widens_toward_the_lower_edge(null_at, tmp_path, table, codes, opt):
    null_at(20.4)
    runs = Runs(table)
    result = im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)
    assert runs.codes == codes
    assert result.opt_code == opt and result.tied == [opt]
    assert result.start == pytest.approx(20.4)


def test_search_starts_at_the_offset(null_at, tmp_path):
    null_at(20.4)
    runs = Runs({18: -72, 19: -66, 17: -66})
    result = im3.search(fake_setup(tmp_path), PLAN, offset=-2.0, run=runs)
    assert runs.codes == [18, 19, 17, 0, 31] and result.opt_code == 18


@pytest.mark.parametrize("table,codes,opt", [
    ({20: -66, 21: -72, 22: "unstable"}, [20, 21, 22, 0, 31], 21),
    ({20: -72, 21: -66, 19: "unstable"}, [20, 21, 19, 0, 31], 20),
    ({20: -66, 21: -72, 22: "not stationary"}, [20, 21, 22, 0, 31], 21),
    ({20: "unstable", 21: -72, 22: -66}, [20, 21, 22, 0, 31], 21),
])
def test_search_counts_an_unmeasured_code_as_past_the_null(null_at, tmp_path, table,
                                                           codes, opt):
    null_at(20.4)
    runs = Runs(table)
    result = im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)
    assert runs.codes == codes and result.opt_code == opt


@pytest.mark.parametrize("table", [
    {20: -66, 21: -60, 19: -69, 18: -75, 17: -70},
    {20: -60, 21: -58, 19: -62, 18: -64, 17: -66, 16: -68, 15: -70},
], ids=["with the gain codes", "in the search"])
def test_search_past_the_transient_budget_fails(null_at, tmp_path, table):
    null_at(20.4)
    runs = Runs(table)
    with pytest.raises(Im3Error, match=f"more than {im3.TRANSIENTS_MAX} transients"):
        im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)
    assert len(runs.codes) == im3.TRANSIENTS_MAX


def test_search_reuses_a_gain_code(null_at, tmp_path):
    null_at(30.4)
    runs = Runs({0: -45, 30: -66, 31: -72, 32: -66})
    result = im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)
    assert runs.codes == [30, 31, 32, 0]
    assert result.opt_code == 31
    assert result.improvement_db == pytest.approx(27)


@pytest.mark.parametrize("table,improvement", [
    ({20: -72, 21: -66, 19: -66, 0: -45, 31: -55}, 10),
    ({20: -72, 21: -66, 19: -66, 0: -55, 31: -45}, -10),
    ({20: -72, 21: -66, 19: -66, 31: "unstable"}, None),
    ({20: -72, 21: -66, 19: -66, 0: "not stationary"}, None),
])
def test_search_improvement_from_the_gain_codes(null_at, tmp_path, table, improvement):
    null_at(20.4)
    result = im3.search(fake_setup(tmp_path), PLAN, offset=0, run=Runs(table))
    assert result.improvement_db == (None if improvement is None else pytest.approx(improvement))


def test_search_with_no_measured_code_fails(null_at, tmp_path):
    null_at(20.4)
    runs = Runs({20: "unstable", 21: "not stationary"})
    with pytest.raises(Im3Error, match="no code of the search"):
        im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)


@pytest.mark.parametrize("table,code", [
    ({0: -70, 1: -60}, None),
    ({1: -70, 2: -60}, 0),
    ({61: -60, 62: -70}, None),
    ({60: -60, 61: -70}, 62),
    ({30: -60, 31: -70, 32: -65}, None),
])
def test_next_code_at_the_ends_of_the_codes(table, code):
    assert im3.next_code({c: measured(c, v) for c, v in table.items()}) == code


@pytest.mark.parametrize("g0,passes", [(0.0, False), (-1e-3, False), (1e-9, True)])
def test_null_needs_a_positive_conductance_at_code_0(g0, passes):
    if passes:
        assert im3.null_estimate({0: g0, 31: -1e-3}) > 0
    else:
        with pytest.raises(Im3Error, match="not positive"):
            im3.null_estimate({0: g0, 31: -1e-3})


def test_null_of_a_flat_conductance_fails():
    with pytest.raises(Im3Error, match="does not change"):
        im3.null_estimate({0: 1e-3, 31: 1e-3})


@pytest.mark.parametrize("points,crossing", [
    ([(14, 2.0), (15, 1.0), (16, -1.0)], 15.5),
    ([(14, -2.0), (15, -1.0), (16, 1.0)], 15.5),
    ([(16, -3.0), (15, 1.0)], 15.25),
    ([(14, 2.0), (15, 1.0)], None),
])
def test_zero_crossing(points, crossing):
    assert im3.zero_crossing(points) == crossing


# the tie rule

LIMITS = SPEC.limits.row("im3_code")


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("outside_lower", [True, False])
@pytest.mark.parametrize("gap,ties", [(im3.FLOOR_DB - 0.05, True), (im3.FLOOR_DB + 0.05, False)])
def test_tie_across_a_row_limit(side, outside_lower, gap, ties):
    limit = LIMITS[side]
    inside, outside = ((math.ceil(limit), math.floor(limit)) if side == "min"
                       else (math.floor(limit), math.ceil(limit)))
    assert abs(outside - PLAN.m_opt) > abs(inside - PLAN.m_opt)
    low, high = (outside, inside) if outside_lower else (inside, outside)
    records = {low: measured(low, -70.0), high: measured(high, -70.0 + gap)}
    code, tied = im3.choose(records, PLAN.m_opt, im3.FLOOR_DB)
    if ties:
        assert code == outside and sorted(tied) == sorted([inside, outside])
    else:
        assert code == low and tied == [low]


def test_choose_without_a_measured_record_fails():
    with pytest.raises(Im3Error, match="no measured record"):
        im3.choose({3: Record(3, state="unstable")}, PLAN.m_opt, im3.FLOOR_DB)


# a record that leaves the rails

@pytest.fixture
def ngspice_output(monkeypatch):
    """sim.run in place of ngspice: returns the given output and writes the record."""
    def use(out, record=None):
        def run(deck, folder, name="run", **options):
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(deck)
            if record is not None:
                (folder / "record.txt").write_text(record)
                (folder / "vgnd.txt").write_text(record)
            return out
        monkeypatch.setattr(sim, "run", run)
    return use


def record_text(samples, start=START, step=STEP):
    return "".join(f" {start + i * step:.8e}  {x:.8e} \n" for i, x in enumerate(samples))


def test_transient_left_the_rails(cases, tmp_path, ngspice_output):
    ngspice_output((cases / "im3" / "left_rails.out").read_text())
    record = im3.transient(fake_setup(tmp_path), PLAN, 31)
    assert record.state == "unstable" and not record.stable
    assert record.drive_v == pytest.approx((4.7832486718e-02, 4.7876393441e-02))
    assert record.why == ("left the rails at 3.251e-06 s: 1 : condition met: stop  when "
                          "v(voutp) > 1.3")


def test_transient_left_the_rails_but_ran_to_the_end(cases, tmp_path, ngspice_output):
    stop = im3.SETTLE_S + 1 / PLAN.spacing_hz
    out = (cases / "im3" / "left_rails.out").read_text()
    ngspice_output(out.replace("3.2514583333e-06", f"{stop:.10e}"))
    with pytest.raises(Im3Error, match="says it left the rails but ran to the end"):
        im3.transient(fake_setup(tmp_path), PLAN, 31)


def test_transient_without_its_end_time_fails(cases, tmp_path, ngspice_output):
    out = (cases / "im3" / "left_rails.out").read_text()
    ngspice_output(out.replace("t_end = ", "t_end: "))
    with pytest.raises(sim.SimError, match="no value printed for t_end"):
        im3.transient(fake_setup(tmp_path), PLAN, 31)


def full_run(extra=0):
    """A whole transient from 0: the settling, the check window, the record and the
    sample on the stop time, with extra samples past it."""
    stop = im3.SETTLE_S + 1 / PLAN.spacing_hz
    out = ngspice_text({"drive_low": 0.05, "drive_high": 0.05, "t_end": stop})
    period = record_samples(a3=0.02)[:SAMPLES]
    total = round(stop / STEP) + 1 + extra
    first = round(START / STEP)
    samples = [period[(i - first) % SAMPLES] for i in range(total)]
    return out, record_text(samples, start=0.0)


@pytest.mark.parametrize("extra,passes", [(0, True), (1, False)])
def test_transient_reads_the_sample_past_the_record(tmp_path, ngspice_output, extra, passes):
    ngspice_output(*full_run(extra))
    if passes:
        record = im3.transient(fake_setup(tmp_path), PLAN, 62)
        assert record.state == "measured" and record.drive_v == (0.05, 0.05)
    else:
        with pytest.raises(Im3Error, match=f"{round(im3.SETTLE_S / STEP) + SAMPLES + 2} samples"):
            im3.transient(fake_setup(tmp_path), PLAN, 62)


@pytest.mark.parametrize("code", [-1, im3.TRAN_CODE_MAX + 1])
def test_transient_outside_its_codes_fails(tmp_path, code):
    with pytest.raises(Im3Error, match=f"code {code} is outside"):
        im3.transient(fake_setup(tmp_path), PLAN, code)


def test_transient_guards_every_node_on_both_rails():
    nodes = ["voutp", "x1.xarray.x3.gp"]
    deck = im3.transient_deck(HEADER, PLAN, 1.2, 16, nodes)
    lines = deck.splitlines()
    for node in nodes:
        high = f"stop when v({node}) > {1.2 + im3.RAIL_MARGIN_V:.6g}"
        low = f"stop when v({node}) < {-im3.RAIL_MARGIN_V:.6g}"
        assert high in lines and low in lines
        assert lines.index(high) > max(i for i, l in enumerate(lines) if l.startswith("ac "))


# guards

GUARDS = im3.read_guards()
LABELS = [label for label, _ in GUARDS]
PATHS = [net for _, net in GUARDS]


def test_guards_under_their_labels_in_an_extraction(cases):
    text = (cases / "im3" / "extracted.spice").read_text()
    nodes = im3.guard_nodes(text, GUARDS)
    assert nodes == list(im3.BENCH_GUARDS) + [f"x1.{label}" for label in LABELS]


def test_guards_under_their_paths_in_a_schematic(cases):
    text = (cases / "im3" / "schematic.spice").read_text()
    nodes = im3.guard_nodes(text, GUARDS)
    assert nodes[:8] == list(im3.BENCH_GUARDS) + ["x1.vbn", "x1.vbp", "x1.vbg", "x1.ready"]
    assert nodes[8:] == [f"x1.xarray.x{i}.gp" for i in range(6)]


def test_a_label_wins_over_its_path(cases):
    text = (cases / "im3" / "schematic.spice").read_text()
    text = text.replace("Xarray vinp", "Rtie gate2 vss 1\nXarray vinp", 1)
    nodes = im3.guard_nodes(text, GUARDS)
    assert "x1.gate2" in nodes and "x1.xarray.x2.gp" not in nodes


def test_a_missing_label_refuses_the_run(cases):
    text = (cases / "im3" / "extracted.spice").read_text().replace("gate3", "a_300_40#")
    with pytest.raises(Im3Error, match=r"the guard gate3 \(xarray.x3.gp\) names no node"):
        im3.guard_nodes(text, GUARDS)


@pytest.mark.parametrize("old,new,guard", [
    ("x3 vgndp", "* x3 vgndp", "gate3"),
    (" gp ", " gq ", "gate0"),
    ("Xarray vinp", "Xpair vinp", "gate0"),
    ("vdd vss ngc_unit\n", "vdd vss ngc_cell\n", "gate0"),
], ids=["instance", "node", "path's head", "cell"])
def test_a_missing_path_refuses_the_run(cases, old, new, guard):
    text = (cases / "im3" / "schematic.spice").read_text().replace(old, new)
    with pytest.raises(Im3Error, match=f"the guard {guard} "):
        im3.guard_nodes(text, GUARDS)


def test_a_missing_vbn_refuses_the_run(cases):
    text = (cases / "im3" / "schematic.spice").read_text().replace("vbn", "vbx")
    with pytest.raises(Im3Error, match=r"the guard vbn \(vbn\)"):
        im3.guard_nodes(text, GUARDS)


def test_guards_without_bbtia_fail(cases):
    text = (cases / "im3" / "extracted.spice").read_text().replace("bbtia", "other")
    with pytest.raises(Im3Error, match="no subcircuit bbtia"):
        im3.guard_nodes(text, GUARDS)


@pytest.mark.parametrize("text,match", [
    ("name,net\nvbn,vbn\n", "expected the columns label,net"),
    ("label,net\nvbn,\n", "a row without a label or net"),
    ("label,net\n", "expected the columns"),
])
def test_garbled_guard_file_fails(tmp_path, text, match):
    path = tmp_path / "guard.csv"
    path.write_text(text)
    with pytest.raises(Im3Error, match=match):
        im3.read_guards(path)


def test_missing_guard_file_fails(tmp_path):
    with pytest.raises(Im3Error, match="cannot read"):
        im3.read_guards(tmp_path / "guard.csv")


# ngspice output that is missing, truncated or garbled

def write_record(tmp_path, lines):
    path = tmp_path / "record.txt"
    path.write_text(lines)
    return path


def test_record_reads_its_grid(tmp_path):
    path = write_record(tmp_path, record_text([0.1, 0.2, 0.3]))
    assert im3.read_record(path, START, STEP) == [0.1, 0.2, 0.3]


def test_missing_record_fails(tmp_path):
    with pytest.raises(Im3Error, match="cannot read"):
        im3.read_record(tmp_path / "record.txt", START, STEP)


@pytest.mark.parametrize("line,match", [
    (" 1.2e-06 \n", "expected time and value"),
    (" 1.2e-06 0.1 0.2\n", "expected time and value"),
    (" 1.2e-06 nan-ish\n", "not a number"),
])
def test_garbled_record_line_fails(tmp_path, line, match):
    path = write_record(tmp_path, record_text([0.1, 0.2]) + line)
    with pytest.raises(Im3Error, match=rf"record.txt:3: {match}"):
        im3.read_record(path, START, STEP)


@pytest.mark.parametrize("share,passes", [(1.1, False), (0.9, True)])
def test_sample_off_the_grid(tmp_path, share, passes):
    text = record_text([0.1, 0.2])
    text += f" {START + (2 + share * 1e-3) * STEP:.12e}  3.0e-01\n"
    path = write_record(tmp_path, text)
    if passes:
        assert im3.read_record(path, START, STEP) == [0.1, 0.2, 0.3]
    else:
        with pytest.raises(Im3Error, match="record.txt:3: time .* off the record's grid"):
            im3.read_record(path, START, STEP)


def test_skipped_sample_is_off_the_grid(tmp_path):
    lines = record_text([0.1, 0.2, 0.3, 0.4]).splitlines(keepends=True)
    path = write_record(tmp_path, "".join(lines[:2] + lines[3:]))
    with pytest.raises(Im3Error, match="record.txt:3: .* off the record's grid"):
        im3.read_record(path, START, STEP)


@pytest.mark.parametrize("change", [-1, 1])
def test_record_of_the_wrong_length_fails(change):
    samples = record_samples()
    samples = samples[:-1] if change < 0 else samples + [0.0]
    with pytest.raises(Im3Error, match=f"code 3: {len(samples)} samples, expected"):
        im3.analyse(samples, PLAN, 3)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_record_with_a_sample_not_a_number_fails(value):
    samples = record_samples()
    samples[1234] = value
    with pytest.raises(Im3Error, match="a sample is not a number"):
        im3.analyse(samples, PLAN, 3)


ADMITTANCE = {f"{v}{j}_{p}_{c}": 1e-3 for c in (0, 31) for j in (1, 2) for v in ("h", "y")
              for p in ("re", "im")}


def test_admittance_reads_its_output(tmp_path, ngspice_output):
    ngspice_output(ngspice_text({**ADMITTANCE, "y2_re_31": -2e-3}))
    ys = im3.admittance(fake_setup(tmp_path), PLAN, (0, 31))
    assert ys[31]["y2"] == complex(-2e-3, 1e-3) and ys[0]["h1"] == complex(1e-3, 1e-3)


@pytest.mark.parametrize("garble", [
    lambda out: out.replace("y2_im_31 = ", "y2_im_31 : "),
    lambda out: out.replace("h1_re_0 = 1.0000000000e-03", "h1_re_0 = 1.0000000000e-03x"),
    lambda out: out[:len(out) // 2],
], ids=["a value missing", "a value garbled", "output cut short"])
def test_admittance_output_garbled_fails(tmp_path, ngspice_output, garble):
    ngspice_output(garble(ngspice_text(ADMITTANCE)))
    with pytest.raises(sim.SimError, match="no value printed for"):
        im3.admittance(fake_setup(tmp_path), PLAN, (0, 31))


# predicted offset

def offset(corner, *path):
    null, opt = im3.predicted_codes(corner, *path)
    return opt - null


def test_predicted_offset(cases):
    assert offset("tt", cases / "im3" / "predicted.csv") == pytest.approx(0.81)
    assert offset("ss_cold", cases / "im3" / "predicted.csv") == pytest.approx(-0.45)


def test_predicted_offset_without_its_file_fails(tmp_path):
    with pytest.raises(Im3Error, match="cannot read"):
        offset("tt", tmp_path / "predicted.csv")


@pytest.mark.parametrize("change,match", [
    (("null_code,tt,30.62", "bw_code_0,tt,30.62"), "no predicted null_code at tt"),
    (("opt_code,tt,", "opt_code,tt_hot,"), "no predicted opt_code at tt"),
    (("31.43", "31.4.3"), "opt_code at tt is not a number"),
    (("30.62", ""), "null_code at tt is not a number"),
])
def test_predicted_offset_garbled_fails(cases, tmp_path, change, match):
    path = tmp_path / "predicted.csv"
    path.write_text((cases / "im3" / "predicted.csv").read_text().replace(*change, 1))
    with pytest.raises(Im3Error, match=match):
        offset("tt", path)


def test_predicted_offset_at_a_missing_corner_fails(cases):
    with pytest.raises(Im3Error, match="no predicted null_code or opt_code at ff_hot"):
        offset("ff_hot", cases / "im3" / "predicted.csv")


@pytest.mark.parametrize("change", [
    ("null_code,tt,30.62,1,\"the conductance null, (1/R_O + 1/R_F)/step\",", "null_code,tt"),
    ("bw,tt,1.28e+07,Hz,the lower of codes 0 and 31,", "bw"),
], ids=["its own row", "another row"])
def test_predicted_offset_row_cut_short_fails(cases, tmp_path, change):
    path = tmp_path / "predicted.csv"
    path.write_text((cases / "im3" / "predicted.csv").read_text().replace(*change, 1))
    with pytest.raises(Im3Error, match="predicted.csv"):
        offset("tt", path)


@pytest.mark.parametrize("corner", [c.name for c in SPEC.limits.corners])
def test_predicted_offset_at_every_corner(corner):
    assert math.isfinite(offset(corner))


def test_every_guard_names_a_node_of_the_schematic(root):
    # make netlists builds it before pytest runs
    text = (root / "build" / "netlist" / "bbtia.spice").read_text()
    nodes = im3.guard_nodes(text, im3.read_guards(root / "design" / "bbtia" / "guard.csv"))
    assert nodes[:len(im3.BENCH_GUARDS)] == list(im3.BENCH_GUARDS)
    assert len(nodes) == len(im3.BENCH_GUARDS) + 10
    assert all(n.startswith("x1.") for n in nodes[len(im3.BENCH_GUARDS):])


def test_the_layout_keeps_every_guard_label(root):
    text = (root / "mk" / "pex.mk").read_text()
    assert "PEX_KEEP_bbtia := $(shell tail -n +2 design/bbtia/guard.csv | cut -d, -f1)" in text


def test_search_scales_the_offset_with_the_null(null_at, tmp_path):
    null_at(15.6)
    runs = Runs({16: -72, 17: -66, 15: -66})
    result = im3.search(fake_setup(tmp_path), PLAN, offset=2.0, run=runs, null_predicted=31.2)
    assert result.start == pytest.approx(16.6)
    assert runs.codes[:2] == [16, 17]


def test_a_record_whose_drive_is_off_counts_as_past_the_null(null_at, tmp_path):
    null_at(20.4)
    runs = Runs({20: -72, 21: -66, 19: "drive off"})
    result = im3.search(fake_setup(tmp_path), PLAN, offset=0, run=runs)
    assert result.opt_code == 20 and result.records[19].state == "drive off"
