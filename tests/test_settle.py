import math
import re

import numpy as np
import pytest

from wangle import probe, settle, sim
from wangle.spec import Corner

TT = Corner("tt", "tt", 1.2, 27)
TAU = 1e-6
NAMES = ("v(a)", "i(v1)")

RC_DECK = """rc: a first-order step of known time constant
.include guard.spice
V1 a 0 pwl(0 0 1u 0 1.001u 1)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 10n
let t_end = vecmax(time)
echo "t_end = $&t_end"
wrdata rc.txt v(b)
.endc
.end
"""

# 1 kohm and 100 pF on each pin, driven as the start-up bench drives the array
G_DECK = """g: a known conductance on each pin
.include guard.spice
Vcm cm 0 0.6
Vp vgndp cm sin(0 2m 1meg 0 0 0)
Vn vgndn cm sin(0 -2m 1meg 0 0 0)
R1 vgndp 0 1k
C1 vgndp 0 100p
R2 vgndn 0 1k
C2 vgndn 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 10n
let t_end = vecmax(time)
echo "t_end = $&t_end"
wrdata g.txt i(vp) i(vn)
.endc
.end
"""

# stand-ins of ideal elements for the two cells
IDEAL_BIAS = """.subckt ngc_bias rref vbn vbp vbg ready vdd vss
Bref vdd rref i = 50u*(1 + RING*sin(2*3.14159265358979*5e6*time))
Vbn vbn vss 0.6
Vbp vbp vss 0.6
Vbg vbg vss 0.8
Eready ready vss vdd vss 1
.ends
"""
# each side a negative conductance of 0.2 mS a unit of the code, at tt's 1.2 V
IDEAL_ARRAY = """.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
Bp vgndp vss i = -0.2m*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/1.2*(v(vgndp) - 0.6)
Bn vgndn vss i = -0.2m*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/1.2*(v(vgndn) - 0.6)
.ends
"""


def exponential(t0=1e-6, tau=TAU, stop=20e-6, n=20001):
    t = np.linspace(0, stop, n)
    return t, np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))


def sine(amp, mean=1.0, freq=5e6, stop=30e-6, n=30001):
    t = np.linspace(0, stop, n)
    return t, mean + amp * np.sin(2 * math.pi * freq * t)


def guarded(deck, folder, name, nodes, tstop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "guard.spice").write_text(probe.guard(nodes, 1.2))
    return probe.run_guarded(deck, folder, name, tstop)


def ideal_views(tmp_path, monkeypatch, ring=0.0):
    bias = tmp_path / "ideal_bias.spice"
    bias.write_text(IDEAL_BIAS.replace("RING", repr(ring)))
    array = tmp_path / "ideal_array.spice"
    array.write_text(IDEAL_ARRAY)
    monkeypatch.setitem(settle.VIEWS, "schematic", (bias, array))


def test_exponential_settles_at_tau_ln_1000():
    t, y = exponential()
    s = settle.settling(t, y, 1e-6)
    assert s.time == pytest.approx(TAU * math.log(1000), rel=1e-3)
    assert s.final == pytest.approx(1.0, rel=1e-6)
    assert s.peak == pytest.approx(1.0, rel=1e-6)


def test_wider_band_settles_sooner():
    t, y = exponential()
    assert settle.settling(t, y, 1e-6, band=1e-2).time == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_ngspice_rc_settles_at_tau_ln_1000(tmp_path):
    guarded(RC_DECK, tmp_path, "rc", ["a", "b"], 15e-6)
    rec = settle.read_wrdata(tmp_path / "rc.txt", ["v(b)"])
    s = settle.settling(rec["time"], rec["v(b)"], 1e-6)
    assert s.time == pytest.approx(TAU * math.log(1000), rel=0.02)
    assert s.final == pytest.approx(1.0, rel=1e-4)


def test_inside_the_band_throughout_settles_in_zero():
    t = np.linspace(0, 10e-6, 10001)
    y = 1 + np.where(t < 2e-6, 0.0, 0.9e-3 * np.exp(-(t - 2e-6) / 1e-7))
    s = settle.settling(t, y, 2e-6)
    assert s.time == 0.0
    assert s.peak == pytest.approx(0.9e-3, rel=1e-3)


@pytest.mark.parametrize("first,second,expect", [
    (0.05, 1.2e-3, 8e-6), (1.2e-3, 0.05, 8e-6), (0.05, 0.8e-3, 4e-6), (0.8e-3, 0.05, 8e-6)])
