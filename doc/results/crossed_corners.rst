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
1.08 V with ss and 1.32 V with ff.

This round used the circuits and benches of commit e785604: the drawn core
as its extraction, as in the macro's configuration, and every other block as
a schematic with its wire loads. The supply bench at the five crossings, the
curvature bench at four and the offset bench at ss_rc_bcs were run later,
from commit 231d05b, whose
circuits and benches other than the system bench are those of e785604. The previous round ran the schematics of
commit 5ebe707. Its failures that have since been mended are kept in
section 4.4.

Commit b83b4bb then changed two blocks: trim_ladder (coarse rppd strips with
shorting switches in place of most of the tap tree) and sc_network (60 µm
capacitor units). The benches that hold the new ladder's codes and the
loops, stability, curvature, level_shift (whose load is now a coarse
switch's gate) and startup_macro_slow, were run again at all five
crossings on that commit, and their rows in section 3 give those runs. The
other rows are the runs on e785604 and 231d05b above.

Commit d0a3752 then gave the trim a seventh bit (nominal code 64), made Q3
four units with an extra 1.5 µA from bias_ref and set R2 to 45 units. Only
the curvature bench, which finds the trim code, was run again at the five
crossings on that commit, with ``signoff sim benches/crossed.toml curvature
--corner CROSSING``, and its row in section 3 gives those runs. The other
rows have not been run on the circuits of d0a3752.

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
chosen in the previous round, on the circuits of commit 5ebe707, first by
its hazard and then with the start-up, comparator, level-shift and stability
benches at the other three ends of temperature and supply. The hot end first
chosen for fast MOS with wcs passives gave nothing that fast_hot did not,
because the leakage and test-mode figures do not depend on the passives. The
cold end gave the least phase margin and the comparator's wrong decision, so
ff_rc_wcs sits there.

The table below gives those checks as they were run then. Every start-up was
within 0.1 µs and every safe state of level_up below 0.4 µV, so they are left
out. Only the two power-up cases of the comparator were run again in this
round (section 4.2).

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
     - bs powered up high, so the bench read a delay of 10 µs, with every
       decision right (section 4.2)
   * - ff, wcs passives
     - −40 °C, 3.6 V
     - 48.90° (vcm buffer)
     - one wrong decision (section 4.4), chosen as ff_rc_wcs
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
     - bs powered up high, as at ff and 3.0 V (section 4.2)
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
the table below shows. The two whole-macro start-up benches ramp all of
sauts_analog, so every block is in them as well.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Block
     - Benches
   * - bias_ref
     - startup, and as the bias of stability, offset, comparator, curvature,
       supply and ota_gain
   * - dvbe_core (extracted), dem_switch, chop_amp
     - offset, stability, curvature, supply
   * - trim_ladder, vbe_amp
     - stability, curvature, supply
   * - vcm_buffer
     - stability, offset, comparator, ota_gain
   * - ota
     - stability (both integrators with their capacitors), ota_gain (open
       loop across its output)
   * - current_steer, sc_network
     - stability, curvature, supply and offset in static states only
   * - comparator, level_down
     - comparator
   * - level_up, level_static
     - level_shift, and level_up in comparator, leakage and test_mode
   * - test_switch
     - leakage, test_mode, and its power-up state in startup_macro and
       startup_macro_slow

Two benches were not run. The system bench, one whole conversion, takes 45
to 49 minutes of CPU at each corner (design notes 1.18), so the switching of current_steer and
sc_network, the OTAs in switched integrators and the comparator inside the
modulator are covered by the locked corners alone. No shorter bench switches
the steering or the capacitors. The logic bench has no analog corner.

3. Results
==========

The table below gives every figure of the benches at each crossing, judged
against the locked row or the project's own row of the same figure. Each
figure comes from the run ``signoff sim benches/crossed.toml BENCH --corner
CROSSING`` of the bench that its row names, at the crossing of its column;
section 5 gives the commands and the wall time of every run. The curvature
and supply rows are set at tt and the leakage row at fast_hot, so at the
crossings they are held to the same limit as a check and bind nothing. The
offset bench ran without mismatch (``--samples 0``), so its figure is the
systematic residual alone and not the row's 3σ.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 14 14 12

   * - Figure (row, bench)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_rc_wcs
     - ff_rc_wcs_hot
     - ss_rc_bcs
   * - Least phase margin of 9 loops (stability, bench stability, b83b4bb)
     - ≥ 45°
     - 53.05° vb0 buffer, met
     - 50.83° vb0 buffer, met
     - 53.59° vb0 buffer, met
     - 52.94° vb0 buffer, met
     - 51.15° vb0 buffer, met
   * - bias_ref start-up, 1 µs and 1 ms ramps (startup, bench startup)
     - ≤ 100 µs
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
   * - Systematic residual offset (amp_offset, bench offset)
     - ±30 µV
     - +0.88 µV, met
     - +1.19 µV, met
     - +0.85 µV, met
     - +1.10 µV, met
     - +1.46 µV, met
   * - Off-switch leakage (test_leakage, bench leakage)
     - ≤ 0.05%
     - 0.0000018%, met
     - 0.0222% (111.0 pA), met
     - 0.0000009%, met
     - 0.0240% (120.0 pA), met
     - 0.0000008%, met
   * - Supply sensitivity (supply_sensitivity, bench supply)
     - ≤ 0.5 °C/V
     - 0.073 °C/V, met
     - 0.107 °C/V, met
     - 0.073 °C/V, met
     - 0.105 °C/V, met
     - 0.074 °C/V, met
   * - Residual curvature after the 25 °C trim (curvature, bench curvature, d0a3752, 7-bit trim)
     - ≤ 0.4 °C
     - 0.064 °C, code 50, met
     - 0.218 °C, code 72, met
     - 0.224 °C, code 85, met
     - 0.224 °C, code 85, met
     - 0.080 °C, code 37, met
   * - Longest decision (comparator_delay, bench comparator)
     - ≤ 5 ns
     - 1.58 ns, met
     - 2.51 ns, met
     - 1.28 ns, met
     - 1.99 ns, met
     - 2.08 ns, met
   * - Wrong decisions (comparator_decisions, bench comparator)
     - 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - Highest safe output of level_up (level_up_safe_state, bench level_shift, b83b4bb)
     - ≤ 0.3 V
     - 6.9 nV, met
     - 314.1 nV, met
     - 8.2 nV, met
     - 320.8 nV, met
     - 6.2 nV, met
   * - Q_CAL temperature error (test_mode_temperature, bench test_mode)
     - ±0.5 °C
     - −0.14 °C, met
     - −0.44 °C, met
     - −0.12 °C, met
     - −0.17 °C, met
     - −0.35 °C, met
   * - Whole-macro start-up, 1 µs ramp (startup_macro, bench startup_macro)
     - ≤ 100 µs
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
     - 0 µs, met
   * - Largest reverse VBE of Q_CAL, 1 µs ramp (qcal_reverse_vbe, bench startup_macro)
     - ≤ 1.6 V
     - 0.77 mV, met
     - 0.28 mV, met
     - 0.81 mV, met
     - 0.30 mV, met
     - 0.79 mV, met
   * - Test switch closed at power-up, 1 µs ramp (test_switch_power_up, bench startup_macro)
     - 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - Whole-macro start-up, 1 ms ramp (startup_macro_slow, bench startup_macro_slow, b83b4bb)
     - ≤ 100 µs
     - stopped at 233 µs on bias_ref's QA, no figure
     - stopped at 729 µs on bias_ref's QA, no figure
     - 0 µs, met
     - stopped at 577 µs on bias_ref's QA, no figure
     - 0 µs, met
   * - Largest reverse VBE of Q_CAL, 1 ms ramp (qcal_reverse_vbe_slow, bench startup_macro_slow, b83b4bb)
     - ≤ 1.6 V
     - stopped at 233 µs, no figure
     - stopped at 729 µs, no figure
     - 0.76 mV, met
     - stopped at 577 µs, no figure
     - 0.56 mV, met
   * - Test switch closed at power-up, 1 ms ramp (test_switch_power_up_slow, bench startup_macro_slow, b83b4bb)
     - 0
     - stopped at 233 µs, no figure
     - stopped at 729 µs, no figure
     - 0, met
     - stopped at 577 µs, no figure
     - 0, met
   * - level_up delay, rise and fall (no row, bench level_shift, b83b4bb)
     -
     - 1.00, 1.25 ns
     - 0.74, 1.54 ns
     - 0.49, 0.83 ns
     - 0.67, 1.30 ns
     - 0.96, 1.38 ns

The locked corners gave 50.7° of least margin, the vb0 loop at fast_hot, and
53.8 to 58.6° for the vcm loop (design notes 4.9). No crossing gives less
than 50.83°, the vb0 loop at ff_hot_low, and the stability runs on b83b4bb
gave the same least margins at every crossing to 0.01° as those on e785604.
The vcm loop, which set the least margin at three crossings in the round
before (48.20 to 48.90°), has 52.37° at ss_rc_bcs and more elsewhere, since
its nulling resistor went to 180 µm. Every row that ran is met at every
crossing but the three rows of the 1 ms ramp at ss_cold_high, ff_hot_low
and ff_rc_wcs_hot, which have no figure with the bench's 0.5 µs step of
b83b4bb. With the 0.2 µs step of 8384376 only ss_cold_high stops (section
4.1).

The systematic residual of the offset bench is +0.85 to +1.19 µV at the
crossings that ran, against −0.39 to +0.81 µV with the previous stage 1 of
chop_amp, and well inside the design target of 10 µV. With the coarse trim
strips the 25 °C trim needed codes 5 to 54 across the crossings, the same
codes as with the full tap tree, and the residual curvature was 0.065 to
0.116 °C, against 0.034 to 0.096 °C before. With the seventh bit of
d0a3752 the crossings need codes 37 to 85 against 64 at tt, which leaves 37
codes below and 42 above for mismatch, and the residual curvature is 0.064
to 0.224 °C. ff_rc_wcs and ff_rc_wcs_hot give the same figures, because the
curvature bench sets its own temperatures. The strips follow the
temperature coefficient of a long rppd strip and not that of a short
segment (design notes 4.10), which moves the curvature by a few hundredths
of a degree. At codes 5 and 54 the 6-bit range left 5 and 9 codes (about
0.5 and 0.9 °C) for mismatch below and above the nominal spread (design
notes 4.7).

3.1 OTA output range against the integrator swing
-------------------------------------------------

Integrator 1 swung from 0.44 to 2.44 V in the fast_hot conversion with MIM
units of 45.6 µm, and from 0.60 to 2.03 V in ten-clock trials at fast_hot
with the 50 µm units of this round (design notes 4.8). No conversion runs at
the crossings. The ota_gain bench sweeps the OTA of integrator 1 open loop
with its own bias and gives the output range over which its gain is at least
70 dB, and the gain at 0.45 and 2.45 V, the ends of the widest swing seen in
a conversion. No row binds these figures. The table below gives them, each
from the run ``signoff sim benches/crossed.toml ota_gain --corner
CROSSING``.

.. list-table::
   :header-rows: 1
   :widths: 20 24 16 20 20

   * - Crossing
     - 70 dB output range
     - Peak gain
     - Gain at 0.45 V
     - Gain at 2.45 V
   * - ss_cold_high
     - 0.33 to 2.64 V
     - 82.4 dB
     - 75.4 dB
     - 74.5 dB
   * - ff_hot_low
     - 0.51 to 2.40 V
     - 83.5 dB
     - 60.6 dB
     - 64.1 dB
   * - ff_rc_wcs
     - 0.33 to 2.64 V
     - 82.2 dB
     - 75.4 dB
     - 74.4 dB
   * - ff_rc_wcs_hot
     - 0.49 to 2.66 V
     - 83.4 dB
     - 65.3 dB
     - 75.5 dB
   * - ss_rc_bcs
     - 0.34 to 2.61 V
     - 82.4 dB
     - 76.8 dB
     - 74.6 dB

The locked corners give 0.39 to 2.64 V at tt, 0.32 to 2.62 V at slow_cold
and 0.52 to 2.68 V at fast_hot (design notes 4.8). The 0.60 to 2.03 V swing
of the ten-clock trials lies inside the 70 dB range at every crossing, with
at least 0.09 V to spare at the low end and 0.37 V at the top, both at
ff_hot_low. The 0.44 to 2.44 V swing of the old unit would not fit: at the
hot crossings the range starts at 0.49 and 0.51 V, where the NMOS cascodes
leave saturation as at fast_hot (design notes 4.8), and at ff_hot_low it
ends at 2.40 V (section 4.3). The gain there falls to 60.6 dB at 0.45 V and
64.1 dB at 2.45 V. The cold crossings keep 74 to 77 dB at both ends, with
ranges from 0.33 or 0.34 V up to 2.61 to 2.64 V. With the 60 µm unit of
8384376 the whole fast_hot conversion swung integrator 1 from 0.64 to 1.88 V
(design notes 1.18), which lies at least 0.13 V inside the 70 dB range of
every crossing. No conversion was run at the crossings, so their own swings
are not known.

4. Failures and solver stops
============================

4.1 Whole-macro start-up on the 1 ms ramp
-----------------------------------------

On the circuits of e785604 the startup_macro_slow bench stopped with
"Timestep too small" on bias_ref's QA at the two crossings at 3.6 V and
−40 °C, so its three rows had no figure there: at 233 µs at ss_cold_high
(VDDA about 0.84 V) and at 180 µs at ff_rc_wcs (VDDA 0.65 V). It passed at
ff_hot_low, ff_rc_wcs_hot and ss_rc_bcs, and the 1 µs ramp of startup_macro
passed at all five crossings.

On b83b4bb it stops at ss_cold_high at the same 233 µs, and now also at
ff_hot_low (729 µs, VDDA 2.19 V) and ff_rc_wcs_hot (577 µs, VDDA 2.08 V),
each time naming QA, and it passes at ff_rc_wcs and ss_rc_bcs. The two hot
stops fall at 2.1 to 2.2 V of VDDA, near the range in which chop_amp's
stage 2 left its common-mode loop open at fast_hot (design notes 2.8). Copies with ``gmin=1e-11`` in the bench, as in
the conversion, passed at ss_cold_high (0 µs, 0.64 mV of reverse VBE, switch
open) and stopped at the same instants at the two hot crossings, naming QB.
The bench then had a 0.5 µs step. With the 0.2 µs step of commit 8384376,
which mends the same stop at fast_hot (design notes 2.8), copies of the
crossing decks ran through at ff_hot_low (0 µs, 0.71 mV of reverse VBE,
switch open) and ff_rc_wcs_hot (0 µs, 0.78 mV, switch open), and stopped at
ss_cold_high at 232 µs, naming QA. The three rows stay open at ss_cold_high.

On e785604, copies of the ff_rc_wcs deck, cut at 0.2 or 0.3 ms, gave the
table below.
None of the solver changes moved the stop by more than 2 µs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change to the deck
     - Stop
     - State at the stop
   * - none (0.5 µs maximum step)
     - 179.9 µs
     - VDDA 0.648 V, kick on (s 0.62 V, pb 0.7 mV, pc 0.4 mV), na 34 mV,
       gn 0.18 V, 2.7 µV across R_B
   * - 0.1 µs maximum step
     - 180.1 µs
     - the same
   * - ``rshunt=1e12``
     - 178.4 µs
     - the same
   * - ``method=trap``
     - 177.9 µs
     - the same
   * - ``gmin=1e-15 abstol=1e-15``
     - 180.0 µs
     - the same

A copy that saved every node shows what moves in the last 1.5 µs before
the stop. The outputs of the level_up copies fall together as their latches
resolve towards the safe state with VDDD absent (stp from 0.41 to 0.09 V,
ph1 from 0.45 to 0.24 V), while phh, a crossed shifter, follows VDDA. In the
same time bias_ref's core is still at picoamperes, its kick on: na rises from
27 to 34 mV and the drop across R_B from 2.3 to 2.7 µV, no faster than the
ramp. QA is the device that the solver names, but the fast event is the
shifters' resolution. At ss_cold_high the stop falls at about 0.84 V of
VDDA, where the shifters resolved at slow_cold when that corner still
stopped, before the slow ramp's step was held to 0.5 µs (design notes 2.8).

bias_ref alone passes the same 1 ms ramp at every crossing (startup bench,
0 µs, with the sense node s no lower than +1.4 µV), and so do the 17 level_up
and 6 level_static copies alone, each output loaded with 20 fF, at ff_rc_wcs:
their outputs fall from 0.10 V at 175 µs to 0.1 µV at 185 µs, and the run
ends cleanly. The stop therefore needs the shifters' edge together with the
blocks that their outputs drive. The next trial adds those blocks to the
shifters one at a time, starting with current_steer and sc_network, whose
gates moved most in the last steps before the stop. That trial has not
been run. No circuit change is proposed on this evidence, because nothing
floats and no run that passed the ramp left a wrong state.

4.2 Comparator power-up state
-----------------------------

The bench counts each delay from a strobe to the next crossing of bs, so a
decision that leaves bs where it was reads as one strobe period. In the
previous round bs powered up high at two ends that are not crossings: ss with
bcs passives at −40 °C and 3.6 V, and ff with wcs passives at −40 °C and
3.0 V. Rerun on this round's circuits, the first end still powers up high
and reads 10001 ns with every decision right (the first crossing of bs
comes at the second strobe, where bs first goes low), and the second now powers up low and reads
1.59 ns with no wrong decision. The proposed mend is unchanged: a first
strobe at a known input ahead of the four measured ones in
``benches/comparator.sp``. The latch holds either state between strobes, so
the circuit needs no change. Both ends come back with these commands:

::

    signoff sim benches/crossed.toml comparator --corner ss_rc_bcs --at vdd=3.6 --out FOLDER
    signoff sim benches/crossed.toml comparator --corner ff_rc_wcs --at vdd=3.0 --out FOLDER

4.3 OTA top end at ff_hot_low
-----------------------------

No row binds it (section 3.1), but at ff_hot_low the OTA keeps 70 dB only up
to 2.40 V and gives 64.1 dB at 2.45 V. A copy of the ota_gain deck with the
mirror nodes measured shows the cause. XMPB3, the 1 µm by 4 µm diode that
biases the PMOS cascodes, puts vbpc 1.27 V below VDDA at ff and 125 °C, so
pb sits at 2.51 to 2.53 V with VDDA at 3.0 V. At 2.45 V of output XMPC2 has
about 80 mV across it and is in triode. At ff_rc_wcs_hot, the same devices
at 3.6 V, pb is 3.14 V and the gain is still 70.2 dB at 2.65 V, so the top
end there is not set by the PMOS side. The top end is the same effect as the
low end of design notes 4.8, on the PMOS side, with the least supply. A
shorter or wider XMPB3 would lift pb, traded against the drain voltage of
the mirror devices XMP1 and XMP2 (0.49 V at ff_hot_low). That change was not
tried, and the circuits are unchanged.

4.4 Mended since the previous round
-----------------------------------

The previous round, on the schematics of commit 5ebe707, left the failures
below. Each is mended in the circuits or benches of this round.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Failure then
     - Mend
     - Now
   * - One wrong decision of the comparator at ff_rc_wcs, and a stop on
       bias_ref's QA at tt and −40 °C. Gear stepped over the start of the
       regeneration with the bench's 0.5 µs maximum step.
     - The comparator bench holds its step to 50 ns (commit 9b2c23f).
     - No wrong decision at any crossing; 1.28 ns at ff_rc_wcs and 1.56 ns
       at tt and −40 °C (``--corner tt --at temp=-40``).
   * - startup_macro stopped on the solver at every crossing, at 0.40 to
       0.58 µs on the 1 µs ramp at −40 °C and at 480 to 601 µs on the 1 ms
       ramp at 125 °C.
     - Each ramp has its own bench, both with trtol 1, and the 1 ms ramp
       holds its step to 0.5 µs. Each base switch of dem_switch has a PMOS
       partner, and bias_ref's sense node a MIM to VDDA (design notes 2.7
       and 2.8).
     - The 1 µs ramp passes at every crossing and the 1 ms ramp at three of
       five (section 4.1).
   * - test_switch_closed read 1 on the 1 ms ramp at 125 °C, with VDDA below
       0.2 V.
     - An NMOS in test_switch holds en low whenever enb is high (design
       notes 2.8).
     - 0 on both ramps at every crossing that ran through.
   * - Q_CAL temperature +0.66 to +2.06 °C at four crossings, from the
       evaluation's missing reverse-Early factor and the rising resistance
       of the collector-base switches.
     - The evaluation takes the card's factor (commit 9b2c23f), and XMNB1
       and XMNB2 are 8 µm wide (design notes 4.1).
     - −0.12 to −0.44 °C, met at every crossing. The leakage of the wider
       switches is 0.0222% and 0.0240% at the hot crossings, against 0.0127%
       and 0.0137% before, as the switch study of the previous round gave
       (0.0240% at fast_hot).

