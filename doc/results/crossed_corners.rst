===============
Crossed corners
===============

1. Crossings
============

Sauts is signed off at three locked corners, tt, slow_cold and fast_hot, in
which the MOS, bipolar and passive corners move together with the supply and
the temperature. The specification's ranges of −40 to 125 °C and 3.0 to 3.6 V
also allow them to cross. Each block's shortest bench was therefore run once
at the crossings below, outside CI, from ``benches/crossed.toml``. That file
holds the library, solver options and benches of ``signoff/sauts.toml`` with
corners of its own, and it does not include the locked limits. The locked
corners are unchanged. VDDD follows the MOS corner as in the locked corners,
1.08 V with ss and 1.32 V with ff. The runs used the circuits and benches of
commit 5ebe707, with every block as a schematic. The file now names the
drawn core as the macro's configuration does, so a rerun simulates the core's
extraction and the wire loads added since.

The table below defines the crossings and the hazard that each one aims at.

.. list-table::
   :header-rows: 1
   :widths: 14 6 7 9 9 9 46

   * - Crossing
     - MOS
     - VDDA
     - Temperature
     - rppd, MIM
     - npn13G2
     - Hazard
   * - ss_cold_high
     - ss
     - 3.6 V
     - −40 °C
     - wcs
     - wcs
     - slow_cold at the high supply. level_up sees its widest supply ratio
       (3.6 V against 1.08 V), and the slowest devices see the most drain
       voltage.
   * - ff_hot_low
     - ff
     - 3.0 V
     - 125 °C
     - bcs
     - bcs
     - fast_hot at the low supply, where the most leakage meets the least
       headroom.
   * - ff_rc_wcs
     - ff
     - 3.6 V
     - −40 °C
     - wcs
     - bcs
     - The least bias current (R_B high and kT/q low) in the fastest
       transistors, with the largest compensation and load capacitors.
   * - ff_rc_wcs_hot
     - ff
     - 3.6 V
     - 125 °C
     - wcs
     - bcs
     - The same pairing at its hot end, where leakage is highest against the
       least bias current. It was the first choice of end and is kept.
   * - ss_rc_bcs
     - ss
     - 3.0 V
     - −40 °C
     - bcs
     - wcs
     - The most bias current (R_B low) in the slowest MOS, with the highest
       VBE and the lowest supply, so the least headroom, and the smallest
       Miller capacitors.

In the passive crossings the bipolars stay with the MOS, so rppd and MIM
stand alone against every transistor. The end of each passive crossing was
first chosen by its hazard and then checked with the start-up, comparator,
level-shift and stability benches at the other three ends of temperature and
supply. The hot end first chosen for fast MOS with wcs passives gave nothing
that fast_hot does not, because the leakage and test-mode figures do not
depend on the passives (68.5 pA and +2.06 °C at both). The cold end gave the
least phase margin and the comparator's wrong decision, so ff_rc_wcs sits
there.

The table below gives those checks. Every start-up was within 0.1 µs and
every safe state of level_up below 0.4 µV, so they are left out.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 48

   * - Pairing
     - End
     - Least phase margin
     - Comparator
   * - ff, wcs passives
     - −40 °C, 3.0 V
     - 48.85° (vcm buffer)
     - bs powers up high, so the bench reads a delay of 10 µs, with every
       decision right (section 4.2)
   * - ff, wcs passives
     - −40 °C, 3.6 V
     - 48.90° (vcm buffer)
     - one wrong decision (section 4.1), chosen as ff_rc_wcs
   * - ff, wcs passives
     - 125 °C, 3.0 V
     - 53.71° (vb0 buffer)
     - 2.41 ns, no wrong decision
   * - ff, wcs passives
     - 125 °C, 3.6 V
     - 53.60° (vb0 buffer)
     - 1.94 ns, no wrong decision (ff_rc_wcs_hot)
   * - ss, bcs passives
     - −40 °C, 3.0 V
     - 48.20° (vcm buffer)
     - 1.98 ns, no wrong decision, chosen as ss_rc_bcs
   * - ss, bcs passives
     - −40 °C, 3.6 V
     - 48.24° (vcm buffer)
     - bs powers up high, as at ff and 3.0 V (section 4.2)
   * - ss, bcs passives
     - 125 °C, 3.0 V
     - 51.04° (vb0 buffer)
     - 3.01 ns, no wrong decision
   * - ss, bcs passives
     - 125 °C, 3.6 V
     - 50.92° (vb0 buffer)
     - 2.32 ns, no wrong decision

2. Blocks and benches
=====================

