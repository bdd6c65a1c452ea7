ngc_bias
========

ngc_bias is the constant-gm bias of the negative-conductance array ngc_array. It holds
the pair's gm in each unit in proportion to 1/rref, where rref is a 1% resistor off the
chip, so that the array's step g_u and the null code stay inside their window over
process, supply and temperature. ``wangle size`` sizes it from the gm/ID tables and
writes ``design/ngc_bias/ngc_bias_params.spice`` and ``design/ngc_bias/predicted.csv``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - use
   * - rref
     - inout
     - The reference resistor to vss, off the chip. Its value is the ``rref`` parameter
       of the sizes, a value of the E96 series.
   * - vbn
     - out
     - Gate of every unit's tail.
   * - vbp
     - out
     - Gate of every unit's loads.
   * - vbg
     - out
     - DC level of every unit's coupled gates, through the pseudo-resistors.
   * - ready
     - out
     - Low while the reference starts, high a few microseconds after its current is up.
       While it is low, a tie in every unit holds the coupled gates at vbg. The supply
       has settled by then after a ramp as fast as the settle bench's, 1 us (Results).
       After a slower ramp, ready rises and releases the coupled gates before it has
       settled.
   * - vdd, vss
     - inout
     - Supply.

Operation
---------

The reference is a beta multiplier. XCORE, a diode, and XWIDE, eight times wider with
its source on rref, carry equal currents set by the pfet mirror XMIRROR and XFEED. The
difference of their gate-source voltages stands across rref, so the current is set by
rref and by the devices' gm/ID, and XCORE sits at the pair's inversion level, which makes
the pair's gm track 1/rref.

Three copies carry the current to the array. XTAILFEED feeds eight units' worth of tail
(XTAILCOPY) under eight units' worth of pair (XTAILCASCODE, gate vbg). Its drain is vbn,
so the tail's copy sits at the same drain voltage as the tails in the array, and the
tails' current follows the copy at every corner. XLOADSINK, one unit's tail on vbn,
draws one unit's current from XLOADCOPY, a diode of a unit's two loads, which makes vbp.
Its drain sits at vbp rather than at the tails' drain voltage. That moves the loads'
current against the pair's, by up to 6% at fs in the tool's prediction, but leaves g_u
alone, and a cascode there would take the headroom that the tails need at ss_cold.
XGATESINK feeds the low-overdrive diode XGATEBIAS, which XGATEFEED mirrors into the diode
XGATECOPY to make vbg. XGATECOPY's width sets the pair's source voltage, and the tool
picks it for the most headroom at the worst corner.

The start-up senses the reference through XSENSE, a few fingers of the mirror, against
the weak sink XSINK. With no current in the reference, ``up`` is low, ``kick`` is high
and XSTART pulls the mirror's gate down. Once ``up`` is high, XCHARGE charges the MOS
capacitor XHOLD through a small current, and two inverters turn the ramp into ready.

XCOMP, a pfet MOS capacitor on the mirror's gate, keeps the loop stable with capacitance
on rref.

Results
-------

The table holds the tool's prediction for the drawn cells beside the extraction of
ngc_bias and ngc_array together, without mismatch. The predictions come from
``wangle size`` and the measurements from ``make null``, both of the run of 2026-12-20
that followed the wiring read from Magic's extraction. The null's window is 29.5 to 33.5,
and the step's budget is 0.191 to 0.207 mS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - step predicted (mS)
     - step extracted (mS)
     - null predicted
     - null extracted
     - supply at code 63 predicted (mA)
     - supply at code 63 extracted (mA)
   * - tt
     - 0.1994
     - 0.1983
     - 31.20
     - 31.37
     - 1.654
     - 1.700
   * - ss_cold
     - 0.1930
     - 0.1927
     - 31.92
     - 31.98
     - 1.323
     - 1.352
   * - ss_hot
     - 0.1946
     - 0.1921
     - 31.51
     - 31.92
     - 1.858
     - 1.879
   * - ff_cold
     - 0.2008
     - 0.1998
     - 31.61
     - 31.78
     - 1.422
     - 1.513
   * - sf
     - 0.1964
     - 0.1952
     - 31.68
     - 31.88
     - 1.624
     - 1.638
   * - fs
     - 0.2018
     - 0.2014
     - 30.83
     - 30.89
     - 1.680
     - 1.513

Over 30 fixed-seed mismatch samples with rref at -1% and at +1%, 357 of the 360 extracted
samples hold the null inside its window. The three that do not are at ss_cold, at 34.55,
35.17 and 35.38, and each of their operating points converged only through source
stepping. The other samples there reach 32.99 at most. Those three widen the measured
spread at ss_cold to 2.5% within each rref, against the 1.3% the tool predicts from the
shared devices alone, and the spread at the other corners is 0.85% to 1.16%. The
schematic's g_u is 4% to 8% above the drawn cell's, since the schematic has no wiring on
the coupled gates, so its nulls sit lower and 116 of its 360 samples fall below 29.5.

The reference is stable with 0, 10 and 50 pF on rref at every corner. After a step of the
code from 0 to 63 and after a 5 uA pulse drawn from rref it settles into 0.1% within
0.35 us, with no ringing left (report ``settle-ngc_bias.md``, run of 2026-12-20).

After the supply rises from 0 V to VDD in 1 us at ss_cold, the settle bench's ramp, ready
rises at 8.56 us on the extraction, and 20 us after the ramp's start the step at code 31
is within 0.1% of its settled value. These start-up figures hold for that ramp or a
faster one. After a slower ramp, ready rises and the ties release the coupled gates while
the supply is still rising. The gates keep their charge and return only through the
pseudo-resistors, whose time constant reaches 0.4 s (the same report, Start-up). Until
they recover, the supply current and the IM3 improvement stay off the tables. The
recovery takes far longer than the start-up and is longest at the cold corners.

After the group of 32 is enabled at ss_cold (code 31 to 63), the extracted step is 0.1%
below its settled value 20 us later, at 0.1925 mS. The enable lines and the pair's source
run past both coupled gates of a unit alike, so the kick they give the gates is common
mode. At tt the schematic's step is 5.0% to 5.1% above 0.2 mS, settled and at 20 us
alike, which is the schematic's offset above.
