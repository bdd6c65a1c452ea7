import math
import re

import pytest

from wangle import compare, sim
from wangle.spec import Corner

TT = Corner("tt", "tt", 1.2, 27)
COLD = Corner("ss_cold", "ss", 1.14, -40, "high", "high")
HEAD = "row,where,value,unit,netlist\n"


def values(tmp_path, body, head=HEAD):
    path = tmp_path / "values.csv"
    path.write_text(head + body)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_read_values_takes_the_least_sample_in_both_orders(tmp_path, order):
    samples = ["psrr,tt sample 1,45.2,dB,schematic", "psrr,tt sample 2,41.5,dB,schematic"][::order]
    body = "\n".join(samples + ["psrr,tt sample 3,30.0,dB,layout", "psrr,ss_cold sample 1,44.0,dB,schematic",
                                "idd,tt,1.6,mA,schematic"]) + "\n"
    got = compare.read_values(values(tmp_path, body))
    assert got == {("psrr", "tt"): 41.5, ("psrr", "ss_cold"): 44.0, ("idd", "tt"): 1.6}


def test_read_values_of_the_other_netlist(tmp_path):
    body = "psrr,tt sample 1,45.2,dB,schematic\npsrr,tt sample 2,30.0,dB,layout\n"
    assert compare.read_values(values(tmp_path, body), "layout") == {("psrr", "tt"): 30.0}


@pytest.mark.parametrize("body,head,match", [
    ("psrr,tt sample 1,4l.5,dB,schematic\n", HEAD, "'4l.5' is not a number"),
    ("psrr,tt sample 1,,dB,schematic\n", HEAD, "is not a number"),
    ("psrr, ,41.5,dB,schematic\n", HEAD, "names no corner"),
    ("psrr,tt sample 1,41.5,dB\n", "row,where,value,unit\n", "no rows with columns"),
    ("", HEAD, "no rows with columns"),
])
def test_read_values_refuses_a_garbled_file(tmp_path, body, head, match):
    with pytest.raises(sim.SimError, match=match):
        compare.read_values(values(tmp_path, body, head))


def test_read_values_of_a_missing_file(tmp_path):
    with pytest.raises(sim.SimError, match="cannot read signoff's values"):
        compare.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("predicted,measured,ok", [(10.999, 10.0, True), (11.001, 10.0, False),
                                                   (9.001, 10.0, True), (8.999, 10.0, False),
                                                   (1.0, 0.0, False)])
def test_held_ratio_either_side_of_ten_percent(predicted, measured, ok):
    r, held = compare.held("ratio", 0.10, predicted, measured)
    assert held is ok
    if measured:
        assert r == pytest.approx(predicted / measured)


@pytest.mark.parametrize("predicted,measured,ok", [(54.999, 50.0, True), (55.001, 50.0, False),
                                                   (45.001, 50.0, True), (44.999, 50.0, False)])
def test_held_difference_either_side_of_five(predicted, measured, ok):
    d, held = compare.held("difference", 5.0, predicted, measured)
    assert held is ok
    assert d == pytest.approx(predicted - measured)


NETLIST = """.subckt ota vinp vinn voutp voutn vbn ready vdd vss
XCOMP1 voutp o1p sky130_fd_pr__cap_mim_m3_1 W=18 L=18 mult=1 m=1
XCOUPLE1 o1p qp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1 m=1
XCOMP2 voutn o1n sky130_fd_pr__cap_mim_m3_1 W=18 L=17 mult=1 m=1
.ends
"""


def test_halved_compensation_by_hand():
    # 18/sqrt(2) = 12.728, 17/sqrt(2) = 12.021; the coupling capacitor stays
    out = compare.halved_compensation(NETLIST).splitlines()
    assert out[1] == "XCOMP1 voutp o1p sky130_fd_pr__cap_mim_m3_1 W=12.73 L=12.73 mult=1 m=1"
    assert out[2] == NETLIST.splitlines()[2]
    assert out[3] == "XCOMP2 voutn o1n sky130_fd_pr__cap_mim_m3_1 W=12.73 L=12.02 mult=1 m=1"


