# Review table

One row per finding of the design review of the plan (DR-1 to DR-9), naming the test
or run that covers it and its state. A finding's fix is described in the design review;
this table says only where the project holds it. Runs are named by their make target
and the date of the run whose figures are quoted.

| finding | what covers it | state |
|---|---|---|
| DR-1 unit-cell headroom | `wangle size` checks the tail, pair, load and the three bias nodes of `ngc_unit` at every corner of the limits file and refuses a stack that does not fit (`wangle/size.py`, `check_headroom`); tests `tests/test_size.py` (refusal, least headroom picked in both orders) | covered for ngc_unit here; the amplifier's stacks come with the issue "The amplifier ota and the bbtia schematic" |
| DR-2 Tian probe on the extracted block | pins `vfbp vfbn` of bbtia | open: the issue "The amplifier ota and the bbtia schematic", part 2 |
| DR-3 phase margin at code 35 | the tian bench and its known-answer cases | open: the issue "The amplifier ota and the bbtia schematic", part 3 |
| DR-4 code budget | g_u is the net per-side conductance (k*gm - gds_pair - gds_load) in `wangle size`, with the current each corner needs; the g_u bench `benches/ngc_unit_gu.sp` on schematic and extracted netlists at all six corners (`make compare`); test `tests/test_size.py` holds the formula to a hand calculation | g_u per corner covered here; the null code per corner and its margin come with the issue "The 6-bit array ngc_array" |
| DR-5 gm/ID tables | `wangle tables` (`make tables`): nvt VGS from -0.4 V, VSB to 0.8 V, L on each device's model bins, noise from `.noise`, junction and overlap capacitances; the kit catalogue reads the bins from the model file (`wangle/kit.py`); tests `tests/test_kit.py`, `tests/test_lookup.py`, `tests/test_tables.py` | covered here |
| DR-6 unit-cell fault | the `[[fault]]` that doubles every device of ngc_unit, and the im3 command bench | open: the issue "The 6-bit array ngc_array" and the im3 bench |
| DR-7 CI budget | costs measured here (see "Costs" below); re-timed by every issue | started here |
| DR-8 noise floor | the noise bench and the tool's penalty prediction | open: the issue "The amplifier ota and the bbtia schematic" |
| DR-9 one configuration | `signoff/rxtile.toml` is the one configuration of the tile, including the locked limits; ngc_unit is its first cell | covered here for the configuration; ringosc's rows are measured with its issue |

## Costs on 2 cores (DR-7)

Measured on 2026-12-19 on this project's machine, cores limited with `taskset -c 0,1`
(2 cores) or `taskset -c 2` (one), in a clean clone running `.ci/run`:

| part | figure | run |
|---|---|---|
| the kit's library load per ngspice process (libs.tech/combined, MOS models and an op) | 0.17 to 0.27 s | five runs of one deck, one core |
| one ngc_unit g_u bench (op, 1 MHz ac, 111-point high-pass sweep, cell off op and ac) | 0.32 to 0.39 s schematic, 0.36 s extracted | `benches/ngc_unit_gu.sp` at tt, one core |
| `make tables` (15 runs, 3 devices x 5 processes, 3 temperatures each) | 87.4 s | `.ci/run`, 2 workers on 2 cores |
| `wangle size` (ngc_unit, six corners) | 13.2 s | `taskset -c 0,1` |
| `wangle compare` (12 g_u benches: 6 corners x schematic and extracted) | 2.6 s | `taskset -c 0,1`, 2 workers |
| `signoff run signoff/rxtile.toml` whole (DRC, LVS, PEX of ngc_unit; the spec rows open) | 6.0 s | `taskset -c 0,1` |
| `.ci/run` whole on a clean clone, HOME unset (setup, tables, size, netlists, layout, extraction, compare, sign-off, pytest) | 2 min 23 s | `taskset -c 0,1` |

The plan's 10 s a process for the kit's models was measured on libs.tech/ngspice; the
combined library loads in a quarter of a second, so one process a bench and corner costs
little, and the budget is set by transient length.

## Second review of the plan

Cases found by reading the plan; none could be run yet, since each needs a part that
later issues build. Each rule stands in the description of the part that will hold it
(the reason of its pending row) until that part is built and the case is run.

| case | what it says | where it will be run | state |
|---|---|---|---|
| 1 shared reference mismatch | every cell shares one constant-gm reference, so its error does not average: a 2 mV threshold step in a 4:1 pair near weak inversion moves g_u about 5.5%, more than the +3.5% / -4.5% budget, and can put the best code at 29 | the array's AC conductance over fixed-seed mismatch samples at every corner with rref at +-1%, the null held within 29.5 to 33.5; with the issue "The 6-bit array ngc_array" | not built yet; on the pending row `wangle:cell:ngc_array` |
| 2 im3 budget | at the measured 47 to 62 s per 12 us transient, 96 transients of the search and its fault take 38 to 50 minutes on 2 cores, past the 30 minutes of bbtia's sign-off | estimate the null from the IM3 phasors at codes 0 and 31 and simulate only the codes beside it; the fault at tt alone; re-timed when the im3 bench is built | still open, and worse than the case says: a probe of 63 extracted ngc_unit cells at code 31 (31 on, 32 off) with one 1.95 MHz tone of 50 mV through R_O = 180 ohm and an ideal gain-100 amplifier holding the virtual grounds, tt, one core, (`benches/probe_array_tran.sp`, run of 2026-12-19) reached 1 us of a 12 us transient after 180 s, and 3.8 us after 390 s with a 2 ns step limit (1.2 us with a 10 ns limit); then its time step collapsed and it was stopped after 14 minutes. The array alone is past the plan's 20 s a transient by two orders of magnitude, and the transient itself needs work before the im3 bench can stand on it. On the pending row `rxtile:spec:im3_code` |
| 3 rref capacitance | pad, package and board capacitance at rref bypasses the constant-gm loop's resistor, raising its loop gain above 1 near 5 MHz, so the reference can oscillate in band | benches with 0 to 50 pF at rref, the reference compensated and a transient showing it settles; with the issue "The 6-bit array ngc_array" | not built yet; on the pending row `wangle:cell:ngc_array` |