def test_settling_is_the_last_exit_from_the_band(first, second, expect):
    # rectangular excursions of 1 us at 3 and 7 us on a flat line
    t = np.linspace(0, 20e-6, 20001)
    y = np.ones_like(t)
    y[(t > 3e-6) & (t < 4e-6)] += first
    y[(t > 7e-6) & (t < 8e-6)] += second
    assert settle.settling(t, y, 1e-6).time == pytest.approx(expect - 1e-6, abs=2e-9)


def test_sustained_ringing_never_settles():
    t, y = sine(2e-3)
    with pytest.raises(settle.SettleError, match="never settles"):
        settle.settling(t, y, 2e-6)


def test_slow_exponential_never_settles():
    t, y = exponential(tau=5e-6)
    with pytest.raises(settle.SettleError, match="never settles"):
        settle.settling(t, y, 1e-6)


def test_settling_needs_points_and_a_final_value():
    t, y = exponential(n=101)
    with pytest.raises(settle.SettleError, match="points from .* at least 20 are needed"):
        settle.settling(t, y, 1e-6)
    with pytest.raises(settle.SettleError, match="final value is zero"):
        settle.settling(*exponential()[:1], np.zeros(20001), 1e-6)
    with pytest.raises(settle.SettleError, match="not before the late window"):
        settle.settling(*exponential(), 19.5e-6)


def test_ripple_of_a_known_sine():
    t, y = sine(0.25e-3)
    assert settle.ripple(t, y) == pytest.approx(0.5e-3, rel=1e-3)
    t, y = sine(0.25e-3, mean=-2.0)
    assert settle.ripple(t, y) == pytest.approx(0.25e-3, rel=1e-3)


@pytest.mark.parametrize("amp,steady", [(0.505e-3, False), (0.495e-3, True)])
def test_ripple_just_past_the_limit_fails(amp, steady):
    t, y = sine(amp)
    rip = settle.ripple(t, y)
    assert rip == pytest.approx(2 * amp, rel=1e-3)
    assert settle.steady(rip) is steady


def test_ripple_that_is_not_a_number_is_not_steady():
    assert settle.steady(float("nan")) is False


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_sees_a_spike_either_way(sign):
    t, y = sine(0.0)
    y[-100] += sign * 2e-3
    assert settle.ripple(t, y) == pytest.approx(2e-3, rel=1e-6)


def test_ripple_window_with_too_few_points_fails():
    t, y = sine(1e-3, n=31)
    with pytest.raises(settle.SettleError, match="at least 20"):
        settle.ripple(t, y)
    with pytest.raises(settle.SettleError, match="not inside the record"):
        settle.ripple(t, y, window=40e-6)


