The amplifier ota and the block bbtia
=====================================

Design
------

``ota`` is the fully differential amplifier of ``bbtia``. Its input stage is a pair of
native devices (nfet_03v3_nvt, L 0.9 um) on a tail, loaded by pfet current sources. The
native pair is the input that fits under the virtual grounds at 0.57 V at ss_cold, where
an lvt pair's gate-source drop leaves no room for its tail.

The output stage is class AB. Each output has an nfet whose gate is the first stage's
output (o1) and a pfet whose gate is coupled to o1 by a MIM capacitor and held at the
bias node ``outg`` through a pfet at VGS = 0, the same pseudo-resistor as the array's.
The pfet's quiescent current is a copy of ``outg``'s branch, and the nfet carries the
same current. A Miller capacitor runs from each output to its o1.

The output common mode is sensed by two res_high_po resistors and compared with VDD/2
from a res_high_po divider. A second native pair makes the comparison. Its sense side
drains to vdd, and its reference side drains in two halves into o1p and o1n, so that it
moves both first-stage outputs together. The first-stage loads are sized so that the
reference side carries about half of its tail at every corner.

Every tail and copy is a finger of the array unit's tail on ``vbn`` from ``ngc_bias``,
so the amplifier's currents follow the constant-gm reference.

``bbtia`` joins ``ngc_bias``, ``ngc_array`` and ``ota``, with R_F (res_high_po) and C_F
(cap_mim_m3_1) from each virtual ground to its feedback pin. C_F's top plate is on the
virtual ground.

The tool predicts the highest code at which the closed loop is stable, ``stable_max`` of
``wangle size`` (run of 2026-12-20). It is 54 at tt, ss_hot, sf and fs, 57 at ff_cold and
58 at ss_cold, so codes 0 to 54 are for use at every corner. Above the null the net
conductance at the virtual grounds is negative, and the loop's margin falls as the code
rises. Code 63 oscillates at tt and at ss_cold and serves only as a DC operating point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - use
   * - bbtia
     - ``vinp vinn``
     - virtual grounds, driven through R_O by the bench or the tile
   * - bbtia
     - ``voutp voutn``
     - amplifier outputs, unloaded in every bench; 5 pF from each output to ground fails
       the pm row
   * - bbtia
     - ``vfbp vfbn``
     - far ends of R_F and C_F, joined to ``voutp voutn`` outside the block
   * - bbtia
     - ``b0`` to ``b5``
     - array code, 1.2 V CMOS
   * - bbtia
     - ``rref``
     - reference resistor of the bias, the bench's 1% resistor to ground
   * - ota
     - ``vinp vinn voutp voutn``
     - inputs and outputs; a rise of ``vinp`` moves ``voutp`` down
   * - ota
     - ``vbn``
     - tail gate from ``ngc_bias``
   * - ota
     - ``ready``
     - from ``ngc_bias``; while it is low, two tie pfets hold the coupled gates at ``outg``
   * - both
     - ``vdd vss``
     - supply

Sizing
------

``wangle size`` sizes the amplifier in ``wangle/ota.py`` and the feedback capacitor in
``wangle/feedback.py`` after the unit, the array and the bias.

The pair is sized at gm/ID 12 at tt for a unity-gain frequency gm1/(2 pi C_c) of 250 MHz
with C_c of 0.65 pF, and its tail is the nearest even count of tail fingers. The output
devices are sized for 500 uA each at tt, the nfet at gm/ID 12 and the pfet at gm/ID 10.
The coupling capacitor is four times the output pfet's gate capacitance. The loads' count
is the one that keeps the common-mode pair nearest balance over the six corners, each
current taken at its own drain voltage from the tables.

The tool solves each corner's operating point on the bias's ``vbn`` and checks seven
stacks (tail, pair, load, common-mode tail and pair, and both output devices at VDD/2)
for headroom beyond vdsat and 50 mV. It refuses an amplifier whose common-mode pair sits
80% or more off balance at any corner.

The loop is predicted from a half-circuit model whose three nodes are the virtual ground,
o1 and the output. It holds the amplifier's small-signal figures from the tables, R_F and
C_F at the corner, R_O, and the array as -M g_u with the units' on and off capacitance.
From it the tool predicts the bandwidth at codes 0 and 31, the phase margin at code 35
with C_c and with C_c/2, the highest stable code, the noise at 1 MHz at codes 0 and 31,
and the PSRR at code 31. C_F is n by n equal square units in parallel, which the schematic
carries as the multiplier ``capacitor_m`` of one cap_mim_m3_1. The tool takes the least n
whose units stay within the 30 um side that the kit's Magic generator draws, then the
largest unit side on a 0.5 um grid whose least bandwidth over the corners is 20% above
8 MHz, which leaves room for the capacitance that the layout adds at the virtual grounds.

The PSRR prediction counts the mismatch at 2.04 sigma, the worst of 30 samples, of three
paths. The supply moves the array's loads and the first-stage loads through their output
conductance, since their gates follow vdd, and the output pfets through their gm, since
their gates follow o1 instead.

