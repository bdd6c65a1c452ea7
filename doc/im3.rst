The two-tone bench im3
======================

Design
------

``im3`` measures the two rows that prove the tool on ``bbtia``: ``im3_gain``, the IM3 at
code 0 less the IM3 at code 31, and ``im3_code``, the integer code of the lowest IM3. It
is a signoff ``command`` bench for cell bbtia (``python3 -m wangle.im3``), and the same
code runs outside signoff as ``wangle im3 specs/bbtia.toml --corner C``. R_O, R_F and the
tone plan come from the spec file it is given, so a change of R_O there reruns the same
search.

The drive is two equal tones at f1 and f2 of the spec file (1.95 and 2.10 MHz), each set
for the plan's amplitude at the output (0.4 V peak differential) from the block's own
closed-loop gain at the code and corner. The bench's circuit is the one of the other bbtia
benches: the differential source behind R_O on each virtual ground, vfbp and vfbn joined
to the outputs, rref to ground through the bench's resistor.

Operation
---------

At each corner the bench does the following.

1. One AC run gives the admittance at VGND at codes 0 and 31, with R_F and C_F ended at
   AC ground and the loop closed at DC through inductors. The conductance null is where
   the line through the two codes' conductance crosses zero. An AC run cannot oscillate,
   so the estimate holds even when code 31 is unstable.
2. The search starts at that null plus the tool's predicted offset of the IM3 optimum
   from the null (``opt_code`` less ``null_code`` in ``design/bbtia/predicted.csv``). The
   offset is scaled by the measured null over the predicted one, since the array's cubic
   and its conductance step scale together with the units' size.
3. Transients run at the two integer codes beside the start. The search widens by one
   code while the lowest IM3 lies at the edge of the codes simulated.
4. Codes 0 and 31 are the ``im3_gain`` records. A search code that is one of them is not
   run twice.

Each transient first runs an AC analysis at the two tones and sets each source for the
plan's amplitude at the output. The tones then rise on a raised cosine over 1 us, settle
for another 1 us, and one period of the tone spacing (6.67 us) is recorded at 3200
samples. A sine switched on at full amplitude leaves a tail of about 1/(w tau) of itself
in every slow high-pass of the block, the array's coupled gates and the output stage's
floating gates. At fs, code 31, that tail read as a drift of 20 uV in the lower product,
and the raised cosine takes it below 2 uV (runs of 2026-12-20). Tones and products sit on
exact bins of the record. IM3 is the worse of 2f1-f2 and 2f2-f1 in dBc, against the mean of the two tones.

A record is no figure in three cases, and each counts as past the null in the search.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - state
     - when
   * - unstable
     - A guarded node left the rails by more than 0.1 V, and ngspice's ``stop when``
       ended the transient.
   * - not stationary
     - A tone or product of the record differs from the same bin of the window 400
       samples earlier, turned to the same start, by more than 5% of itself and more than
       1e-5 of the tone amplitude.
   * - drive off
     - A tone reached the output more than 2% away from the plan's amplitude.

Every transient guards the outputs, both virtual grounds, the four bias lines (vbn, vbp,
vbg, ready) and one coupled gate of each binary group. The block's nets are one list,
``design/bbtia/guard.csv``, with each net's layout label and its schematic path. ``make
pex`` keeps those labels as net names when bbtia is extracted. The bench takes a net by
its label where the netlist has it and by its path otherwise, and refuses to start a
transient whose guard names a node absent from the netlist. ngspice checks a stop
condition only at saved points, so every point from time 0 is saved.

At most 6 transients run at a corner, clean or faulted. A search that would need a
seventh ends the bench with an error.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - figure
     - meaning
   * - ``opt_code``
     - the code of the lowest IM3, with the tie rule below
   * - ``improvement_db``
     - IM3 at code 0 less IM3 at code 31; printed only when both records are figures
   * - ``im3_code_N_dbc``
     - IM3 of the record at code N, with ``im3_low_code_N_dbc`` and
       ``im3_high_code_N_dbc`` for each product
   * - ``tone_low_code_N_v``, ``tone_high_code_N_v``
     - the tone amplitudes reached at the output
   * - ``drive_low_code_N_v``, ``drive_high_code_N_v``
     - the source amplitudes set from the AC gain
   * - ``in_phase_low_code_N``, ``in_phase_high_code_N``
     - each product's part in phase with a cubic's, v1^2 v2* for the lower product, over
       the tone; positive for y = x + a3 x^3 with a3 > 0
   * - ``null_code_low``, ``null_code_high``
     - the code where each product's in-phase part changes sign, linear between the
       neighbouring codes simulated
   * - ``vgnd_tone_code_N_v``, ``vgnd_im3_code_N_v``
     - the tone and the worse product on the differential VGND
   * - ``null_conductance``, ``search_start``
     - the conductance null from the AC run, and the search's start
   * - ``transients``, ``seconds_code_N``
     - the transients run at the corner and each one's time