5. Reproduction
===============

The runs were made in the project's working tree on commit e785604, after
``make layout gates``, two at a time at most. Each run had its own output
folder, so two runs of one bench could go side by side. The commands are:

::

    signoff sim benches/crossed.toml BENCH --corner CROSSING --out FOLDER
    signoff sim benches/crossed.toml offset --corner CROSSING --samples 0 --out FOLDER
    signoff sim benches/crossed.toml comparator --corner ss_rc_bcs --at vdd=3.6 --out FOLDER

The first form was used for every bench but offset, the second for offset,
and the third, with each end, for the comparator checks of sections 4.2 and
4.4. Those three checks took 12 to 13 s each. The runs on b83b4bb were made
in one command, two at a time beside other work:

::

    signoff sim benches/crossed.toml curvature stability level_shift startup_macro_slow \
        --corner ss_cold_high,ff_hot_low,ff_rc_wcs,ff_rc_wcs_hot,ss_rc_bcs -j 2 --out FOLDER

The curvature runs on d0a3752 were made in one command, three at a time at
a lower priority beside the clean-clone CI run of that commit. Their wall
times were not recorded:

::

    signoff sim benches/crossed.toml curvature \
        --corner ss_cold_high,ff_hot_low,ff_rc_wcs,ff_rc_wcs_hot,ss_rc_bcs -j 3 --out FOLDER

