import re

import pytest

from wangle import measure, null, sim
from wangle.spec import Corner, load_bbtia

TT = Corner("tt", "tt", 1.2, 27)
R_O = 180.0


def sample(m_null: float, seed: int = 1, corner: str = "tt") -> null.Sample:
    return null.Sample(corner, "schematic", 0.01, seed, 2e-4, 1500.0, m_null, 1.6e-3, 5e-5, 1636.2)


def printed(step: float = 2e-4, r_f: float = 1500.0, change: dict | None = None) -> list[str]:
    """One sample's lines as the deck prints them, for g = step*M at every code; a
    changed line takes its value as given, and None leaves it out."""
    found = {"r_f": r_f, "r_ref": 1636.2, "i_ref": 5e-5, "idd_63": 1.6e-3, "step": step,
             "m_null": null.null(R_O, r_f, step)}
    for code in measure.CODES:
        found |= {f"code_read_{code}": code, f"f_code_{code}": 1e6, f"g_code_{code}": step * code}
    found |= change or {}
    return [f"{name} = {value:.10e}" if isinstance(value, float | int) else f"{name} = {value}"
            for name, value in found.items() if value is not None]


def output(*samples: list[str], seeds=None) -> str:
    seeds = range(1, len(samples) + 1) if seeds is None else seeds
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for seed, lines_of in zip(seeds, samples):
        lines += [f"sample = {seed}", "No. of Data Rows : 1", *lines_of]
    return "\n".join(lines) + "\n"


def job(samples: int) -> null.Job:
    return null.Job(TT, "schematic", 0.01, samples)


# the worst sample

@pytest.mark.parametrize("values,worst", [((30.0, 29.6), 29.6), ((29.6, 30.0), 29.6),
                                          ((31.0, 33.2), 33.2), ((33.2, 31.0), 33.2),
                                          ((29.4, 33.7), 33.7), ((33.7, 29.4), 33.7)])
def test_worst_is_nearest_a_limit_in_either_order(values, worst):
    picked = null.worst([sample(m, seed) for seed, m in enumerate(values, 1)])
    assert picked.m_null == worst
    assert picked.seed == values.index(worst) + 1


def test_worst_names_corner_and_seed():
    picked = null.worst([sample(31.0, 4, "ss_cold"), sample(29.9, 17, "ff_cold"), sample(31.5, 2, "fs")])
    assert (picked.corner, picked.seed) == ("ff_cold", 17)


def test_worst_of_nothing_fails():
    with pytest.raises(sim.SimError, match="no samples"):
        null.worst([])


# the limits

@pytest.mark.parametrize("m,out", [(29.5 - 1e-9, True), (29.5, False), (33.5, False),
                                   (33.5 + 1e-9, True), (float("nan"), True)])
def test_just_past_each_limit_is_outside(m, out):
    assert null.outside(m) == out


def test_summary_counts_the_samples_outside():
    got = null.summary([sample(29.5 - 1e-9), sample(31.0, 2), sample(33.5 + 1e-9, 3), sample(33.5, 4)])
    assert got["outside"] == 2
    assert got["least"] == pytest.approx(29.5 - 1e-9)
    assert got["margin_low"] < 0 and got["margin_high"] < 0


# the null from printed figures

def test_null_against_a_hand_calculation():
    # (1/180 + 1/1500)/0.2 mS = (5.5556 + 0.6667) mS/0.2 mS
    assert null.null(R_O, 1500.0, 2e-4) == pytest.approx(31.1111, abs=1e-4)


def test_null_from_a_printed_step_and_r_f():
    got = null.read_run(output(printed(step=2.0663e-4, r_f=1500.82)), job(1), R_O, "case")
    assert got[0].m_null == pytest.approx((1 / 180 + 1 / 1500.82) / 2.0663e-4, rel=1e-9)
    assert got[0].m_null == pytest.approx(30.1111, abs=1e-4)


def test_printed_null_that_disagrees_fails():
    with pytest.raises(sim.SimError, match="printed m_null"):
        null.read_run(output(printed(change={"m_null": 31.0})), job(1), R_O, "case")


def test_printed_step_that_disagrees_with_the_codes_fails():
    with pytest.raises(sim.SimError, match="printed step"):
        null.read_run(output(printed(change={"g_code_63": 2e-4 * 64})), job(1), R_O, "case")


