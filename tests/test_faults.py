import math
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter

import pytest

from wangle import device, pex

FAULTS = "tests/faults"
# patch -> the file it sizes, the parameters it changes, and their factor on the committed value
SIZED = {
    "comp_cap_halved.patch": ("design/ota/ota_params.spice", {"ota_comp_w", "ota_comp_l"}, 1 / math.sqrt(2)),
    "unit_cell_double_width.patch": ("design/ngc_unit/ngc_unit_params.spice",
                                     {"pair_w", "tail_w", "load_w", "rb_w", "tie_w", "swn_w", "swp_w"}, 2),
}
PARAM_RE = re.compile(r"(\w+)=([-+.\deE]+)(?=\s|$)")
UNIT_SCHEMATIC = "design/ngc_unit/ngc_unit.sch"
UNIT_PARAMS = "design/ngc_unit/ngc_unit_params.spice"
UNIT_GENERATOR = "layout/ngc_unit.tcl"
UNIT_PORTS = "vgndp vgndn en vbn vbp vbg ready vdd vss"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                       "sky130A.magicrc")
# a kit device's instance line and its attribute block, where braces in values are escaped
KIT_ELEMENT_RE = re.compile(r"^C \{sky130_fd_pr/\w+\.sym\}[^{\n]*\{((?:[^{}\\]|\\.)*)\}", re.M)
SIZE_RE = re.compile(r"\b(W|L|mult|MF)=\\\{(\w+)\\\}")


def patches(root):
    found = sorted((root / FAULTS).glob("*.patch"))
    assert found, f"no patch in {FAULTS}"
    return found


def git(root, *args, env=None):
    proc = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, env=env)
    return proc.returncode, proc.stdout + proc.stderr


def applies(root, patch, tmp_path) -> tuple[bool, str]:
    """Whether the patch applies to the tracked tree at HEAD. A scratch index holds HEAD,
    so that neither the work tree nor the real index is touched."""
    env = {**os.environ, "GIT_INDEX_FILE": str(tmp_path / "index")}
    code, out = git(root, "read-tree", "HEAD", env=env)
    assert code == 0, f"git read-tree HEAD: {out}"
    code, out = git(root, "apply", "--check", "--cached", str(patch), env=env)
    return code == 0, out


def changed_params(text: str) -> tuple[dict[str, float], dict[str, float]]:
    """The .param values a patch removes and adds, for the parameters whose value it changes."""
    old, new = {}, {}
    for line in text.splitlines():
        if line.startswith(("---", "+++")) or line[:1] not in ("-", "+") or ".param" not in line:
            continue
        side = old if line[0] == "-" else new
        side.update((k, float(v)) for k, v in PARAM_RE.findall(line))
    changed = {k for k in old.keys() & new.keys() if old[k] != new[k]}
    return {k: old[k] for k in changed}, {k: new[k] for k in changed}


def committed_params(root, path: str) -> dict[str, float]:
    code, out = git(root, "show", f"HEAD:{path}")
    assert code == 0, f"git show HEAD:{path}: {out}"
    return {k: float(v) for line in out.splitlines() if line.startswith(".param")
            for k, v in PARAM_RE.findall(line)}


def follows(committed: float, patched: float, factor: float) -> bool:
    """The patched size is the committed one times the factor, within one step of the grid."""
    return abs(patched - committed * factor) < device.GRID_UM


def test_every_patch_applies_to_the_tracked_tree(root, tmp_path):
    refused = []
    for patch in patches(root):
        ok, out = applies(root, patch, tmp_path)
        if not ok:
            refused.append(f"{patch.name}: {out.strip()}")
    assert not refused, "\n".join(refused)


def test_every_patch_says_it_is_a_deliberate_test_bug(root):
    for patch in patches(root):
        assert patch.read_text().startswith("deliberate test bug:"), patch.name


def test_every_fault_of_the_configuration_names_a_patch_here(root):
    config = tomllib.loads((root / "signoff" / "rxtile.toml").read_text())
    named = {f["patch"] for f in config.get("fault", [])}
    assert named, "signoff/rxtile.toml has no [[fault]]"
    assert named == {f"{FAULTS}/{p.name}" for p in patches(root)}


def test_a_patch_whose_context_has_moved_does_not_apply(root, tmp_path):
    text = (root / FAULTS / "comp_cap_halved.patch").read_text()
    moved = tmp_path / "moved.patch"
    moved.write_text(text.replace("-.param ota_comp_w=17.88", "-.param ota_comp_w=17.87"))
    assert moved.read_text() != text
    assert applies(root, moved, tmp_path)[0] is False