The trials of section 4 were copies of the deck that ``signoff sim`` leaves
in ``FOLDER/spec/BENCH/CROSSING``, rerun there with ``ngspice -b`` and
``SPICE_USERINIT_DIR`` set to the run's ``FOLDER/spice``, after the one change
named. Each trial deck took 4 to 48 s.

The table below gives the wall time of each run on e785604 in seconds, on
a machine loaded by other work.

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
     - 10
     - 5
     - 13
     - 5
     - 16
   * - stability
     - 230
     - 202
     - 214
     - 220
     - 268
   * - offset
     - 406
     - 435
     - 495
     - 446
     - 372
   * - leakage
     - 2
     - 2
     - 1
     - 2
     - 1
   * - test_mode
     - 2
     - 2
     - 2
     - 3
     - 2
   * - level_shift
     - 3
     - 4
     - 3
     - 2
     - 4
   * - comparator
     - 15
     - 11
     - 12
     - 10
     - 11
   * - ota_gain
     - 29
     - 24
     - 26
     - 24
     - 24
   * - supply
     - 161
     - 149
     - 170
     - 150
     - 172
   * - curvature
     - 1111
     - 1107
     - 1291
     - 1136
     - 1110
   * - startup_macro
     - 57
     - 40
     - 67
     - 47
     - 66
   * - startup_macro_slow
     - 47
     - 75
     - 34
     - 72
     - 226