def test_wrong_code_fails():
    with pytest.raises(sim.SimError, match="code 35 read back as 34"):
        null.read_run(output(printed(change={"code_read_35": 34})), job(1), R_O, "case")


# a missing or garbled sample

def test_samples_read_in_order():
    got = null.read_run(output(printed(), printed(step=2.1e-4)), job(2), R_O, "case")
    assert [s.seed for s in got] == [1, 2]
    assert got[1].step == 2.1e-4


@pytest.mark.parametrize("change,message", [
    ({"m_null": None}, "no value printed for m_null"),
    ({"m_null": "3.0x1"}, r"m_null = '3.0x1' is not a number"),
    ({"m_null": "nan"}, r"m_null = 'nan' is not a number"),
    ({"step": "inf"}, r"step = 'inf' is not a number"),
    ({"g_code_31": None}, "no value printed for g_code_31"),
    ({"r_f": ""}, r"r_f = '' is not a number"),
])
def test_garbled_or_missing_line_fails(change, message):
    with pytest.raises(sim.SimError, match=rf"sample 2: {message}"):
        null.read_run(output(printed(), printed(change=change)), job(2), R_O, "case")


def test_samples_of_one_draw_fail():
    with pytest.raises(sim.SimError, match="a seed did not draw anew"):
        null.read_run(output(printed(), printed(step=2.1e-4), printed()), job(3), R_O, "case")


def test_convergence_notes_fall_to_their_sample():
    second = printed(step=2.1e-4)
    second[3:3] = ["Warning: source stepping failed", "Note: Transient op started",
                   "Note: Transient op finished successfully"]
    third = printed(step=2.2e-4) + ["Note: Starting source stepping"]
    got = null.read_run(output(printed(), second, third), job(3), R_O, "case")
    assert [s.fallback for s in got] == ["", "transient op", "source stepping"]


@pytest.mark.parametrize("circuit,control,message", [
    ("R1 a 0 1k", "print v(b)", "vector b is not available"),
    ("X1 a 0 nokit", "print v(a)", "ngspice exit 1"),
])
def test_failed_ngspice_run_fails(tmp_path, circuit, control, message):
    deck = f"case\nV1 a 0 1\n{circuit}\n.control\nop\n{control}\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match=message):
        null.run(deck, tmp_path)


def test_line_printed_twice_fails():
    with pytest.raises(sim.SimError, match="step printed twice"):
        null.read_run(output(printed() + ["step = 2e-4"]), job(1), R_O, "case")


@pytest.mark.parametrize("seeds", [(1, 3), (2, 1), (1,), (1, 2, 3)])
def test_missing_or_unordered_sample_fails(seeds):
    text = output(*[printed()] * len(seeds), seeds=seeds)
    with pytest.raises(sim.SimError, match="not 1 to 2"):
        null.read_run(text, job(2), R_O, "case")


def test_garbled_sample_mark_fails():
    text = output(printed(), printed()).replace("sample = 2", "sample = 2.0")
    with pytest.raises(sim.SimError, match="unreadable sample mark"):
        null.read_run(text, job(2), R_O, "case")


def test_plot_prefix_is_read():
    lines = [line.replace("r_f =", "const.r_f =") for line in printed()]
    assert null.read_run(output(lines), job(1), R_O, "case")[0].r_f == 1500.0


# the deck

def test_deck_is_one_sample_for_signoff(root):
    text = null.DECK.read_text()
    assert not text.startswith((".", "*"))
    assert not re.search(r"(?im)^\s*(setseed|\.option\s+seed|\.lib)\b", text)
    assert "$ROOT/design/ngc_bias/ngc_bias_params.spice" in text
    assert null.deck_r_o(text) == load_bbtia(root / "specs" / "bbtia.toml").r_o_ohm


def test_mismatch_deck_loops_fixed_seeds():
    text = null.deck(TT, "schematic", -0.01, 3)
    assert ".option seed" not in text
    assert "MC_MM_SWITCH=1" in text
    assert "while sample <= 3\nsetseed $&sample\nreset\n" in text
    assert "destroy all\nlet sample = sample + 1\nend\n" in text
    assert text.rindex(".param rref_error=-0.01") > text.index(".param rref_error=0\n")