@pytest.mark.parametrize("patch", sorted(SIZED))
def test_patched_size_follows_the_committed_one(root, patch):
    path, names, factor = SIZED[patch]
    old, new = changed_params((root / FAULTS / patch).read_text())
    assert set(new) == names
    committed = committed_params(root, path)
    for name in names:
        assert old[name] == committed[name], f"{patch}: {name} was {old[name]}, is {committed[name]}"
        assert follows(committed[name], new[name], factor), (
            f"{patch}: {name}={new[name]} is not {committed[name]} * {factor:.5g} = "
            f"{committed[name] * factor:.4f} within {device.GRID_UM} um: make the patch again")


# 17.88/sqrt(2) = 12.6431: 12.634 and 12.652 are within 0.01 um, 12.632 and 12.654 are not,
# and 12.64 is not half of an area of 18.5 um sides (13.081)
@pytest.mark.parametrize("committed,patched,ok", [
    (17.88, 12.64, True), (17.88, 12.634, True), (17.88, 12.652, True),
    (17.88, 12.632, False), (17.88, 12.654, False), (18.5, 12.64, False),
])
def test_follows_within_one_grid_step(committed, patched, ok):
    assert follows(committed, patched, 1 / math.sqrt(2)) is ok


def test_changed_params_of_a_patch_by_hand():
    text = ("deliberate test bug: two sizes\n--- a/p.spice\n+++ b/p.spice\n@@ -1,2 +1,2 @@\n"
            "-.param a_w=2 a_l=3 b_w=1\n+.param a_w=1.41 a_l=3 b_w=1.5\n")
    assert changed_params(text) == ({"a_w": 2.0, "b_w": 1.0}, {"a_w": 1.41, "b_w": 1.5})


@pytest.mark.parametrize("committed,patched,ok", [
    (3.66, 7.32, True), (3.66, 7.311, True), (3.66, 7.329, True),
    (3.66, 7.309, False), (3.66, 7.331, False), (0.42, 0.84, True), (0.42, 0.42, False),
])
def test_follows_twice_within_one_grid_step(committed, patched, ok):
    assert follows(committed, patched, 2) is ok


def schematic_devices(text: str, source: str) -> list[tuple[str, str, str, str]]:
    """The model and the W, L and count parameters of each kit device in an xschem schematic."""
    found = []
    for match in KIT_ELEMENT_RE.finditer(text):
        block = match.group(1)
        model = re.search(r"\bmodel=(\w+)", block)
        sizes = dict(SIZE_RE.findall(block))
        count = sizes.get("mult", sizes.get("MF"))
        if not model or "W" not in sizes or "L" not in sizes or count is None:
            raise ValueError(f"{source}: kit device without a model, W, L or count: {block.split()[0]}")
        found.append((model.group(1), sizes["W"], sizes["L"], count))
    placed = text.count("C {sky130_fd_pr/")
    if placed != len(found):
        raise ValueError(f"{source}: {placed} kit devices placed, {len(found)} read")
    if not found:
        raise ValueError(f"{source}: no kit device")
    return found


def is_capacitor(model: str) -> bool:
    return model.startswith("cap_")


def expected_devices(devices, params: dict[str, float], factor: float) -> Counter:
    """Each device at its parameters' sizes, with each transistor's width times the factor."""
    out = Counter()
    for model, w, l, m in devices:
        scale = 1 if is_capacitor(model) else factor
        out[(model, round(params[w] * scale, 3), round(params[l], 3), int(params[m]))] += 1
    return out


def extracted_devices(netlist: pex.Netlist) -> Counter:
    return Counter((d.model.removeprefix("sky130_fd_pr__"), round(d.params["w"], 3),
                    round(d.params["l"], 3), d.count) for d in netlist.devices)


def differences(expected: Counter, got: Counter) -> list[str]:
    return ([f"missing {k} x{n}" for k, n in sorted((expected - got).items())]
            + [f"extra {k} x{n}" for k, n in sorted((got - expected).items())])


def test_the_doubled_widths_are_every_transistor_width_of_the_unit(root):
    names = SIZED["unit_cell_double_width.patch"][1]
    devices = schematic_devices((root / UNIT_SCHEMATIC).read_text(), UNIT_SCHEMATIC)
    transistors = {w for model, w, _, _ in devices if not is_capacitor(model)}
    capacitors = {w for model, w, _, _ in devices if is_capacitor(model)}
    keys = re.search(r"variable keys \{([^}]*)\}", (root / UNIT_GENERATOR).read_text())
    assert keys, f"{UNIT_GENERATOR}: no variable keys"
    drawn = {k for k in keys.group(1).split() if k.endswith("_w")}
    assert transistors == names
    assert drawn - capacitors == names
    assert capacitors == {"cc_w"}