@pytest.mark.parametrize("gone", ["XCOMP1", "XCOMP2"])
def test_halved_compensation_with_a_capacitor_missing(gone):
    text = "\n".join(l for l in NETLIST.splitlines() if not l.startswith(gone)) + "\n"
    with pytest.raises(sim.SimError, match="1 Miller capacitors"):
        compare.halved_compensation(text)


def _area(text, instance):
    # W times L of one capacitor, its values or {expressions} over the netlist's .param numbers
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            params |= {k: float(v) for k, v in re.findall(r"(\w+)=([-+.\deE]+)(?=\s|$)", line)}
    toks = next(l.split() for l in text.splitlines() if l.split()[:1] == [instance])
    side = {}
    for t in toks:
        key, _, value = t.partition("=")
        if key in ("W", "L"):
            side[key] = eval(value.strip("{}'"), {"sqrt": math.sqrt}, dict(params))
    return side["W"] * side["L"]


def test_halved_compensation_on_the_project_netlist(root):
    # the netlist gives W and L as {ota_comp_w} and {ota_comp_l}
    path = root / "build" / "netlist" / "bbtia.spice"
    assert path.is_file(), f"{path} is missing: make netlists builds it"
    text = path.read_text()
    out = compare.halved_compensation(text)
    for name in ("XCOMP1", "XCOMP2"):
        assert _area(out, name) == pytest.approx(_area(text, name) / 2, rel=2e-3)


def held_predictions(corner="tt"):
    # bw 13.2 MHz, pm 60 deg, penalty 1.0 dB, psrr 50 dB, idd 1.645 mA, pm with C_c/2 40 deg
    figures = {"bw": 13.2e6, "pm": 60.0, "penalty": 1.0, "psrr": 50.0, "idd": 1.645e-3, "pm_half_comp": 40.0}
    return {(f, corner): {"predicted": v} for f, v in figures.items()}


def held_values(corner="tt"):
    rows = {"bw": 13.2, "pm": 60.0, "noise_penalty": 1.0, "psrr": 50.0, "idd": 1.645}
    return {(r, corner): v for r, v in rows.items()}


def test_bbtia_table_held_in_the_rows_units():
    # Hz against MHz and A against mA: a wrong scale would be a miss of 1e6 or 1e3
    text, misses = compare.bbtia_table([TT], held_predictions(), held_values(), {"tt": 40.0})
    assert misses == []
    assert "every figure held" in text


@pytest.mark.parametrize("row,value,miss", [
    ("bw", 13.2 / 1.1001, "bw at tt"), ("bw", 13.2 / 1.0999, None),
    ("pm", 60.0 + 5.001, "pm at tt"), ("pm", 60.0 - 4.999, None),
    ("noise_penalty", 1.0 - 1.501, "noise_penalty at tt"), ("noise_penalty", 1.0 + 1.499, None),
    ("psrr", 50.0 + 10.001, "psrr at tt"), ("psrr", 50.0 - 9.999, None),
    ("idd", 1.645 / 0.8999, "idd at tt"), ("idd", 1.645 / 0.9001, None),
])
def test_bbtia_table_lists_a_miss_just_past_a_tolerance(row, value, miss):
    measured = held_values()
    measured[(row, "tt")] = value
    _, misses = compare.bbtia_table([TT], held_predictions(), measured, {"tt": 40.0})
    if miss:
        assert len(misses) == 1 and misses[0].startswith(miss)
    else:
        assert misses == []


@pytest.mark.parametrize("halved,missed", [(40.0 + 5.001, True), (40.0 - 4.999, False)])
def test_bbtia_table_half_compensation_just_past_five_degrees(halved, missed):
    _, misses = compare.bbtia_table([TT], held_predictions(), held_values(), {"tt": halved})
    assert bool(misses) is missed


def test_bbtia_table_at_two_corners_names_the_one_that_missed():
    pred = held_predictions() | held_predictions("ss_cold")
    meas = held_values() | held_values("ss_cold")
    meas[("idd", "ss_cold")] = 1.645 / 1.2
    _, misses = compare.bbtia_table([TT, COLD], pred, meas, {"tt": 40.0, "ss_cold": 40.0})
    assert [m.split(":")[0] for m in misses] == ["idd at ss_cold"]


