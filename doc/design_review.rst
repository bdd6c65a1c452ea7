Design review table
===================

This table holds each finding of the design review of the plan, DR-1 to DR-20 and DR-23,
with the case that fails, its severity, the fix the plan took and the test or run that
covers it in the project today. Sections named in the fix column are those of the
architecture document. Runs are named by their make target and the date of the run whose
figures are quoted. The three cases of the second review of the plan are now DR-11 (case
1), the budget part of DR-10 (case 2) and DR-12 (case 3), and those rows hold them.

Each finding has one of three grades of severity.

blocks sign-off
    As first planned, sign-off could not pass on a sound design, or could not run. The
    circuit fails a binding row, a limit is too tight for a sound design, a planted fault
    crashes instead of failing, or a check has nothing it can measure.

wrong figure
    A bench, the tool or a run prints a figure other than the circuit's, so a row, a
    fault or a timing reads wrongly.

budget
    The plan's runs do not fit CI's 60 minutes on 2 cores.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 30 9 25 24

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1 unit-cell headroom
     - At ss_cold (-40 C, 1.14 V) a DC-coupled pair at VGND = 0.57 V leaves no room for
       its current source and switch. A unit sized at tt keeps a third of its g_u there,
       and the null leaves 0 to 63.
     - blocks sign-off
     - The pair is cross-coupled through capacitors, its gates biased through large-value
       devices, and the tool refuses any stack that does not fit at its worst corner
       (4.1, 4.4).
     - ``wangle size`` checks the tail, pair, load and three bias nodes of ngc_unit at
       every corner (``check_headroom`` in ``wangle/device.py``, shared by every cell),
       every stack of ngc_bias with the unit's tail and pair at the source voltage that
       the bias makes (least 51 mV, the tail at ss_cold), and seven stacks of ota: tail,
       native pair, loads, the common-mode pair and its tail, and both output devices at
       VDD/2 (``wangle/ota.py``; least 31 mV, the pair at sf). Tests in
       ``tests/test_size.py``, ``tests/test_bias.py`` and ``tests/test_ota.py`` hold the
       refusal and the least headroom picked in both orders.
   * - DR-2 Tian probe on the extracted block
     - The loop closes inside bbtia and a deck can only probe nets, so pm cannot be
       measured on the extracted block at any corner.
     - blocks sign-off
     - The far end of R_F and C_F is its own pin pair ``vfbp vfbn``, joined to
       ``voutp voutn`` by every bench and by the tile, and the tian bench probes between
       them (4, 5).
     - ``design/bbtia/bbtia.sym`` and the schematic have the pins, every bbtia bench
       joins them but ``benches/bbtia_tian.sp``, which puts its differential probe there.
       The row pm is measured on the schematic at all six corners by ``signoff run``
       (run of 2026-12-20, C_F of 2 by 2 units, 51.6 to 55.6 deg). Open for the extracted
       block, which comes with the layout.
   * - DR-3 phase margin at code 35
     - The feedback network has a right-half-plane pole at code 35. A margin of 56.5 deg
       reads 416.5 deg from the unwrapped phase, and a loop unstable at -13.5 deg passes
       45 deg too.
     - wrong figure
     - pm is 180 deg plus the phase of T at the last unity crossing, wrapped to
       (-180, 180]. The bench checks T(0) < 0 and the closed-loop poles, and the tool
       predicts pm with C_c and C_c/2 at every corner (5, 11).
     - ``benches/tian.py`` wraps the phase, requires T at 100 kHz to be negative at code
       35 (the array is AC-coupled, so T is positive at true DC) and runs a current kick
       whose growth fails the bench where the margin reads 45 deg or more. The cases of
       ``tests/test_benches.py`` on an ideal stand-in of bbtia read 56.518 deg for the
       150 and 300 MHz amplifier (416.5 unwrapped), -13.880 deg for a 12 MHz single pole
       with the kick leaving the rails, and 51.835 deg for an ordinary two-pole loop,
       each beside its hand value. ``wangle size`` predicts pm with C_c and with C_c/2
       (``wangle/feedback.py``); ``make compare-block`` holds both against the schematic.
       The halved C_c fails the row on the schematic at fs alone, 44.90 deg against 45.2
       to 47.1 deg at the other corners (``signoff run``, run of 2026-12-20, C_F of 2 by 2
       units), so signoff counts the fault caught there. The tool predicts it 0.3 deg
       above the schematic at fs and so misses it, which the pending list names.
   * - DR-4 code budget
     - With the device gm sized to 0.2 mS, the null lands at 35.1 at ff_cold, outside
       29.1 to 33.1.
     - blocks sign-off
     - g_u is the net per-side conductance ``k*gm - gds_pair - gds_load``, sized from
       the tables at the VGND bias with R_F at its corner, held within +3.5% / -4.5% at
       every corner, and the null code and its margin are predicted per corner
       (1, 4.3, 4.4).
     - g_u is the net per-side conductance in ``wangle size``, with the coupled gates' layout
       wiring in the coupling ratio (``read_gate_wiring`` in ``wangle/unit.py``, from
       ``design/ngc_unit/wiring.csv``), and the current each corner needs is solved from it.
       The g_u bench holds the drawn cell within 0.7% of 0.2 mS and the schematic within
       1.7% of its own prediction at all six corners, and the array's step lies within 1.7%
       of its prediction on the schematic and the extraction (``make compare``, run of
       2026-12-20, reports ``compare-ngc_unit.md`` and ``compare-ngc_array.md``). Tests in ``tests/test_size.py`` hold the coupling ratio
       with wiring to a hand calculation. On the constant-gm bias ngc_bias, ``wangle size``
       predicts the null per corner with R_F at its corner (``design/ngc_bias/predicted.csv``),
       and ``make null`` (run of 2026-12-20, report ``null-ngc_array.md``) measures it
       without mismatch at all six corners: 30.89 to 31.98 on the extraction, each within
       1.3% of its prediction. The extracted step there is 0.1921 to 0.2014 mS, inside the
       budget at every corner. ``tests/test_bias.py`` holds the null at tt
       to a hand calculation from the printed g_u and R_F.
   * - DR-5 gm/ID tables
     - ``wangle tables`` fails for nfet_03v3_nvt, which the kit models only for L 0.5 to
       0.908 um. The native pair needs VGS below 0 and VSB to 0.75 V, the operating point
       carries no noise, and cdd omits the junction.
     - blocks sign-off
     - The kit catalogue reads each device's bins from the model file and refuses sizes
       outside them. The tables sweep nvt VGS from -0.4 V and VSB to 0.8 V, take noise
       from ``.noise`` and store capbd, capbs, cgdo and cgso (2, 3).
     - ``wangle tables`` (``make tables``) and the kit catalogue (``wangle/kit.py``),
       with tests in ``tests/test_kit.py``, ``tests/test_lookup.py`` and
       ``tests/test_tables.py``.
   * - DR-6 unit-cell fault
     - The doubled cell moves the null to about 15.5, the search's probes at 27, 31 and
       35 oscillate and the line fit fails, and a crash is no catch. Doubling only the
       pair's width leaves the null inside the row.
     - blocks sign-off
     - The patch doubles every device of ngc_unit. im3 is a command bench that bisects on
       the sign of the in-phase IM3 over codes 0 to 63 and counts an unstable probe as
       past the null (5, 11).
     - ``tests/faults/unit_cell_double_width.patch`` doubles every transistor's width in
       ``design/ngc_unit/ngc_unit_params.spice``, which the schematic and the layout both
       read, and is entered with ``fails = "spec:im3_code"`` and built by ``make netlists
       layout pex``. ``tests/test_faults.py`` holds the doubled sizes and extracts the
       faulted unit with Magic at the doubled widths. The faulted cells stay clean in
       DRC, LVS and pex, and the faulted array's extracted null at tt is 15.78 (run of
       2026-12-20). The im3 bench (``wangle/im3.py``) searches by widening from the
       conductance null rather than bisecting over 0 to 63, and counts an unstable, not
       stationary or off-drive record as past the null. On the faulted schematic the search
       lands at 16, 15, 17, 16, 16 and 15 at tt, ss_cold, ss_hot, ff_cold, sf and fs, in 5
       or 6 transients (``wangle im3 --netlist``, run of 2026-12-20), and ``signoff run``
       catches the fault at every corner.
   * - DR-7 CI budget
     - At about 10 s a process to load the kit's models and 47 to 62 s for a 12 us
       transient of a 330-device stand-in, the plan's runs came to about 110 minutes on
       2 cores.
     - budget
     - Each bench runs one process per corner, the im3 search is capped in transients on
       the extracted netlist, the long forms run in ``make characterise`` outside CI,
       and every issue re-times its part (9, 12).
     - Started. The costs below cover ngc_unit, ngc_array and its probe, ngc_bias, the
       signoff row ``null_mismatch``, ota and bbtia's schematic benches, and ``.ci/run``
       takes 12 min 38 s on 2 cores; each later part is timed by its issue.
   * - DR-8 noise floor
     - With an amplifier of 10 nV/rtHz the penalty at code 31 is near -12 dB, below the
       first floor of -10 dB, so a sound design fails.
     - blocks sign-off
     - The floor is -30 dB and the 2.5 dB bound is unchanged. The tool predicts the
       penalty per corner (the row noise_penalty of the limits).
     - The floor stands in the locked limits, ``signoff/rxtile.limits.toml``.
       ``benches/bbtia_noise.sp`` measures the penalty with R_O noisy, and its cases in
       ``tests/test_benches.py`` hold a hand value of -6.1386 dB against 10 log and a
       swapped ratio. ``wangle size`` predicts -9.13 to -8.69 dB. The schematic reads
       -9.27 to -8.15 dB at the six corners (``signoff run``, run of 2026-12-20, C_F of 2
       by 2 units), inside the row, which the old floor would have failed.
   * - DR-9 one configuration
     - A configuration of ringosc's stretch rows alone ends with "error run: no binding
       row is measured by a bench", and its pending row would block every release.
     - blocks sign-off
     - One configuration for the tile with cells bbtia and ringosc, each row naming its
       cell.
     - ``signoff/rxtile.toml`` is the tile's one configuration, with the locked limits,
       and ngc_unit and ngc_array are its drawn cells. No issue holds ringosc's rows yet
       (pending row ``wangle:cell:ringosc``).
   * - DR-10 the extracted array in the IM3 budget
     - With the bias held by fixed sources, 63 flat extracted ngc_unit cells take 41.8 s
       for 0.5 us of transient at 2 ns steps (tt, one core, the design review's timing of
       2026-12-19), so one im3 record takes about 17 minutes. The same cells merged into
       two instances run the whole 12 us in 1.52 s. At the stand-in's 47 to 62 s a
       transient, the 96 transients of the search and its fault already take 38 to 50
       minutes on 2 cores, past the 30 minutes of bbtia's sign-off.
     - budget
     - The units of a binary group share every internal net, so a group's devices are
       parallel. The sign-off netlist is the project's own Magic extraction of the
       flattened layout with parallel devices merged, and im3 runs at most 6 transients
       a corner (4.4, 5, 7, 12).
     - The units of a group share their internal nets through a group band in the unit
       cell, so ``make pex`` (``layout/extract.tcl``, ``wangle/pex.py``) merges ngc_array's
       2344 drawn devices into 254, and signoff's lvs and pex pass on that netlist. The
       array probe at code 31, tt, one core and 2 ns steps runs 12 us on the merged
       extraction in 9.7 to 10.9 s, and 0.5 us on the flat extraction in 36.1 s (costs
       below). Open for the im3 bench and its search (pending row
       ``rxtile:spec:im3_code``).
   * - DR-11 mismatch of the shared reference
     - Every unit is biased from one constant-gm reference, so its error does not
       average. A 2 mV threshold offset in its 4:1 pair near weak inversion moves g_u by
       about 5.5%, past the +3.5% / -4.5% budget, and with R_F 17% high the null moves
       from 30.6 to about 29.0.
     - blocks sign-off
     - The array's conductance is run over fixed-seed mismatch samples at every corner
       with rref at +1% and -1%, the null held within 29.5 to 33.5, and the reference is
       sized for it (4.4).
     - The reference's own devices are sized by ``wangle size`` from each one's share of
       the spread (``wangle/bias.py``), which it predicts from each shared device's
       A_VT/sqrt(WLm) and its sensitivity. ``make null`` (run of 2026-12-20, report
       ``null-ngc_array.md``) runs 30 fixed-seed samples with rref at -1% and +1% at every
       corner on both views. On the extraction 357 of 360 samples hold the null within
       29.5 to 33.5. The three misses are at ss_cold, 34.55, 35.17 and 35.38, and each
       operating point converged only through source stepping. The measured spread within
       each rref is 0.85% to 1.16% at five corners and 2.47% at ss_cold with those three,
       against a predicted 0.91% to 1.33%. The signoff row ``null_mismatch`` holds the
       same at tt on the extraction, 30.49 to 32.28. On the schematic, whose g_u is 4% to
       8% above the drawn cell's, 116 of 360 samples fall below 29.5. These are listed
       misses in the report.
   * - DR-12 capacitance on rref
     - About 30 pF of pad, package and board capacitance across a 4 kohm rref bypasses
       the resistor that holds the constant-gm loop's gain below 1. Near 5 MHz, in the
       signal band, the reference can oscillate and modulate g_u.
     - blocks sign-off
     - Benches with 0 to 50 pF on rref at every corner, and the reference compensated so
       that a transient shows it settling (4.4).
     - ngc_bias carries a MOS capacitor on its mirror's gate. ``make settle`` (run of
       2026-12-20, report ``settle-ngc_bias.md``) steps the array from code 0 to 63 and
       then draws a 5 uA, 100 ns pulse from rref, with 0, 10 and 50 pF on rref at all six
       corners on the schematic and at tt and ss_cold with 50 pF on the extraction. The
       reference settles into 0.1% within 0.35 us of either event and its ripple at the
       end is below 1e-8 in every run. Tests in ``tests/test_settle.py`` hold the settling
       measurement to a first-order RC of known time constant.
   * - DR-13 the faulted array and the search
     - Under the unit-cell fault the null is about 15.6 and code 31 puts about -6.2 mS on
       each VGND, so the code-31 record is unstable. An estimate from the IM3 phasors at
       codes 0 and 31 then has one sign and no size, and the bench prints no opt_code.
     - blocks sign-off
     - The null is estimated from an AC run of the conductance at VGND at codes 0 and
       31, transients run only beside it and stop when an output leaves the rails, and a
       known-answer case has code 31 unstable and the null at 15.6 (5).
     - The bench estimates the null from an AC run of the admittance at VGND at codes 0
       and 31 and starts beside it. ``tests/test_im3.py`` runs the search on a stand-in of
       ideal elements (``tests/cases/im3/standin.spice``) whose null is 15.6 and whose
       code 31 leaves the rails. It prints 15 or 16, records code 31 as unstable and prints
       no improvement. Under the unit-cell fault, code 31's tones stray 12 to 35% from
       0.4 V at five corners and its record does not hold still at ff_cold, and each is
       recorded as no figure.
   * - DR-14 mismatch of a merged device
     - The kit's MOS mismatch scales with ``mult``, not ``m``. At m = 96 a W 3.27 um,
       L 1 um nfet shows 6.6% relative sigma of drain current over 15 fixed seeds at tt,
       against 0.70% with mult = 96 as well (the design review's run of 2026-12-19), so
       a merged group of 32 has about ten times its true spread.
     - wrong figure
     - Every MOS instance with a count above one carries ``mult`` equal to ``m``, in the
       schematics and in ``make pex``. A test holds a merged instance's fixed-seed spread
       against the same number of separate instances (4.4, 7).
     - Every device with a count carries ``mult`` equal to ``m``: ``wangle netlist`` adds
       it to the schematics' netlists and refuses an unequal pair, and ``wangle pex`` writes
       it beside each merged count (tests ``tests/test_netlist.py``, on every device of the
       built netlists, and ``tests/test_pex.py``). ``tests/test_mismatch.py`` holds an nfet of
       W 3.6 um, L 1 um at m = 16 and mult = 16 against 16 separate ones over 100 fixed-seed
       samples at tt (0.888% against 0.905% relative sigma of drain current, run of
       2026-12-19), and refuses m = 16 alone, which spreads 3.03%, 3.35 times wider.
   * - DR-15 the unit-cell fault at every corner
     - signoff runs a fault's row at every corner the row names, and the locked im3_code
       row names all six. At up to 6 transients of 60 s a corner, the fault alone takes
       36 minutes, and the budget had no line for the project's own extraction, views,
       layout check, mismatch and stability runs.
     - budget
     - The fault runs at six corners and is costed so, merged netlists make a transient
       seconds long, and the budget is a table of every part, 57 of 60 minutes (12).
     - The merged netlists make a 12 us transient of the array take about 10 s on one core
       (DR-10). The fault runs at six corners in ``signoff run``, with the clean search's
       cost in the costs table below.
   * - DR-16 the timing probe's bias
     - ``benches/probe_array_tran.sp`` holds the bias with the g_u bench's ideal servos
       of gain 1e4, which run away in a transient (vbg at -279 V after 1 us on the merged
       probe), so the stall blamed on the array came from the bench.
     - wrong figure
     - Transient benches bias from the real reference or from fixed sources, and fail
       when a bias or gate node leaves the rails (5).
     - ``benches/probe_array_tran.sp`` holds the bias by fixed sources set from the
       servos' operating point, and ``python -m wangle.probe`` stops a transient when a
       guarded node passes 0.1 V beyond a rail, then fails naming the condition. Tests in
       ``tests/test_probe.py`` drive ideal decks just past and just inside each rail. With
       the hold taken out, the real bench fails at about 29 ns (vbp below -0.1 V). The im3
       bench biases from ``ngc_bias`` and the bench's rref, stops a transient when an
       output, a virtual ground, a bias line or a group's coupled gate passes 0.1 V
       beyond a rail, and saves every point from time 0, since ngspice checks a stop
       condition only at saved points. It records such a run as unstable, never as a
       figure (tests in ``tests/test_im3.py``).
   * - DR-17 schematic-level IM3
     - Only the extraction was merged. 63 flat unit instances in the schematic cost about
       17 minutes a transient, and six instances with a subcircuit ``m`` give each group
       one unit's spread.
     - budget
     - One instance per group whose devices carry the group's count in ``mult`` and
       ``m``, matched by LVS to the layout (4.4).
     - ``design/ngc_array/ngc_array.sch`` holds one ngc_unit instance per group with
       ``units`` 1 to 32. ``wangle netlist`` writes each as a subcircuit whose counts are the
       group's (ngc_unit_32 holds pair_m = 96), and signoff's lvs matches it to the layout.
       The array probe runs 12 us on the schematic netlist in 7.4 to 8.0 s on one core.
   * - DR-18 the IM3 optimum above the conductance null
     - A two-tone probe of the bbtia schematic put the lowest IM3 1.5 to 2 codes above the
       array's null measured at VGND. With the extracted nulls of 31.08 to 32.17 the same
       offset puts the optimum at 32.6 to 34, outside im3_code's 33.1 at ss_cold.
     - blocks sign-off
     - The bench prints the optimum, the in-phase nulls of both products and the
       conductance null. The cause is found, the tool predicts the optimum, and the design
       is centred on it. null_mismatch keeps its limits (5).
     - Found: the cause is the array's own third-order current, which the loop sends
       through R_F, against the amplifier's distortion driven through the net conductance
       at VGND (the im3 bench's description, section on the optimum). With the array
       replaced by a linear conductance the in-phase IM3 at tt changes sign at 29.52, on
       the conductance null of 29.53. ``wangle size`` predicts the optimum at every corner
       (``wangle/intermod.py``), 0.77 below to 1.30 codes above the schematic's in-phase
       nulls (table below). The two products null within 0.1 code of each other at 0.4 V
       and at 0.2 V a tone. Open for the centring. With the drawn array and bias the row
       fails at ss_cold, ff_cold and sf. The tool predicts the drawn block's optimum at
       35.37 at ff_cold and 34.58 at sf, and at 32.79 at ss_cold, which passes where the
       drawn parts fail. rref can lower the extracted null by about 0.75 code before fs's
       lowest mismatch sample leaves null_mismatch, and a faster
       amplifier (GBW 350 MHz) moves the predicted ff_cold optimum only to 34.99 while the
       phase margin falls to 49.7 deg. The array's pair must be made more linear. The
       offset goes about as the square of the pair's gm/ID, and ``wangle size`` picks the
       least tail current, which puts gm/ID at 22, the top of its range. With gm/ID at most
       16 the unit needs 34.3 uA at ss_hot against its 31.7 uA share of the array's 2.0 mA,
       and at most 13 leaves g_u beyond the tables' reach at ss_hot (``wangle size`` with
       the range cut, runs of 2026-12-20). A more linear pair therefore needs a larger
       current share for the array, within idd's 5 mA, and a redrawn ngc_unit (pending row
       ``rxtile:spec:im3_code``).
   * - DR-19 guards named as the extraction drops them
     - The im3 transients guard bias and gate nodes by their schematic names, and the
       extraction erases every label of bbtia that is not a port, so the guard would void
       the run or guard nothing under the unit-cell fault.
     - blocks sign-off
     - One list of guarded nets shared by the bench and the layout, kept as net names by
       the extraction, and the bench refuses a guard absent from its netlist (5, 7).
     - ``design/bbtia/guard.csv`` holds each guarded net's layout label and schematic path.
       ``mk/pex.mk`` keeps those labels for bbtia (``PEX_KEEP_bbtia``), and ``make pex``
       already fails on a kept label that a layout lacks. The bench takes a net by label
       or by path and refuses one that the netlist lacks (tests in ``tests/test_im3.py`` on
       an extracted-style and a schematic-style netlist, and on the built schematic). Open
       for the labels themselves, which come with bbtia's layout.
   * - DR-20 the floor decides the optimum
     - Codes 31 and 32 differed by 0.2 dB at tt while code 31 moved 2.7 dB between 2 and
       1 ns steps, so the extracted opt_code near 33.1 would be the integration floor's
       choice.
     - blocks sign-off
     - The tool predicts the optimum and the search starts there. Two codes within the
       measured floor report the one farther from M_opt. The half-step run is
       characterisation. The null's spread is narrowed or the offset's cause removed (5).
     - The records move far less than the probe's. The tones rise on a raised cosine, so
       no slow high-pass keeps a switch-on tail, and half the step moves a record's IM3 by
       0.02 dB at tt and 0.005 dB at ss_cold (``make characterise``, run of 2026-12-20)
       and by 0.18 to 0.24 dB at ff_cold (the same runs outside the target). The floor is 0.5 dB, and
       the tie rule reports ss_cold's 33 over 32, which differ by 0.004 dB. Tests hold two
       codes just inside and just past the floor on either side of each row limit. Open for
       the centring (DR-18).
   * - DR-23 C_F within the kit's generator
     - The tool picked one 50 x 50 um cap_mim_m3_1 a side for C_F, and the kit's Magic
       generator draws at most 30 um a side, so C_F as sized cannot be drawn.
     - blocks sign-off
     - The kit catalogue reads the capacitor generator's limits as it reads the MOS bins,
       and C_F is sized as n by n units within them, carried as ``m`` (2, 4.3).
     - ``wangle/kit.py`` reads each MIM generator's side limits from the kit's Magic
       procedures and refuses a side outside them, and C_F, the unit's coupling capacitor
       and the amplifier's C_c and C_b are sized through that check. Tests in
       ``tests/test_kit.py`` hold a side just past and just inside each limit and a
       garbled or missing generator entry, ``tests/test_feedback.py`` the choice of n and
       the side, and ``tests/test_netlist.py`` the multiplier on both capacitors of the
       bbtia netlists. ``wangle size`` now takes 2 by 2 units of 24.5 um, 4.86 pF at
       nominal against 5.03 pF before. The bbtia schematic meets bw and pm at all six
       corners after the change, 9.77 to 17.87 MHz and 51.56 to 55.58 deg (``signoff
       run``, run of 2026-12-20). Open for the drawn capacitor, which comes with bbtia's
       layout.