def test_faulted_unit_extracts_at_twice_the_committed_widths(root, tmp_path):
    # the tracked tree at HEAD with the patch applied as signoff applies it, drawn by the
    # copy's make layout rule and extracted by its extract.tcl. The schematic's netlist is not
    # built, because xschem holds TCP port 2022 and fails while another xschem runs.
    for tool in ("patch", "make", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = tmp_path / "copy"
    copy.mkdir()
    archive = tmp_path / "head.tar"
    code, out = git(root, "archive", "--output", str(archive), "HEAD", "Makefile", "mk", "design", "layout")
    assert code == 0, f"git archive: {out}"
    subprocess.run(["tar", "-xf", str(archive), "-C", str(copy)], check=True)
    run = subprocess.run(["patch", "-p1", "-i", str(root / FAULTS / "unit_cell_double_width.patch")],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run(["make", "build/gds/ngc_unit.gds"], cwd=copy, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    folder = copy / "build" / "pex" / "ngc_unit"
    folder.mkdir(parents=True)
    env = {**os.environ, "PEX_CELL": "ngc_unit", "PEX_GDS": str(copy / "build" / "gds" / "ngc_unit.gds"),
           "PEX_PORTS": UNIT_PORTS, "PEX_KEEP": "gp gn"}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(copy / "layout" / "extract.tcl")],
                         cwd=folder, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    merged = folder / "merged.spice"
    got = extracted_devices(pex.parse(pex.read(merged, "extraction"), str(merged)))

    code, schematic = git(root, "show", f"HEAD:{UNIT_SCHEMATIC}")
    assert code == 0, schematic
    devices = schematic_devices(schematic, UNIT_SCHEMATIC)
    params = committed_params(root, UNIT_PARAMS)
    assert differences(expected_devices(devices, params, 2), got) == []
    # at the committed widths every transistor is missed and every capacitor is found
    missed = expected_devices(devices, params, 1) - got
    assert sum(missed.values()) == sum(not is_capacitor(d[0]) for d in devices)
    assert not any(is_capacitor(k[0]) for k in missed)


SCHEMATIC_CASE = """C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=\\{a_l\\}
W=\\{a_w\\}
mult=\\{a_m\\}
ad="'W * 0.29'"
model=nfet_01v8_lvt
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=\\{c_w\\} L=\\{c_l\\} MF=\\{c_m\\} spiceprefix=X
format="@spiceprefix@name @pinlist @model W=@W L=@L"}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=a}
"""
CASE_PARAMS = {"a_w": 1.0, "a_l": 0.15, "a_m": 2, "c_w": 5.0, "c_l": 5.0, "c_m": 1}


def test_schematic_devices_of_a_case_by_hand():
    devices = schematic_devices(SCHEMATIC_CASE, "case")
    assert devices == [("nfet_01v8_lvt", "a_w", "a_l", "a_m"), ("cap_mim_m3_1", "c_w", "c_l", "c_m")]
    assert expected_devices(devices, CASE_PARAMS, 2) == Counter(
        {("nfet_01v8_lvt", 2.0, 0.15, 2): 1, ("cap_mim_m3_1", 5.0, 5.0, 1): 1})


@pytest.mark.parametrize("old,new,says", [
    ("W=\\{a_w\\}\n", "", "kit device without a model, W, L or count: name=M1"),
    ("model=nfet_01v8_lvt\n", "", "kit device without a model, W, L or count: name=M1"),
    ("MF=\\{c_m\\} ", "", "kit device without a model, W, L or count: name=C1"),
    ("spiceprefix=X\n", "spiceprefix={X\n", "2 kit devices placed, 1 read"),
    (SCHEMATIC_CASE, "C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=a}\n", "no kit device"),
])
def test_garbled_schematic_fails(old, new, says):
    text = SCHEMATIC_CASE.replace(old, new)
    assert text != SCHEMATIC_CASE
    with pytest.raises(ValueError, match=re.escape(says)):
        schematic_devices(text, "case")


def case_device(name, model, w, l, m=1):
    return pex.Device(name, ["d", "g", "s", "b"], f"sky130_fd_pr__{model}", {"w": w, "l": l}, m, "case")


@pytest.mark.parametrize("transistor_w,capacitor_w,ok", [
    (2.0, 5.0, True), (1.0, 5.0, False), (2.0, 10.0, False), (2.01, 5.0, False),
])
def test_differences_of_a_case_by_hand(transistor_w, capacitor_w, ok):
    devices = schematic_devices(SCHEMATIC_CASE, "case")
    got = extracted_devices(pex.Netlist([], [case_device("X0", "nfet_01v8_lvt", transistor_w, 0.15, 2),
                                             case_device("X1", "cap_mim_m3_1", capacitor_w, 5.0)], [], 0.0))
    assert (differences(expected_devices(devices, CASE_PARAMS, 2), got) == []) is ok


def test_a_missing_or_an_extra_device_is_a_difference():
    expected = Counter({("nfet_01v8_lvt", 2.0, 0.15, 2): 1})
    assert differences(expected, Counter()) == ["missing ('nfet_01v8_lvt', 2.0, 0.15, 2) x1"]
    assert differences(Counter(), expected) == ["extra ('nfet_01v8_lvt', 2.0, 0.15, 2) x1"]
