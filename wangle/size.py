from __future__ import annotations

import argparse
from pathlib import Path

from . import array, bias, feedback, intermod, kit, ota, passive, unit
from .spec import load_bbtia


def cli(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="wangle size")
    ap.add_argument("spec")
    ap.add_argument("--out", default=str(unit.OUT))
    ap.add_argument("--wiring", default=str(unit.WIRING), help="the unit's wiring estimate")
    args = ap.parse_args(argv)
    spec = load_bbtia(args.spec)
    kit.check_kit(spec.limits.kit)
    print(f"M_c = {spec.m_c:.1f}")
    print(f"M_opt = {spec.m_opt:.1f}")
    out = Path(args.out)
    sizes, points, wiring = unit.size_unit(spec, out, Path(args.wiring))
    array.write_predictions(points, Path(args.wiring), out.parent / "ngc_array")
    rf_l, r = passive.resistors(spec, {"sense": ota.SENSE, "divide": ota.DIVIDE})
    r_f, r_sense, r_divide = r["rf"], r["sense"], r["divide"]
    bias_sizes, bias_points, avt = bias.size_bias(spec, sizes, wiring, r_f, rf_l, out.parent / "ngc_bias")
    ota_sizes, ota_points = ota.size_ota(spec, sizes, bias_points, r_f, r_sense, out.parent / "ota")
    two_tone: list[dict] = []

    def more(networks):
        two_tone.extend(intermod.predictions(spec, networks, sizes, points, ota_sizes, bias_points))
        return two_tone

    feedback.size_feedback(spec, sizes, points, bias_sizes, bias_points, ota_sizes, ota_points, avt, r_f,
                           rf_l, r_sense, r_divide, out.parent / "bbtia", more=more)
    intermod.print_table(spec, two_tone)
    return 0