The IM3 optimum by corner
-------------------------

The schematic's figures come from the im3 bench in ``signoff run`` (run of 2026-12-20).
The extracted null is the nominal run of ``make null`` and its margin the least of the 60
mismatch samples' distances to null_mismatch's 29.5 and 33.5 (run of 2026-12-20). The
offset is the in-phase nulls' mean less the conductance null, and the predicted one
``wangle size``'s. The optimum's margins are to im3_code's 29.1 and 33.1, on the schematic
by opt_code and for the drawn block by the tool's prediction.

.. list-table::
   :header-rows: 1

   * - corner
     - null, extracted
     - null, schematic
     - in-phase nulls
     - offset
     - predicted offset
     - opt_code
     - optimum's margin, schematic
     - optimum's margin, drawn, predicted
     - null's margin, extracted
   * - tt
     - 31.37
     - 29.53
     - 31.38, 31.33
     - 1.82
     - 1.60
     - 31
     - 1.9
     - 0.40
     - 0.99
   * - ss_cold
     - 31.98
     - 30.56
     - 32.52, 32.44
     - 1.92
     - 1.99
     - 33
     - 0.1
     - 0.31
     - -1.88
   * - ss_hot
     - 31.92
     - 30.42
     - 31.69, 31.66
     - 1.26
     - 0.86
     - 32
     - 1.1
     - 1.59
     - 0.68
   * - ff_cold
     - 31.78
     - 29.36
     - 33.08, 32.99
     - 3.67
     - 3.63
     - 33
     - 0.1
     - -2.27
     - 0.70
   * - sf
     - 31.88
     - 30.00
     - 32.26, 32.22
     - 2.24
     - 3.47
     - 32
     - 1.1
     - -1.48
     - 0.70
   * - fs
     - 30.89
     - 29.13
     - 30.66, 30.64
     - 1.52
     - 1.32
     - 31
     - 1.9
     - 0.67
     - 0.55