Every analog block is reached by at least one bench that runs in minutes, as
the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Block
     - Benches
   * - bias_ref
     - startup, and as the bias of stability, offset, comparator, curvature,
       supply and startup_macro
   * - dvbe_core, dem_switch, chop_amp
     - offset, stability, curvature, supply
   * - trim_ladder, vbe_amp
     - stability, curvature, supply
   * - vcm_buffer
     - stability, offset, comparator
   * - ota
     - stability (both integrators with their capacitors)
   * - current_steer, sc_network
     - stability, curvature, supply and offset in static states only
   * - comparator, level_down
     - comparator
   * - level_up, level_static
     - level_shift, and level_up in comparator, leakage and test_mode
   * - test_switch
     - leakage, test_mode

Two benches were not run. The system bench, one whole conversion, takes 75 to
80 CPU minutes at each corner, so the switching of current_steer and
sc_network, the OTAs in switched integrators and the comparator inside the
modulator are covered by the locked corners alone. No shorter bench switches
the steering or the capacitors. The logic bench has no analog corner.

3. Results
==========

The table below gives every figure of the benches at each crossing, judged
against the locked row or the project's own row of the same figure. The
curvature and supply rows are set at tt and the leakage row at fast_hot, so at
the crossings they are held to the same limit as a check and bind nothing.
The offset bench ran without mismatch (``--samples 0``), so its figure is the
systematic residual alone and not the row's 3σ. The curvature bench sets the
temperature itself and the supply bench the supply, so the two ff_rc_wcs runs
of curvature, which differ only in temperature, agree exactly.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 14 14 12

   * - Figure (row)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_rc_wcs
     - ff_rc_wcs_hot
     - ss_rc_bcs
   * - Least phase margin of 9 loops (stability)
     - ≥ 45°
     - 48.70° vcm buffer, met
     - 51.55° vb0 buffer, met
     - 48.90° vcm buffer, met
     - 53.60° vb0 buffer, met
     - 48.20° vcm buffer, met
   * - bias_ref start-up, 1 µs and 1 ms ramps (startup)
     - ≤ 100 µs
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
   * - Systematic residual offset (amp_offset)
     - ±30 µV
     - −0.01 µV, met
     - +0.43 µV, met
     - −0.33 µV, met
     - −0.39 µV, met
     - +0.81 µV, met
   * - Off-switch leakage (test_leakage)
     - ≤ 0.05%
     - 0.0000011%, met
     - 0.0127% (63.4 pA), met
     - 0.0000006%, met
     - 0.0137% (68.5 pA), met
     - 0.0000006%, met
   * - Supply sensitivity (supply_sensitivity)
     - ≤ 0.5 °C/V
     - 0.071 °C/V, met
     - 0.116 °C/V, met
     - 0.074 °C/V, met
     - 0.115 °C/V, met
     - 0.071 °C/V, met
   * - Residual curvature after the 25 °C trim (curvature)
     - ≤ 0.4 °C
     - 0.037 °C, code 18, met
     - 0.089 °C, code 41, met
     - 0.095 °C, code 54, met
     - 0.095 °C, code 54, met
     - 0.068 °C, code 5, met
   * - Longest decision (comparator_delay)
     - ≤ 5 ns
     - 1.53 ns, met
     - 2.43 ns, met
     - no figure, the measures of the third and fourth edges failed: unmet
     - 1.94 ns, met
     - 1.98 ns, met
   * - Wrong decisions (comparator_decisions)
     - 0
     - 0, met
     - 0, met
     - 1, unmet
     - 0, met
     - 0, met
   * - Highest safe output of level_up (level_up_safe_state)
     - ≤ 0.3 V
     - 6.9 nV, met
     - 0.31 µV, met
     - 8.2 nV, met
     - 0.32 µV, met
     - 6.2 nV, met
   * - Q_CAL temperature error (test_mode_temperature)
     - ±0.5 °C
     - +0.66 °C, unmet
     - +1.51 °C, unmet
     - +0.71 °C, unmet
     - +2.06 °C, unmet
     - +0.28 °C, met
   * - Whole-macro start-up and the test pins (startup_macro, qcal_reverse_vbe,
       test_switch_power_up)
     - see the rows
     - stopped at 0.48 µs, no figure
     - stopped at 601 µs, no figure
     - stopped at 0.40 µs, no figure
     - stopped at 480 µs, no figure
     - stopped at 0.58 µs, no figure
   * - level_up delay, rise and fall (no row)
     -
     - 0.92, 1.11 ns
     - 0.71, 1.36 ns
     - 0.47, 0.74 ns
     - 0.65, 1.16 ns
     - 0.90, 1.22 ns

