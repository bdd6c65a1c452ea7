"""Writes the sweeps of this folder (python3 tests/cases/hp/make_sweeps.py); see README."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
F_HP, G_LF, G_HF = 3.0, -5e-6, 2e-4


def g(f: float) -> float:
    x = f / F_HP
    return G_LF + (G_HF - G_LF) * x * x / (1 + x * x)


def write(name: str, decades: range) -> None:
    with open(HERE / name, "w") as fh:
        for e in decades:
            f = 10 ** (e / 10)
            fh.write(f" {f:.8e} {g(f):.8e} \n")


write("first_order_3hz.txt", range(-50, 61))
write("starts_above.txt", range(0, 61))
(HERE / "garbled.txt").write_text(" 1.00000000e-05 -5.0e-06 \n 1.25892541e-05 nan-ish \n 1.58489319e-05 -5.0e-06 \n")