With the drawn array and bias in place of the schematic's, im3_code fails at ss_cold,
ff_cold and sf. The tool's prediction for the drawn block passes ss_cold, where the drawn
parts fail it, so the positive margin in that column at ss_cold does not hold.

ss_cold's negative null margin comes from the three extracted samples whose operating
point converged only through source stepping (pending row ``wangle:tool:compare``).

Costs on 2 cores
----------------

Measured on 2026-12-19 and 2026-12-20 on this project's machine, with cores limited by
``taskset -c 0,1`` (2 cores) or one ``taskset`` core, in a clean clone running
``.ci/run`` with an empty HOME where the run says so.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - part
     - figure
     - run
   * - the kit's library load per ngspice process (libs.tech/combined, MOS models and an
       op)
     - 0.17 to 0.27 s
     - five runs of one deck, one core
   * - one ngc_unit g_u bench (op, 1 MHz ac, 111-point high-pass sweep, cell off op and
       ac)
     - 0.32 to 0.39 s schematic, 0.36 s extracted
     - ``benches/ngc_unit_gu.sp`` at tt, one core
   * - one ngc_array bench (ten codes, op and 1 MHz ac each)
     - 1.48 to 1.79 s schematic, 1.52 to 1.75 s extracted
     - ``benches/ngc_array_g.sp`` at tt, one core
   * - ``make tables`` (15 runs, 3 devices x 5 processes, 3 temperatures each)
     - 385 s of runs, on 2 workers
     - ``.ci/run``, 2 cores
   * - the parsed copies of the tables that ``make tables`` keeps for the look-ups
       (``python -m wangle.lookup``, 30 CSV files)
     - 5.6 s on 6 workers
     - run of 2026-12-20
   * - ``make netlists layout pex`` for ngc_unit, ngc_array and ngc_bias (flattened,
       merged extraction)
     - 50 to 66 s
     - one make, run of 2026-12-20
   * - ``make wiring`` (read from each cell's merged extraction)
     - 0.17 s ngc_unit, 0.20 s ngc_array
     - one core, run of 2026-12-20
   * - ``wangle size`` (ngc_unit, ngc_bias with its mismatch and corner solves, ota, and
       C_F with the loop's predictions, and the two-tone prediction with its six ngspice
       runs of the output stage), with the parsed tables that ``make tables`` keeps
     - 26.7 s, against 16.2 s before the two-tone prediction and 5 min 12 s before the
       look-ups kept their curves and answers; a run that must parse the 30 CSV files
       itself takes about 20 s more
     - one core, run of 2026-12-20
   * - ``signoff run signoff/rxtile.toml`` whole: DRC, LVS and pex of ngc_unit, ngc_array
       and ngc_bias, the row ``null_mismatch`` (60 samples at tt on the extraction),
       bbtia's seven rows on its schematic at six corners (psrr's 30 samples at tt), the
       faults ``comp_cap_halved`` and ``unit_cell_double_width``
     - DRC 138 s, LVS 114 s, pex 111 s, spec 383 s, faults 367 s
     - ``.ci/run``, 2 cores, run of 2026-12-20
   * - the im3 bench's clean search, one corner: one AC run and 4 or 5 transients of
       8.7 us (tt 4, ss_cold 4, ss_hot 4, ff_cold 5, sf 5, fs 4)
     - 40 to 53 s of transients a corner, 6 to 14 s each; the spec check took 383 s on 2
       cores against 228 s in the run before the bench, so the bench adds about 155 s,
       within the plan's 6 minutes
     - ``.ci/run``, 2 cores, run of 2026-12-20
   * - the unit-cell fault: the rebuild with ``make netlists layout pex`` and the im3 row
       at six corners, 5 or 6 transients a corner (6 at sf)
     - about 346 s of the faults check's 367 s on 2 cores, within the plan's 12 minutes
       for every fault
     - ``.ci/run``, 2 cores, run of 2026-12-20
   * - ``make characterise``: the search at tt and ss_cold and code 0 and the optimum at
       half the step
     - 42 s and 43 s of search transients, and 38 s and 36 s for the two half-step ones
     - one core, run of 2026-12-20
   * - ``make null`` (36 runs: 6 corners, 2 views, 2 values of rref with 30 samples each,
       and a nominal run a corner and view), outside CI
     - 280 s on 4 workers
     - ``wangle null``, run of 2026-12-20 after the re-sizing
   * - one bbtia bench on the schematic by ``signoff sim``, one corner (ac: codes 0 and 31;
       tian: two AC sweeps and a 2 us kick at code 35; noise: codes 0 and 31; op: code 63;
       psrr: 30 mismatch samples at code 31)
     - ac 2.4 to 2.8 s, tian 5.3 to 7.3 s, noise 2.1 to 2.8 s, op 2.2 to 3.5 s, psrr 21.2
       to 29.5 s
     - each at all six corners, ``taskset -c 2,3``, run of 2026-12-20
   * - ``make compare-block`` (psrr at the five corners that ``signoff run`` leaves, the
       tian bench with C_c/2 at six corners, the noise bench at six corners for the
       densities)
     - 59 s on 8 cores, 5 min 6 s of CPU
     - run of 2026-12-20
   * - ``make settle`` (24 stability transients, 8 start-up transients with their AC
       runs), outside CI
     - 52 s on 8 workers, 3 min 48 s of CPU
     - ``wangle settle``, run of 2026-12-20 after the re-sizing
   * - the array probe at code 31, one 1.95 MHz tone of 50 mV through R_O = 180 ohm, an
       ideal gain-100 amplifier holding the virtual grounds, the bias held by fixed
       sources, 2 ns steps
     - 12 us in 9.7 to 10.9 s on the merged extraction, in 7.4 to 8.0 s on the schematic
       netlist; 0.5 us in 36.1 s on the flat extraction
     - ``python -m wangle.probe`` at tt, one core, three runs each (one on the flat)
   * - ``.ci/run`` whole on a clean clone, HOME empty (setup, tables and their parsed
       copies, size, netlists, layout, pex, compare, wiring, sign-off with the im3 bench
       and both faults, compare-block, pytest)
     - 22 min 32 s
     - ``taskset -c 0,1``, run of 2026-12-20

The combined library loads in a quarter of a second, so one process a bench and corner
costs little, and the budget is set by transient length. The merged extraction runs the
array's 12 us in seconds, about 90 times faster than the flat one, inside the plan's 20 s
a transient.
