from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .spec import Corner

KIT = "sky130A"


class SimError(RuntimeError):
    """An ngspice run that failed, or whose output can't be read."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise SimError(f"PDK_ROOT={root} holds no {KIT}")
    return path


def combined_dir() -> Path:
    return pdk_root() / KIT / "libs.tech" / "combined"


def model_file() -> Path:
    return combined_dir() / "continuous" / "models_fet.spice"


def model_lines(corner: Corner, mismatch: bool = False) -> list[str]:
    """The kit's model library for one corner, as .param and .include lines. They follow
    the combined library section by section, so that a process corner can be joined with
    the resistor and capacitor corners the limits file names (ss with res and cap high
    has no section of its own)."""
    comb = combined_dir()
    cont = comb / "continuous"
    res, cap = corner.res, corner.cap
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{corner.process}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {comb}/corners/{corner.process}.spice",
        f".include {comb}/corners/{corner.process}/specialized_cells.spice",
        f".include {comb}/rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f".include {comb}/rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise SimError(f"kit file missing: {line.split(None, 1)[1]}")
    return lines


def header(corner: Corner, title: str, mismatch: bool = False) -> str:
    """Title, models, temperature and the corner's supply as .param vdd."""
    lines = [f"* {title}: {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C, "
             f"res {corner.res}, cap {corner.cap})"]
    lines += model_lines(corner, mismatch)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}", ".option seed=1"]
    return "\n".join(lines) + "\n"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice is not on PATH")
    return exe


BAD = re.compile(r"\s*(Error|error:|ERROR)|.*could not find a valid modelname|"
                 r"(?i:.*(singular matrix|timestep too small))")


def run(deck: str, folder: str | Path, name: str = "run", timeout_s: float = 1800,
        merged: bool = False, bad: re.Pattern = BAD) -> str:
    """Run one deck in batch mode in its own folder; return its output.

    With merged, ngspice's notes stay in their place among the printed lines: stdbuf
    flushes every line, or a note can land in the middle of a number. A line that bad
    matches fails the run. The time-out only stops a hung process; a run that hits it
    is an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    log = folder / f"{name}.log"
    command = [ngspice(), "-b", sp.name]
    streams = {"capture_output": True}
    if merged:
        command = ["stdbuf", "-oL"] + command
        streams = {"stdout": subprocess.PIPE, "stderr": subprocess.STDOUT}
    try:
        proc = subprocess.run(command, cwd=folder, text=True, timeout=timeout_s,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, **streams)
    except FileNotFoundError as exc:
        raise SimError(f"{sp}: cannot start {exc.filename}") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{sp}: ngspice did not finish in {timeout_s} s") from exc
    out = proc.stdout + (proc.stderr or "")
    log.write_text(out)
    if proc.returncode != 0:
        raise SimError(f"{sp}: ngspice exit {proc.returncode}; see {log}")
    found = [l for l in out.splitlines() if bad.match(l)]
    if found:
        raise SimError(f"{sp}: {found[0].strip()}; see {log}")
    return out


VALUE_RE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def values(out: str) -> dict[str, float]:
    """Every 'name = number' line of a run's output; a name printed twice keeps the last."""
    found = {}
    for line in out.splitlines():
        m = VALUE_RE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def need(found: dict[str, float], names, where: str) -> list[float]:
    """The values a caller needs, or an error naming the first that is missing."""
    result = []
    for n in names:
        if n not in found:
            raise SimError(f"{where}: no value printed for {n}")
        result.append(found[n])
    return result