@pytest.mark.parametrize("figure", ["bw", "pm", "penalty", "psrr", "idd"])
def test_bbtia_table_fails_on_a_missing_prediction(figure):
    pred = held_predictions()
    del pred[(figure, "tt")]
    with pytest.raises(sim.SimError, match="no prediction"):
        compare.bbtia_table([TT], pred, held_values(), {"tt": 40.0})


@pytest.mark.parametrize("row", ["bw", "pm", "noise_penalty", "psrr", "idd"])
def test_bbtia_table_fails_on_a_missing_value(row):
    meas = held_values()
    del meas[(row, "tt")]
    with pytest.raises(sim.SimError, match="no schematic value"):
        compare.bbtia_table([TT], held_predictions(), meas, {"tt": 40.0})


def test_bbtia_table_fails_on_a_missing_half_compensation_figure():
    pred = held_predictions()
    del pred[("pm_half_comp", "tt")]
    with pytest.raises(Exception, match="pm_half_comp"):
        compare.bbtia_table([TT], pred, held_values(), {"tt": 40.0})
    with pytest.raises(Exception, match="tt"):
        compare.bbtia_table([TT], held_predictions(), held_values(), {})


def test_schematic_column_in_the_predictions_units(tmp_path):
    # bw is printed in MHz and predicted in Hz, idd printed in mA and predicted in A
    path = tmp_path / "predicted.csv"
    path.write_text("# generated\nfigure,corner,predicted,unit,method\n"
                    "bw,tt,1.2e7,Hz,m\nidd,tt,0.003,A,m\npm_half_comp,tt,44,deg,m\nr_f,tt,1500,ohm,m\n"
                    "inoise_code_0,tt,1.1e-8,V/rtHz,m\ninoise_code_31,tt,4e-9,V/rtHz,m\n")
    densities = {"tt": {"inoise_code_0": 1.2e-8, "inoise_code_31": 4.5e-9}}
    compare.add_bbtia_column({("bw", "tt"): 12.5, ("idd", "tt"): 3.1}, {"tt": 45.5}, densities, path)
    rows = {r.split(",")[0]: r.split(",")[-1] for r in path.read_text().splitlines()[2:]}
    assert float(rows["bw"]) == pytest.approx(12.5e6)
    assert float(rows["idd"]) == pytest.approx(3.1e-3)
    assert float(rows["pm_half_comp"]) == pytest.approx(45.5)
    assert float(rows["inoise_code_0"]) == pytest.approx(1.2e-8)
    assert float(rows["inoise_code_31"]) == pytest.approx(4.5e-9)
    assert rows["r_f"] == ""
    assert path.read_text().startswith("# generated\n")


HOT = Corner("ss_hot", "ss", 1.14, 85, "high", "high")


# 4kT at 27 C is 1.65761e-20 J: sqrt(2 * 1.65761e-20 * 180) = 2.44282 nV/rtHz, and at
# -40 C (233.15 K) 2.15298 nV/rtHz
@pytest.mark.parametrize("corner,hand", [(TT, 2.44282e-9), (COLD, 2.15298e-9)])
def test_source_noise_by_hand(corner, hand):
    assert compare.source_noise(180.0, corner) == pytest.approx(hand, rel=1e-5, abs=0)


# the noise bench's log as signoff sim leaves it: tt whole with round densities, ss_cold
# ending at the bench's error before a density, ss_hot with a letter O for a zero
NOISE_LOGS = {
    "tt": """
Circuit: * run at tt, 1.2 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
inoise_code_0 = 1.2000000000e-08
inoise_code_31 = 4.5000000000e-09
penalty_db = -8.519374645e+00
Note: Simulation executed from .control section 
""",
    "ss_cold": """
Circuit: * run at ss_cold, 1.14 v, -40 c

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

No. of Data Rows : 1
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Error: bbtia_noise: no input-referred density at code 31
""",
    "ss_hot": """
Circuit: * run at ss_hot, 1.14 v, 85 c

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 1
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 1
inoise_code_0 = 1.4000000000e-08
inoise_code_31 = 4.9000000000e-O9
penalty_db = -9.118639112e+00
Note: Simulation executed from .control section 
""",
}


def noise_logs(tmp_path):
    for corner, text in NOISE_LOGS.items():
        (tmp_path / "noise" / corner).mkdir(parents=True)
        (tmp_path / "noise" / corner / "run.log").write_text(text)
    return tmp_path / "noise"