The locked corners gave 48.7° of least margin (slow_cold), 0.0137% of leakage
(fast_hot), 1.80 to 1.96 ns for the comparator and +0.28 to +2.06 °C for Q_CAL.
No crossing gives a phase margin below 48°. The trim codes show the one margin
that the crossings eat into. With the bipolars and the passives on opposite
ends, the 25 °C trim needs code 5 at ss_rc_bcs and code 54 at ff_rc_wcs, so
5 and 9 codes (about 0.5 and 0.9 °C) of the 6-bit range are left for
mismatch. A shift of R_B by the rppd corner moves the bias of Q1, Q2 and Q3
and with it VBE by about 5 mV, and ff_hot_low, with the bipolars at the same
end but bcs passives, needs only code 41.

4. Failures and solver stops
============================

4.1 Comparator decision at ff_rc_wcs
------------------------------------

At ff_rc_wcs the comparator bench kept bs high at the second strobe, whose
input (o2 1 mV above VCM) calls for bs low. The measures of the third and
fourth bs edges then found nothing, so the run printed no figure. The
preamplifier gave about 4.7 mV between pa and pb, as at every other corner,
and the same bench decided the fourth strobe, with the same input, correctly.
At the failing strobe la and lb stood together at 0.79 V 1 ns after the
strobe edge, so the solver had stepped over the start of the regeneration
and gear had damped the unstable mode, as noted in design notes 1.9. The
bench's maximum step is 0.5 µs.

A copy of the bench with a 50 ns maximum step decided all four strobes right
at every crossing and locked corner, as the table below shows. The same step
also carries the bench through tt at −40 °C, where the 0.5 µs step stops with
"Timestep too small" on bias_ref's QA at the second strobe. The bench has
held its step to 50 ns since commit 9b2c23f, and the circuit needed no
change. With the step of 0.5 µs, both failures come back with these
commands:

::

    signoff sim benches/crossed.toml comparator --corner ff_rc_wcs
    signoff sim benches/crossed.toml comparator --corner tt --at temp=-40

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - 0.5 µs maximum step (bench)
     - 50 ns maximum step
   * - ff_rc_wcs
     - 1 wrong decision
     - 1.25 ns, 0 wrong, 7.8 s
   * - tt at −40 °C
     - stopped at 18 µs on bias_ref's QA
     - 1.51 ns, 0 wrong, 9.5 s
   * - ss_cold_high, ff_hot_low, ff_rc_wcs_hot, ss_rc_bcs
     - 1.53, 2.43, 1.94 and 1.98 ns
     - the same, 5.5 to 12.8 s
   * - tt, slow_cold, fast_hot
     - 1.80, 1.96 and 1.94 ns
     - the same, 6.1 to 9.0 s

4.2 Comparator power-up state
-----------------------------

At ss and bcs passives at −40 °C and 3.6 V, and at ff and wcs passives at
−40 °C and 3.0 V, the operating point puts bs high. The bench counts bs edges
from 7 µs and assumes that bs starts low, so the first high decision makes
no edge and every delay reads one strobe period (10 µs). Every decision was
right, and the SR latch held both states between strobes. Neither end is one
of the crossings. The proposed mend is a first strobe at a known input ahead
of the four measured ones in ``benches/comparator.sp``. A ``.nodeset`` of bs
did not move the operating point. Both cases come back with these commands:

::

    signoff sim benches/crossed.toml comparator --corner ss_rc_bcs --at vdd=3.6
    signoff sim benches/crossed.toml comparator --corner ff_rc_wcs --at vdd=3.0

4.3 Whole-macro start-up
------------------------

The startup_macro bench stopped with "Timestep too small" at every crossing,
as at the locked corners (signoff/pending, design notes 2.3), so its three
rows have no figure. ``signoff sim benches/crossed.toml startup_macro
--corner CROSSING`` repeats each stop. The table below gives the stops.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Crossing
     - Stop
     - Device named
   * - ss_cold_high
     - 0.48 µs
     - bias_ref's QA, 1 µs ramp
   * - ff_hot_low
     - 601 µs
     - Q1 of dvbe_core, 1 µs ramp, while the 1 ms ramp is at 1.8 V
   * - ff_rc_wcs
     - 0.40 µs
     - bias_ref's QA, 1 µs ramp
   * - ff_rc_wcs_hot
     - 480 µs
     - bias_ref's QA, 1 ms ramp at 1.7 V
   * - ss_rc_bcs
     - 0.58 µs
     - bias_ref's QA, 1 µs ramp

At ff and 125 °C the 1 µs ramp passes and the run gets far into the 1 ms
ramp. Those two partial runs print test_switch_closed = 1 for the 1 ms ramp.
A rerun of the ff_hot_low deck with the test line written out shows that it
comes from the measure and not from the switch. At 44 µs VDDA was 132 mV and
test 112 mV, which is above half of VDDA but far below any threshold, and
once VDDA passed 0.5 V test stayed below 0.01 mV. The measure should hold
test against half of VDDA only above about 1 V of VDDA, or against the
switch's threshold.

