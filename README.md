# Wangle

Wangle sizes the baseband of a SKY130 receiver tile at 1.2 V from gm/ID tables that it
builds itself with ngspice, writes the sizes as parameter files that the xschem
schematics include, predicts every figure and prints each prediction beside its ngspice
result. The block that proves it is `bbtia`, a fully differential TIA with a 6-bit
negative-conductance array at its virtual ground; the second proof is `ringosc`, a
four-phase 25% ring LO. The plan is the architecture document; the specification is the
locked limits file `signoff/rxtile.limits.toml`.

Commands run from the project's root as `python -m wangle COMMAND` (tables, spec, size,
compare, netlist, null, settle, im3). The Makefile runs them with `.venv/bin/python` and makes
`.venv` first when it is missing. The first look-up in a table parses its CSV and keeps
the arrays in `build/cache/tables`, which later runs read instead while the CSV is
unchanged.

## Two commands on a fresh machine

    make          # the main job: gm/ID tables, sizing, the prediction-against-ngspice tables
    make test     # every netlist and layout from source, `signoff run signoff/rxtile.toml`
                  # whole, bbtia's predictions against its schematic figures, and pytest

Each works alone on a fresh clone: `make setup`, which both run first, makes `.venv` with
what the code imports (numpy, scipy) and pytest. `.ci/run` runs `make` and then
`make test` on a clean clone with an empty HOME.

Other targets: `make netlists` (xschem, through `wangle netlist`, which inlines the sizes
and writes each binary group of the array as one subcircuit whose devices carry the
group's count in `m` and `mult`), `make layout` (Magic), `make pex` (the project's own
flattened, merged Magic extraction that the benches and the sign-off simulate after
layout), `make wiring` (each drawn cell's wiring capacitance on its VGND nets and the
unit's coupled gates, read from the capacitors of that extraction and committed in
`design/CELL/wiring.csv`), `make compare` (the unit's and the array's benches,
prediction beside ngspice) and `make compare-block` (bbtia's spec rows from the
last `signoff run` beside the tool's predictions, the corners that the run does not
measure taken by `signoff sim`, and the phase margin with the Miller capacitors halved).
Three characterisations run apart from CI:
`make null` (the array's null code on its bias over corners and fixed-seed mismatch, with
rref at -1% and +1%), `make settle` (the bias's settling with capacitance on rref, and the
array's step 20 us after the supply or an enable rises) and `make characterise` (the
two-tone search at tt and ss_cold, with code 0 and the optimum again at half the time
step). `wangle im3 specs/bbtia.toml --corner C` runs the two-tone bench of signoff at one
corner outside it.

## Tools it needs

ngspice, xschem, Magic and netgen, the sky130A kit under `$PDK_ROOT`, and the machine's
sign-off command `signoff`. `signoff` is the project's sign-off: it runs DRC, LVS and
extraction on every drawn cell and every bench row of the specification. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, the list of what is not met or not
built yet, which CI prints.

## Layout of the tree

    wangle/      the sizing, top down: size (the command), intermod (the two-tone
                 prediction), feedback, ota, bias, unit, array; below them device,
                 passive, supply, lookup, tables, kit, theory, predicted, spec, sim; and
                 compare, measure, netlist, pex, wiring, probe, null, settle, im3 (the
                 two-tone bench)
    specs/       bbtia.toml: the tile's inputs; targets and corners come from the limits
    design/      xschem schematics and symbols per cell, generated *_params.spice,
                 predicted.csv and wiring.csv
    layout/      Magic Tcl: draw.tcl (shared drawing procedures), one script per cell
                 drawn with the kit's device generators, extract.tcl (make pex)
    benches/     ngspice decks, and tian.py, the tian bench's post script
    signoff/     rxtile.toml, rxtile.limits.toml (locked copy), pending
    doc/         design_review.rst: the design review's findings and what covers each;
                 ngc_bias.rst: the bias; ota.rst: the amplifier and the block; im3.rst:
                 the two-tone bench and the IM3 optimum
    reports/     compare-CELL.md: the prediction-against-ngspice tables;
                 null-ngc_array.md and settle-ngc_bias.md: the characterisations; all
                 generated
    tests/       cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches)