def test_read_noise_runs_of_a_whole_log(tmp_path):
    got = compare.read_noise_runs(noise_logs(tmp_path), [TT])
    assert got == {"tt": {"inoise_code_0": 1.2e-8, "inoise_code_31": 4.5e-9}}


@pytest.mark.parametrize("corner,match", [
    (COLD, "ss_cold/run.log: no value printed for inoise_code_0"),
    (HOT, "ss_hot/run.log: no value printed for inoise_code_31"),
    (Corner("fs", "fs", 1.2, 27), "fs/run.log: cannot read the noise bench's log"),
])
def test_read_noise_runs_fails_on_a_missing_or_garbled_figure(tmp_path, corner, match):
    with pytest.raises(sim.SimError, match=match):
        compare.read_noise_runs(noise_logs(tmp_path), [TT, corner])


@pytest.mark.parametrize("value", ["0.0", "-1.2e-08"])
def test_read_noise_runs_refuses_a_density_not_above_zero(tmp_path, value):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(f"inoise_code_0 = {value}\ninoise_code_31 = 4.5e-09\n")
    with pytest.raises(sim.SimError, match="inoise_code_0 = .* is not a density"):
        compare.read_noise_runs(tmp_path, [TT])


def noise_predictions(corner="tt"):
    return {("inoise_code_0", corner): {"predicted": 1.1e-8}, ("inoise_code_31", corner): {"predicted": 4e-9}}


def test_noise_table_from_the_bench_logs(tmp_path):
    densities = compare.read_noise_runs(noise_logs(tmp_path), [TT])
    text = compare.noise_table([TT], noise_predictions(), densities, 180.0)
    lines = text.splitlines()
    assert lines[3].split() == ["corner", "predicted", "schematic", "predicted", "schematic", "alone"]
    assert lines[4] == f"{'tt':8} {11:10.4g} {12:10.4g} {4:10.4g} {4.5:10.4g} {2.443:8.4g}"
    assert lines[-1].startswith("The penalty is negative because the amplifier's own input noise dominates")


@pytest.mark.parametrize("gone", ["inoise_code_0", "inoise_code_31"])
def test_noise_table_fails_on_a_missing_figure(gone):
    densities = {"tt": {"inoise_code_0": 1.2e-8, "inoise_code_31": 4.5e-9}}
    pred = noise_predictions()
    del pred[(gone, "tt")]
    with pytest.raises(sim.SimError, match=f"bbtia {gone} at tt: no prediction"):
        compare.noise_table([TT], pred, densities, 180.0)
    del densities["tt"][gone]
    with pytest.raises(sim.SimError, match=f"bbtia {gone} at tt: no schematic value"):
        compare.noise_table([TT], noise_predictions(), densities, 180.0)


def test_noise_table_fails_on_a_corner_without_logs():
    densities = {"tt": {"inoise_code_0": 1.2e-8, "inoise_code_31": 4.5e-9}}
    with pytest.raises(sim.SimError, match="inoise_code_0 at ss_cold: no schematic value"):
        compare.noise_table([TT, COLD], noise_predictions() | noise_predictions("ss_cold"), densities, 180.0)


ALONE = compare.source_noise(180.0, COLD)


# code 0 just above and just below twice R_O's own density, and code 31 either side of
# code 0: only the first of each pair explains a negative penalty
@pytest.mark.parametrize("code_0,code_31,explained", [
    (2 * ALONE * 1.0001, 2 * ALONE, True), (2 * ALONE * 0.9999, ALONE, False),
    (1.2e-8, 1.1999e-8, True), (1.2e-8, 1.2001e-8, False),
])
def test_noise_table_says_why_the_penalty_is_negative_only_where_it_holds(code_0, code_31, explained):
    densities = {"tt": {"inoise_code_0": 1.2e-8, "inoise_code_31": 4.5e-9},
                 "ss_cold": {"inoise_code_0": code_0, "inoise_code_31": code_31}}
    pred = noise_predictions() | noise_predictions("ss_cold")
    last = compare.noise_table([TT, COLD], pred, densities, 180.0).splitlines()[-1]
    if explained:
        assert last.startswith("The penalty is negative because")
    else:
        assert last.startswith("At ss_cold the schematic's density at code 0 is not above 2 times")


