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
