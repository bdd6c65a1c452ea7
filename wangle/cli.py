from __future__ import annotations

import sys

USAGE = """usage: wangle COMMAND [ARGS]
  tables  [--out DIR] [--workers N]    gm/ID tables from ngspice (build/tables)
  spec    specs/bbtia.toml              read the specification; print M_c and M_opt
  size    specs/bbtia.toml              size the cells; write params files and predicted.csv
  compare specs/bbtia.toml              run the benches; print prediction beside ngspice
  netlist RAW OUT                       an xschem netlist made ready for netgen and ngspice
  settle  [--workers N]                 ngc_bias's stability and the array's start-up;
                                        write reports/settle-ngc_bias.md
  null    [--workers N]                 the array's null over corners and mismatch samples
  im3     [SPEC] --corner C             the two-tone search of bbtia's optimum code at one
                                        corner; without --corner, signoff's command bench
"""


def _spec(argv: list[str]) -> int:
    from .spec import load_bbtia
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    s = load_bbtia(argv[0])
    print(f"M_c = {s.m_c:.1f}")
    print(f"M_opt = {s.m_opt:.1f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(USAGE)
        return 0 if argv else 2
    cmd, rest = argv[0], argv[1:]
    from .kit import KitError
    from .sim import SimError
    from .spec import SpecError
    try:
        if cmd == "tables":
            from .tables import cli
        elif cmd == "spec":
            cli = _spec
        elif cmd == "size":
            from .size import cli
        elif cmd == "compare":
            from .compare import cli
        elif cmd == "netlist":
            from .netlist import cli
        elif cmd == "settle":
            from .settle import cli
        elif cmd == "null":
            from .null import cli
        elif cmd == "im3":
            from .im3 import cli
        else:
            print(f"wangle: unknown command {cmd!r}\n{USAGE}", file=sys.stderr)
            return 2
        return cli(rest)
    except (SpecError, KitError, SimError) as exc:
        print(f"wangle {cmd}: {exc}", file=sys.stderr)
        return 1