def test_bad_waveforms_fail():
    with pytest.raises(settle.SettleError, match="time does not rise"):
        settle.ripple([0.0, 2.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(settle.SettleError, match="not a number"):
        settle.ripple([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0])
    with pytest.raises(settle.SettleError, match="equal time and value arrays"):
        settle.ripple([0.0, 1.0], [1.0])


def test_wrdata_reads_its_columns(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" time v(a) i(v1) \n 0 1 2 \n 1e-9 1.5 -2e-3 \n")
    rec = settle.read_wrdata(path, NAMES)
    assert list(rec) == ["time", "v(a)", "i(v1)"]
    assert rec["i(v1)"].tolist() == [2.0, -2e-3]


@pytest.mark.parametrize("text,match", [
    (" time v(a) \n 0 1 \n 1 2 \n", "header"),
    (" time i(v1) v(a) \n 0 1 2 \n 1 2 3 \n", "header"),
    ("", "header"),
    (" time v(a) i(v1) \n 0 1 2 \n 1e-9 1.5 \n", r":3: not a row of 3 numbers"),
    (" time v(a) i(v1) \n 0 1 2 \n 1e-9 1.5 x \n", r":3: not a row of 3 numbers"),
    (" time v(a) i(v1) \n 0 1 2 \n 1e-9 1.5 nan \n", r":3: not a row of 3 numbers"),
    (" time v(a) i(v1) \n 0 1 2 \n", "1 rows"),
    (" time v(a) i(v1) \n 0 1 2 \n 0 1 2 \n", "time does not rise")])
def test_garbled_wrdata_fails(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(settle.SettleError, match=match):
        settle.read_wrdata(path, NAMES)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="cannot read"):
        settle.read_wrdata(tmp_path / "none.txt", NAMES)


def test_in_phase_of_a_known_phasor_with_drift():
    t = np.linspace(0, 10e-6, 10001)
    w = 2 * math.pi * 1e6
    y = 3e-3 * np.sin(w * t) + 5e-3 * np.cos(w * t) + 1e-3 + 200 * t + 1e-3 * np.sin(3 * w * t)
    assert settle.in_phase(t, y, 1e6, 8e-6) == pytest.approx(3e-3, rel=1e-4)


def test_in_phase_window_outside_the_record_fails():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(settle.SettleError, match="not inside the record"):
        settle.in_phase(t, np.sin(t), 1e6, 11e-6)
    with pytest.raises(settle.SettleError, match="not inside the record"):
        settle.in_phase(t, np.sin(t), 1e6, 1e-6)
    with pytest.raises(settle.SettleError, match="at least 40"):
        settle.in_phase(t[::400], np.sin(t[::400]), 1e6, 8e-6)


def test_ngspice_resistor_conductance(tmp_path):
    guarded(G_DECK, tmp_path, "g", ["vgndp", "vgndn"], 4e-6)
    rec = settle.read_wrdata(tmp_path / "g.txt", ["i(vp)", "i(vn)"])
    # a resistor is a positive conductance, negative in the array bench's sign
    g = settle.conductance(rec["time"], rec["i(vp)"], rec["i(vn)"], 2e-3, 1e6, 4e-6)
    assert g == pytest.approx(-1e-3, rel=1e-3)


def test_rise_time_is_the_last_rise():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert settle.rise_time(t, np.array([0.0, 0.2, 1.0, 1.0]), 0.6) == pytest.approx(1.5)
    assert settle.rise_time(t, np.array([1.0, 0.0, 1.0, 1.0]), 0.6) == pytest.approx(1.6)
    assert settle.rise_time(t, np.array([0.7, 0.8, 1.0, 1.0]), 0.6) == 0.0
    with pytest.raises(settle.SettleError, match="ends below"):
        settle.rise_time(t, np.array([0.0, 1.0, 1.0, 0.59]), 0.6)


@pytest.mark.parametrize("ratio,inside", [
    (1.0351, False), (1.0349, True), (0.9549, False), (0.9551, True)])
def test_budget_just_past_each_limit(ratio, inside):
    assert settle.budget(0.2e-3 * ratio, 0.2e-3) is inside


@pytest.mark.parametrize("text,match", [
    (".param a=1\n", "rref is not set"),
    (".param rref=1620\n.param rref=1650\n", "rref is set twice"),
    (".param rref=1.6k\n", "'rref=1.6k' is not name=number"),
    (".param rref=-1620\n", "not set to a positive number")])
def test_bad_rref_fails(tmp_path, text, match):
    path = tmp_path / "params.spice"
    path.write_text(text)
    with pytest.raises(settle.SettleError, match=match):
        settle.read_rref(path)


def test_rref_is_read(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text("* sizes\n.param core_w=4 rref=1620 rf_w=1.41\n")
    assert settle.read_rref(path) == 1620.0
    with pytest.raises(settle.SettleError, match="cannot read"):
        settle.read_rref(tmp_path / "none.spice")


def test_bits_and_bad_codes():
    b = settle.bits(31, 63)
    assert [b[f"from_{k}"] for k in range(6)] == [1, 1, 1, 1, 1, 0]
    assert [b[f"to_{k}"] for k in range(6)] == [1] * 6
    with pytest.raises(settle.SettleError, match="outside 0 to 63"):
        settle.bits(0, 64)


def test_checks_of_the_operating_point():
    with pytest.raises(settle.SettleError, match="not code 63"):
        settle.check_code({"bits_end": 74.4}, "bits_end", 63, 1.2, "here")
    settle.check_code({"bits_end": 75.6}, "bits_end", 63, 1.2, "here")
    with pytest.raises(settle.SettleError, match="reference off"):
        settle.check_op({"iref_op": 0.0, "ready_op": 1.2}, 1.2, "here")
    with pytest.raises(settle.SettleError, match="ready is 0.5 V"):
        settle.check_op({"iref_op": 5e-5, "ready_op": 0.5}, 1.2, "here")
    with pytest.raises(sim.SimError, match="no value printed for ready_op"):
        settle.check_op({"iref_op": 5e-5}, 1.2, "here")


def test_ideal_reference_is_stable(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    r = settle.run_stability(TT, "schematic", 50e-12, 1620.0, tmp_path / "run")
    assert r["iref"] == pytest.approx(50e-6, rel=1e-6)
    assert r["iref_settle"] == 0.0 and r["vbn_settle"] == 0.0
    assert r["ripple"] < 1e-6 and r["passed"]


@pytest.mark.parametrize("ring,passed", [(0.52e-3, False), (0.48e-3, True)])
def test_ideal_reference_ringing_near_the_limit(tmp_path, monkeypatch, ring, passed):
    ideal_views(tmp_path, monkeypatch, ring)
    r = settle.run_stability(TT, "schematic", 0.0, 1620.0, tmp_path / "run")
    assert r["ripple"] == pytest.approx(2 * ring, rel=0.03)
    assert r["passed"] is passed


def test_reference_that_moves_from_its_operating_point_fails(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    bias = settle.VIEWS["schematic"][0]
    bias.write_text(bias.read_text().replace("i = 50u*(", "i = 50u*(1 + 0.0102*(time > 1e-6))*("))
    with pytest.raises(settle.SettleError, match="at the operating point and 5.051e-05 A at the end"):
        settle.run_stability(TT, "schematic", 0.0, 1620.0, tmp_path / "run")
    bias.write_text(bias.read_text().replace("0.0102", "0.0098"))
    assert settle.run_stability(TT, "schematic", 0.0, 1620.0, tmp_path / "run")["passed"]


def test_ideal_reference_ringing_past_the_band_fails(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch, 2e-3)
    job = settle.Job("stability", TT, "schematic", tmp_path / "run", cref=0.0)
    result = settle.run_job(job, 1620.0)
    assert "never settles" in result
    lines, failures = settle.stability_table([job], [result])
    assert "fail (no figure)" in lines[-1]
    assert len(failures) == 1 and "never settles" in failures[0]


def test_ideal_array_enable_and_ac(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    r = settle.run_startup(TT, "schematic", "enable", 1620.0, tmp_path / "tran")
    assert r["g_at"] / 63 == pytest.approx(0.2e-3, rel=1e-3)
    assert r["g_late"] / 63 == pytest.approx(0.2e-3, rel=1e-3)
    assert math.isnan(r["ready_fall"])
    a = settle.run_ac(TT, "schematic", 63, 1620.0, tmp_path / "ac")
    assert a["g_ac"] / 63 == pytest.approx(0.2e-3, rel=1e-6)
    jobs = [settle.Job("startup", TT, "schematic", tmp_path / "tran", case="enable"),
            settle.Job("ac", TT, "schematic", tmp_path / "ac", code=63)]
    lines, failures = settle.startup_table(jobs, [r, a], 0.2e-3)
    assert failures == []
    assert re.search(r"\| enable \| tt \| schematic \| 63 \| stays high \| 0\.2000 \| [+-]0\.00 \| yes \|",
                     lines[-1])


def test_startup_without_its_ac_run_fails(tmp_path):
    jobs = [settle.Job("startup", TT, "schematic", tmp_path, case="supply")]
    r = {"g_at": 6.2e-3, "g_late": 6.2e-3, "ready_rise": 3e-6, "ready_fall": float("nan"),
         "seconds": 1.0}
    lines, failures = settle.startup_table(jobs, [r], 0.2e-3)
    assert "no figure" in lines[-1] and "the AC run: None" in failures[0]


def test_startup_outside_the_budget_fails(tmp_path):
    jobs = [settle.Job("startup", TT, "schematic", tmp_path, case="supply"),
            settle.Job("ac", TT, "schematic", tmp_path, code=31)]
    r = {"g_at": 31 * 0.19e-3, "g_late": 31 * 0.2e-3, "ready_rise": 3e-6,
         "ready_fall": float("nan"), "seconds": 1.0}
    lines, failures = settle.startup_table(jobs, [r, {"g_ac": 31 * 0.195e-3, "seconds": 1.0}], 0.2e-3)
    assert "| -5.00 | no |" in lines[-1] and "| -2.56 |" in lines[-1]
    assert len(failures) == 1 and "outside +3.5% / -4.5%" in failures[0]


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(settle.VIEWS, "schematic", (tmp_path / "none.spice", tmp_path / "none.spice"))
    with pytest.raises(settle.SettleError, match="missing: build it first"):
        settle.run_ac(TT, "schematic", 31, 1620.0, tmp_path / "ac")
    with pytest.raises(settle.SettleError, match="unknown view"):
        settle.prepare(tmp_path, TT, "nokit", "t", {}, guard=False)


def test_report_names_its_generator(tmp_path):
    path = tmp_path / "report.md"
    settle.write_report(path, "wangle settle", 1620.0, ["x.spice of 2026-12-20 01:40 UTC"], ["| a |"],
                        ["| b |"], ["one"], 0.2e-3)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("<!-- generated by wangle settle (wangle/settle.py)")
    assert "- one" in lines
    assert "copies taken when the command started, of x.spice of 2026-12-20 01:40 UTC." in lines[3]


def test_ideal_array_after_the_supply_ramp(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    r = settle.run_startup(TT, "schematic", "supply", 1620.0, tmp_path / "tran")
    # ready follows the supply, which reaches half of VDD halfway up its ramp
    assert r["ready_rise"] == pytest.approx(settle.SUPPLY_RAMP / 2, rel=1e-3)
    assert r["g_at"] / 31 == pytest.approx(0.2e-3, rel=1e-4)


def test_bias_node_past_a_rail_stops_the_run(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    bias = settle.VIEWS["schematic"][0]
    bias.write_text(bias.read_text().replace("Vbg vbg vss 0.8", "Vbg vbg vss pwl(0 0.8 5u 0.8 6u 1.35)"))
    with pytest.raises(sim.SimError, match=r"ended at .* s, before 3e-05 s: stop +when v\(vbg\) > 1.3"):
        settle.run_stability(TT, "schematic", 0.0, 1620.0, tmp_path / "run")


def test_command_writes_the_report(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    params = tmp_path / "params.spice"
    params.write_text(".param rref=1620\n")
    monkeypatch.setattr(settle, "BIAS_PARAMS", params)
    report = tmp_path / "report.md"
    argv = ["--corners", "tt", "--extracted", "", "--workers", "2", "--out", str(tmp_path / "runs"),
            "--report", str(report)]
    assert settle.cli(argv) == 0
    text = report.read_text()
    assert text.startswith("<!-- generated by wangle settle --corners tt --extracted  (wangle/settle.py)")
    assert sum(l.startswith("| tt | schematic |") for l in text.splitlines()) == 3
    assert "| supply | tt | schematic | 31 |" in text and "| enable | tt | schematic | 63 |" in text
    assert text.rstrip().endswith("None.")


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch, 2e-3)
    params = tmp_path / "params.spice"
    params.write_text(".param rref=1620\n")
    monkeypatch.setattr(settle, "BIAS_PARAMS", params)
    report = tmp_path / "report.md"
    argv = ["--corners", "tt", "--extracted", "", "--out", str(tmp_path / "runs"),
            "--report", str(report)]
    assert settle.cli(argv) == 1
    assert "never settles" in report.read_text()


def test_command_without_workers_fails():
    with pytest.raises(settle.SettleError, match="at least one"):
        settle.cli(["--workers", "0"])


def test_command_with_a_netlist_missing_fails(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    monkeypatch.setitem(settle.VIEWS, "extracted", (tmp_path / "none.spice", tmp_path / "none.spice"))
    params = tmp_path / "params.spice"
    params.write_text(".param rref=1620\n")
    monkeypatch.setattr(settle, "BIAS_PARAMS", params)
    with pytest.raises(settle.SettleError, match="none.spice cannot be read: .*build it first"):
        settle.cli(["--corners", "tt", "--extracted", "tt", "--out", str(tmp_path / "runs"),
                    "--report", str(tmp_path / "report.md")])
    assert not (tmp_path / "report.md").exists()


def test_snapshot_holds_while_the_netlist_changes(tmp_path, monkeypatch):
    ideal_views(tmp_path, monkeypatch)
    views, inputs = settle.snapshot(["schematic"], tmp_path / "copies")
    bias = settle.VIEWS["schematic"][0]
    text = bias.read_text()
    bias.write_text("garbled\n")
    assert views["schematic"][0].read_text() == text
    assert inputs[0].startswith(str(bias)) and inputs[0].endswith(" UTC")
    r = settle.run_ac(TT, "schematic", 31, 1620.0, tmp_path / "ac", views)
    assert r["g_ac"] / 31 == pytest.approx(0.2e-3, rel=1e-6)