Benches
-------

Each bench instantiates ``bbtia`` and joins ``vfbp vfbn`` to ``voutp voutn``, except the
tian bench, which probes between them. No bench loads ``voutp`` or ``voutn``, so every
figure is that of unloaded outputs. A load moves the output pole down and takes phase
margin at code 35, and 5 pF from each output to ground puts it under the pm row's 45 deg.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - method
   * - ``benches/bbtia_ac.sp``
     - ``bw_mhz``
     - -3 dB against the gain at 100 kHz, the lower of codes 0 and 31
   * - ``benches/bbtia_tian.sp`` with ``benches/tian.py``
     - ``pm_deg``
     - differential Tian probe at code 35, 180 deg plus the phase at the last unity
       crossing, wrapped; T at 100 kHz must be negative, and a current kick must decay
   * - ``benches/bbtia_noise.sp``
     - ``penalty_db``
     - input-referred noise at 1 MHz, code 31 over code 0, R_O noisy
   * - ``benches/bbtia_psrr.sp``
     - ``psrr_db``
     - source gain over supply gain at 1 MHz, code 31
   * - ``benches/bbtia_op.sp``
     - ``idd_ma``
     - supply current at the DC operating point of code 63

The array's high-pass corner lies below 10 kHz, so at true DC the array adds nothing and
T is positive at code 35. The tian bench therefore reads T's sign at 100 kHz.

Results
-------

The schematic's figures come from ``signoff run signoff/rxtile.toml`` of 2026-12-20 with
C_F of 2 by 2 units and, for psrr away from tt and for pm with C_c/2, from
``make compare-block`` of the same day (``reports/compare-bbtia.md``). Each cell gives
the schematic's figure and, after the slash, the tool's prediction. psrr is the least of
30 mismatch samples.

Every bench starts from the DC operating point, and the figures hold after a supply ramp
as fast as the settle bench's, from 0 V to VDD in 1 us. After a slower ramp ``ready``
releases the array's coupled gates and the output pfets' coupled gates ``qp`` and ``qn``
before the supply has settled. The supply current and the IM3 improvement then stay off
the tables until those gates recover through the pseudo-resistors, far later than the
start-up and latest at the cold corners (ngc_bias, Results).

.. list-table::
   :header-rows: 1

   * - corner
     - bw (MHz)
     - pm (deg)
     - pm with C_c/2 (deg)
     - penalty (dB)
     - psrr (dB)
     - idd (mA)
   * - tt
     - 12.84 / 12.80
     - 52.18 / 51.83
     - 45.20 / 43.86
     - -9.02 / -9.07
     - 57.35 / 56.81
     - 3.19 / 3.11
   * - ss_cold
     - 10.56 / 10.51
     - 55.58 / 54.68
     - 46.59 / 45.17
     - -8.92 / -8.81
     - 58.61 / 57.55
     - 2.39 / 2.34
   * - ss_hot
     - 9.77 / 9.79
     - 54.45 / 53.55
     - 47.08 / 45.33
     - -9.27 / -9.13
     - 61.94 / 57.97
     - 3.44 / 3.40
   * - ff_cold
     - 17.87 / 17.86
     - 52.31 / 52.28
     - 45.27 / 44.10
     - -8.94 / -8.96
     - 54.97 / 55.48
     - 2.92 / 2.77
   * - sf
     - 13.00 / 13.15
     - 52.58 / 52.02
     - 45.65 / 44.03
     - -9.09 / -8.69
     - 57.20 / 56.80
     - 2.97 / 2.93
   * - fs
     - 12.88 / 12.80
     - 51.56 / 53.65
     - 44.90 / 45.19
     - -8.15 / -8.97
     - 55.97 / 56.81
     - 3.21 / 3.31

The idd column is the current of code 63's DC operating point, which is unstable at tt
and at ss_cold.

Every row holds at every corner on the schematic. With the Miller capacitors halved the
phase margin falls to 44.90 deg at fs and stays at 45.2 deg or more at the other corners,
so that planted fault fails the pm row on the schematic at fs alone. The prediction is 1.2
to 1.7 deg lower at five corners, which puts tt, ff_cold and sf just under 45 deg, and
0.3 deg higher at fs, where it misses the fault.

The noise penalty is negative because the amplifier's own input noise dominates at code 0.
The schematic reads 10.5 to 14.3 nV/rtHz there against 2.2 to 2.7 nV/rtHz for R_O alone,
and 3.7 to 5.0 nV/rtHz at code 31, where the array cancels most of the conductance at the
virtual ground and the amplifier's noise gain falls (``reports/compare-bbtia.md``).

The tool predicts an output swing of 0.343 V at ss_hot and 0.366 V at fs from each
output device's vdsat and 50 mV. That is less than the 0.4 V peak that the two-tone
drive asks of each output, and the im3 bench will measure it.