When the two lowest IM3 differ by less than the floor of 0.5 dB, the bench prints both
codes and reports the one farther from M_opt as ``opt_code``. The floor can then fail the
row but never pass it. The floor is twice the largest change of a record's IM3 between the
time step and half of it, in the section below.

Accuracy
--------

``make characterise`` runs the search at tt and at ss_cold, whose transients run longest,
and then code 0 and ``opt_code`` again at half the time step. The improvement must agree
within 1 dB between the two steps, or the command fails and the step must be shortened.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - IM3 (dBc)
     - at half the step
     - change (dB)
   * - tt
     - 0
     - -48.71
     - -48.70
     - 0.02
   * - tt
     - 31
     - -73.65
     - -73.62
     - 0.03
   * - ss_cold
     - 0
     - -51.41
     - -51.41
     - 0.00
   * - ss_cold
     - 33
     - -74.48
     - -74.48
     - 0.00

The improvement moves by 0.01 dB at tt and 0.005 dB at ss_cold (``make characterise``, run
of 2026-12-20). The same half-step runs at ff_cold, codes 33 and 34, moved the IM3 by 0.18
and 0.24 dB (runs of 2026-12-20 outside the target), the largest change seen.

Results on the schematic
------------------------

From ``signoff run signoff/rxtile.toml``, run of 2026-12-20, on bbtia's schematic. The
in-phase nulls are ``null_code_low`` and ``null_code_high``.

.. list-table::
   :header-rows: 1

   * - corner
     - conductance null
     - in-phase nulls
     - opt_code
     - IM3 at code 0 (dBc)
     - improvement (dB)
   * - tt
     - 29.53
     - 31.38, 31.33
     - 31
     - -48.71
     - 24.94
   * - ss_cold
     - 30.56
     - 32.52, 32.44
     - 33 (32 ties)
     - -51.41
     - 21.20
   * - ss_hot
     - 30.42
     - 31.69, 31.66
     - 32
     - -41.87
     - 24.68
   * - ff_cold
     - 29.36
     - 33.08, 32.99
     - 33
     - -53.98
     - 19.86
   * - sf
     - 30.00
     - 32.26, 32.22
     - 32
     - -44.28
     - 22.42
   * - fs
     - 29.13
     - 30.66, 30.64
     - 31
     - -46.52
     - 27.63

The optimum and its offset
--------------------------

The IM3 optimum lies 0.9 to 3.7 codes above the conductance null on the schematic. Its
cause is the array's own third-order current. With a linear stand-in for the array, a
conductance equal to the array's measured step from code 0, the in-phase IM3 at tt changes
sign at 29.52, on the conductance null of 29.53.

The two parts of the output's IM3 are these.

* The amplifier's distortion. Most of it comes from the output devices' channel-length
  modulation under the output's swing. To correct it, o1 carries 1.34 mV of IM3 against
  its 63.7 mV tones at tt, code 0, and VGND carries 0.156 mV. That voltage drives a
  current through the net conductance at VGND, which R_F turns into output IM3. This part
  is proportional to the net conductance and changes sign at the null.
* The array's own distortion. Each pair's gate moves k times the opposite VGND, and the
  pair's cubic, with its shared source moving at the even products, puts a third-order
  current on VGND. The loop holds VGND, so that current flows through R_F to the output.
  It does not change sign with the code. It is compressive, so the amplifier's part must
  be of the other sign to cancel it, which happens only above the null.

The optimum lies where the two cancel. The offset grows as the amplifier's part shrinks
against the array's. At 0.2 V a tone at tt the in-phase nulls are 32.31 and 32.24, 0.9
code higher than at 0.4 V, because the output stage's distortion falls faster than a cubic
at the lower swing while the array's falls as a cubic. The two products null within 0.1
code of each other at both amplitudes.

The tool predicts the optimum at every corner (``wangle/intermod.py``). It solves the
half-circuit model at both tones with each tone set for its amplitude at the output, puts
the array pairs' cubic from the gm/ID tables on VGND and the output stage's currents at
the output, and solves the model again at each product. The output stage's currents come
from an ngspice transient of the two output devices alone, driven at o1's and the output's
tones, since a cubic fitted to the tables over their 0.3 V grid of VDS gave a third of the
current at tt. The predicted optimum is where the mean in-phase part changes sign.
``wangle compare --block`` prints it beside the bench's figures. For the drawn block the
tool adds the same offset to the null with the gates' wiring in g_u.