4.4 Test-mode temperature
-------------------------

The test-mode row is missed at every crossing but ss_rc_bcs, as at tt and
fast_hot (signoff/pending, design notes 4.1), and ``signoff sim
benches/crossed.toml test_mode --corner CROSSING`` repeats each figure. Two
causes were found on copies of the bench.

The first is in the evaluation, which takes the slope of V against ln I as
n(T)·kT/q. The npn13G2 card has a reverse Early voltage VER of 5.3 V, so the
base-emitter depletion charge raises qb as VBE rises, and the slope is
larger by the factor 1/(1 − n·kT/q·(1 − VBE/PE)^(−ME)/(VER·q1)), about 0.5%
at 25 °C. Q_CAL forced directly, with no switch, reads +1.47 °C at tt,
+0.91 °C at slow_cold and +2.65 °C at fast_hot with the present evaluation.
Self-heating is not the cause (the same with selft=0). With the card's
factor in the evaluation (PE = 0.92 V, ME = 0.12, VER = 5.3 V, VBE from the
3 µA point less the fitted series drop) the bare transistor reads −0.02 to
+0.12 °C at every corner and crossing.

The second is the collector-base switch path. Its resistance rises with
current (951, 963 and 980 Ω at 1, 3 and 10 µA at tt, against 784 Ω flat in
the emitter path), and the fit's linear term cannot take that. With the
corrected evaluation the present switch reads −0.21 to −1.01 °C. Wider
XMNB1 and XMNB2 cut this part nearly in proportion, and leakage rises with
their junctions, as the table below shows (corrected evaluation in every
column).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - XMNB1, XMNB2 4 µm (now)
     - 8 µm
     - 16 µm
   * - Q_CAL error, worst of 3 locked corners and 5 crossings
     - −1.01 °C (ff_hot_low)
     - −0.44 °C (ff_hot_low)
     - −0.19 °C (slow_cold)
   * - Q_CAL error at tt
     - −0.51 °C
     - −0.25 °C
     - −0.13 °C
   * - test_leakage at fast_hot
     - 0.0137%
     - 0.0240%
     - 0.0454%

The proposed mend is the card's factor in the evaluation of
``benches/test_mode.sp`` with XMNB1 and XMNB2 at 8 µm (w=8u l=0.5u,
as=ad=2.32p, ps=pd=16.58u), which meets ±0.5 °C everywhere and keeps the
leakage at half its row, though above the plan's 0.02% share. Widening only
the inner device to 16 µm left −0.58 °C at ff_hot_low and still raised the
leakage to 0.029%, because the middle node's junction leaks to the pin
through the outer device.

5. Reproduction
===============

The runs were made in a clone of the project after ``make gates``, two at a
time at most. Each ``signoff sim`` of a bench empties
``build/signoff/crossed.sim.BENCH``, so two runs of the same bench must not
run side by side. The commands are:

::

    signoff sim benches/crossed.toml BENCH --corner CROSSING
    signoff sim benches/crossed.toml offset --corner CROSSING --samples 0
    signoff sim benches/crossed.toml stability --corner ff_rc_wcs --at temp=125 --at vdd=3.0

The second form was used for the offset bench, and the third, with each
bench and end, for the checks of section 1.

The trials of section 4 were copies of a bench run with ``signoff sim``
from a copy of the configuration, or copies of the deck that ``signoff sim``
leaves in ``build/signoff/crossed.sim.BENCH/spec/BENCH/CROSSING``, rerun
with ``ngspice -b`` after the one change named.

The table below gives the wall time of each run in seconds, on a machine
loaded by other work. The CPU time of each run over 5 s was within 16% of it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Bench
     - ss_cold_high
     - ff_hot_low
     - ff_rc_wcs
     - ff_rc_wcs_hot
     - ss_rc_bcs
   * - startup
     - 30
     - 6
     - 22
     - 6
     - 32
   * - stability
     - 226
     - 144
     - 201
     - 179
     - 261
   * - offset
     - 269
     - 175
     - 262
     - 240
     - 337
   * - leakage, test_mode, level_shift
     - 2, 2, 4
     - 2, 2, 3
     - 2, 2, 3
     - 2, 2, 3
     - 2, 2, 4
   * - comparator
     - 18
     - 12
     - 10
     - 9
     - 14
   * - supply
     - 174
     - 166
     - 126
     - 107
     - 130
   * - curvature
     - 1076
     - 954
     - 870
     - 855
     - 823
   * - startup_macro
     - 60
     - 120
     - 33
     - 79
     - 47