def test_deck_without_r_o_fails():
    with pytest.raises(sim.SimError, match="r_o=NUMBER"):
        null.deck_r_o("title\n.param r_o={x}\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sim.SimError, match="ngc_bias.sim.spice is missing: build it first"):
        null.deck(TT, "schematic", 0.0, 0, tmp_path)


def test_snapshot_holds_what_the_deck_reads(tmp_path):
    root = null.snapshot(tmp_path, ["schematic"])
    text = null.deck(TT, "schematic", 0.0, 0, root)
    includes = re.findall(r"(?m)^\.include (\S+)$", text)
    ours = [path for path in includes if not path.startswith(str(sim.combined_dir()))]
    assert len(ours) == 3
    assert all(path.startswith(str(tmp_path)) for path in ours)
    assert "$ROOT" not in text


def test_stale_schematic_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "ngc_bias.sim.spice"
    netlist.write_text(null.VIEWS["schematic"][0].read_text().replace(".param rref=", ".param rref=1"))
    monkeypatch.setitem(null.VIEWS, "schematic", (netlist, null.VIEWS["schematic"][1]))
    with pytest.raises(sim.SimError, match="sizes differ"):
        null.snapshot(tmp_path / "copy", ["schematic"])


@pytest.mark.parametrize("error", [0.0, 0.01])
def test_deck_at_tt_on_the_schematic(tmp_path, error):
    got = null.run_job(null.Job(TT, "schematic", error, 0), tmp_path, R_O)[0]
    log = (tmp_path / "ngc_null.log").read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    assert found["m_null"] == pytest.approx((1 / 180 + 1 / found["r_f"]) / found["step"], rel=1e-8)
    assert got[0].m_null == found["m_null"]
    rref = float(re.search(r"\.param rref=(\S+)", (null.ROOT / "design/ngc_bias/ngc_bias_params.spice")
                           .read_text()).group(1))
    assert found["r_ref"] == pytest.approx(rref * (1 + error), rel=1e-9)


# the report

def predictions(corners, drop=()):
    figures = {"m_null": 31.2, "m_null_devices": 30.0, "m_null_least": 30.3, "m_null_greatest": 32.2,
               "sigma_g_u": 0.011, "r_f": 1500.8, "idd_63": 1.6e-3}
    return {(f, c.name): {"predicted": v} for f, v in figures.items() for c in corners if f not in drop}


def samples_of(corners, views):
    got = []
    for c in corners:
        for v in views:
            for e in null.RREF_ERRORS:
                got += [null.Sample(c.name, v, e, seed, 2e-4, 1500.0, 31.0 + seed / 100 + e, 1.6e-3, 5e-5, 1620.0)
                        for seed in range(1, null.SAMPLES + 1)]
    return got


def test_report_names_its_generator_and_the_worst_sample():
    corners, views = (TT, Corner("fs", "fs", 1.2, 27)), ("schematic", "extracted")
    got = samples_of(corners, views)
    got[165] = null.Sample("fs", "schematic", 0.01, 16, 2e-4, 1500.0, 29.4, 1.6e-3, 5e-5, 1636.2)
    nominal = {(c.name, v): got[0] for c in corners for v in views}
    text = null.report(corners, views, got, nominal, predictions(corners))
    assert text.splitlines()[0].startswith("<!-- generated by wangle null")
    assert "1 of the 240 samples lie outside 29.5 to 33.5" in text
    assert "is seed 16 at fs on the schematic view with rref +1%, M_null = 29.400." in text
    assert "On the extracted view it is seed 1 at tt with rref -1%, M_null = 31.000." in text
    assert "| fs | schematic | 31.00 | 30.00 |" in text
    assert "| 1 of 60 |" in text


def test_report_lists_the_runs_that_needed_a_fallback():
    got = samples_of((TT,), ("schematic",))
    got[3] = null.Sample("tt", "schematic", -0.01, 4, 2e-4, 1500.0, 35.05, 1.6e-3, 5e-5, 1603.8, "transient op")
    text = null.report((TT,), ("schematic",), got, {("tt", "schematic"): got[0]}, predictions((TT,)))
    assert "In 1 runs an operating point converged only through" in text
    assert "| tt | schematic | -1% | 4 | 35.050 | transient op |" in text
    assert "is seed 4 at tt on the schematic view with rref -1%, M_null = 35.050." in text


def test_report_without_a_prediction_fails():
    got = samples_of((TT,), ("schematic",))
    with pytest.raises(sim.SimError, match="no predicted m_null_least at tt"):
        null.report((TT,), ("schematic",), got, {("tt", "schematic"): got[0]},
                    predictions((TT,), drop=("m_null_least",)))