IM3_LOG = """null_conductance = 29.5304
search_start = 31.1304
opt_code = 31
null_code_low = 31.376
null_code_high = 31.325
improvement_db = 24.9388
im3_code_0_dbc = -48.7145
im3_code_31_dbc = -73.6533
transients = 4
"""
IM3_PREDICTED = {("null_code", "tt"): 29.61, ("opt_code", "tt"): 31.21, ("improvement", "tt"): 25.0,
                 ("opt_code_drawn", "tt"): 32.70, ("null_code_drawn", "tt"): 31.11}


def im3_logs(tmp_path, text=IM3_LOG, corner="tt"):
    folder = tmp_path / "im3"
    (folder / corner).mkdir(parents=True)
    (folder / corner / "command.log").write_text(text)
    return folder


def im3_predicted(**change):
    got = {k: {"predicted": v} for k, v in IM3_PREDICTED.items()}
    for name, v in change.items():
        got[(name, "tt")] = {"predicted": v}
    return got


def test_read_im3_runs(tmp_path):
    runs = compare.read_im3_runs(im3_logs(tmp_path), [TT])
    assert runs["tt"]["opt_code"] == 31 and runs["tt"]["null_code_high"] == pytest.approx(31.325)


@pytest.mark.parametrize("text,match", [
    (IM3_LOG.replace("null_code_low = 31.376\n", ""), "no value printed for null_code_low"),
    (IM3_LOG.replace("improvement_db = 24.9388", "improvement_db: the record at code 0 or 31 is not measured"),
     "no value printed for improvement_db"),
    ("", "no value printed"),
])
def test_read_im3_runs_refuses_a_log_without_a_figure(tmp_path, text, match):
    with pytest.raises(sim.SimError, match=match):
        compare.read_im3_runs(im3_logs(tmp_path, text), [TT])


def test_read_im3_runs_of_a_missing_log(tmp_path):
    with pytest.raises(sim.SimError, match="cannot read the im3 bench's log"):
        compare.read_im3_runs(im3_logs(tmp_path, corner="ss_cold"), [TT])


@pytest.mark.parametrize("figure,value,miss", [
    ("opt_code", 31.35 + 0.99, None), ("opt_code", 31.35 + 1.01, "im3 optimum at tt"),
    ("opt_code", 31.35 - 0.99, None), ("opt_code", 31.35 - 1.01, "im3 optimum at tt"),
    ("improvement", 24.94 + 2.99, None), ("improvement", 24.94 + 3.01, "im3 improvement at tt"),
    ("improvement", 24.94 - 2.99, None), ("improvement", 24.94 - 3.01, "im3 improvement at tt"),
])
def test_im3_table_holds_each_prediction_within_its_tolerance_on_either_side(tmp_path, figure, value, miss):
    runs = compare.read_im3_runs(im3_logs(tmp_path), [TT])
    text, misses = compare.im3_table([TT], im3_predicted(**{figure: value}), runs, 31.11, (29.1, 33.1),
                                     (29.5, 33.5))
    assert misses == ([] if miss is None else [m for m in misses if m.startswith(miss)])
    assert (miss is None) is (not misses)
    # the invariant's figure, opt_code - M_opt
    assert "-0.1" in text.splitlines()[4]


def test_im3_table_margins(tmp_path):
    runs = compare.read_im3_runs(im3_logs(tmp_path), [TT])
    text, _ = compare.im3_table([TT], im3_predicted(), runs, 31.11, (29.1, 33.1), (29.5, 33.5))
    cells = [float(x) for x in text.splitlines()[-1].split()[1:]]
    # opt_code 31 is 1.9 from 29.1; the null 29.53 is 0.03 above 29.5; 32.70 is 0.4 under
    # 33.1; 31.11 is 1.61 from 29.5
    assert cells == pytest.approx([1.9, 0.03, 0.4, 1.61], abs=0.006)


def test_im3_table_without_a_prediction_fails(tmp_path):
    runs = compare.read_im3_runs(im3_logs(tmp_path), [TT])
    predicted = im3_predicted()
    del predicted[("opt_code", "tt")]
    with pytest.raises(sim.SimError, match="no prediction of the null, optimum and improvement"):
        compare.im3_table([TT], predicted, runs, 31.11, (29.1, 33.1), (29.5, 33.5))
