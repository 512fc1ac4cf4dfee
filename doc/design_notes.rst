============
Design notes
============

Each entry is a failure met while building Sauts, with its cause and the fix
or the reason that it is still open. Figures name the run that gave them.

1. Logic in the conversion
==========================

1.1 d_cosim stalled on a wide output vector
-------------------------------------------

The first cut ran the RTL in Icarus through d_cosim. With the logic's 41
outputs in one vector, ngspice ran at full CPU without advancing from the
first time point. A bisection on a toy module showed that any toggling bit
from 9 to 31 of a 41-bit vector stalls ivlng, while vectors of 32 bits or fewer
work, so the wrapper was given two output vectors. A third bracket group on
the ``A`` instance was then read as inouts, and every output was moved into
the second group. The wrapper went with d_cosim (1.3).

1.2 XSPICE tightens the truncation tolerance
--------------------------------------------

With any ``A`` device present, ngspice sets trtol to 1. The whole macro then
stopped with "Timestep too small" at the first phase edge after reset. The
conversion deck sets ``xtrtol=7`` and ``itl4=100``.

1.3 d_cosim cannot roll back
----------------------------

ngspice rejects and repeats time steps, but the co-simulated Icarus model
cannot go back, so after a rejected step near a logic event ngspice printed
"XSPICE time is behind vtime" and then failed with "Timestep too small" or a
time reversal in Icarus. The longest tt run of the whole macro reached 255 µs
of the 16.1 ms conversion. A breakpoint at every CLK edge removed the failures
but cost 51 time points a microsecond, about 2.7 hours a conversion.

The logic now runs as the gate netlist that yosys synthesises from the RTL at
every run (``sauts/gates.py``), written as XSPICE gates and flip-flops, which
ngspice backs up with the analog state. CLK is an event port fed by a d_osc,
so its 33,000 edges in a conversion add no analog time point. The mapped
netlist is held to the RTL clock for clock over a whole conversion by
``tests/test_gates.py``.

1.4 Bridge edges stopped the solver
-----------------------------------

With the logic as gates, or replayed from an Icarus record through d_source,
every dac_bridge edge that reached sauts_analog stopped the solver at the
edge's instant on bias_ref's npn13G2 pair. Bridge ramps of 0.1 to 20 ns,
step limits of 2 µs to 50 ns, three integration methods and two linear
solvers all failed alike, while PULSE sources making the same edges ran. The
cause is that ngspice gives a bridge's ramp none of the care it gives a
source's corner (a step cut to a tenth and integration order 1), so the
first step after the edge carried the whole ramp.

The conversion deck brackets each CLK edge on which the logic can move an
output (the nine edge ticks of ``rtl/sauts_pkg.sv``) with the corners of a
PWL source on an unloaded node, 1 ns before and 3 ns after. It is a
simulation aid, not part of the circuit. Every edge then runs.

1.5 Time points of the conversion
---------------------------------

The first cut had 812 kit devices against the 550 of the plan, 276 of them in
23 level shifters of 12 devices and 190 in the trim ladder, and cost about
17 ms a time point. The shifters now take both polarities from the logic, so
``level_up`` has 9 devices and the six TRIM bits use a 4-device
``level_static``. sauts_analog had 709 devices then, and 707 once the
comparator lost its cross pair (1.7).

Trial runs of two counted clocks (327 µs, 47 edge times, tt, ``python3 -m
sauts.system --clocks 2``) set the solver options. Each edge time then cost
the time points below (accepted, per edge time) before the step grew back.

.. list-table::
   :header-rows: 1

   * - Options
     - Accepted time points
     - Rejected
     - CPU time
     - DC ratio of the static states
   * - gear, reltol 1e-4
     - 4709 (about 100 an edge)
     - 1266
     - 68 s
     - reference
   * - trap, reltol 1e-3
     - 2011 (about 43 an edge)
     - 237
     - 27 s
     - one state read μ = 0.4998 against 0.4060, others up to 8e-4 off
   * - gear, reltol 1e-3
     - 2387 (about 51 an edge)
     - 408
     - 33 s
     - equal to gear at 1e-4 to seven digits

trap rings on the switched nodes in the static states, so a DC ratio taken
with it is wrong by far more than the bitstream row allows. The conversion
and the DC ratio it is compared with therefore run with gear at reltol 1e-3.
A bracket with only the corner before each edge cut the accepted time points
by 10% but not the CPU time, because each point then took more iterations.
Most of an edge's points resolve the level-shifter transitions within the
first 2 ns.

1.6 The solver stops on the bipolars
------------------------------------

With the edges bracketed, most whole conversions still stopped part way with
"Timestep too small", each time naming an npn13G2 at about half a
microampere: bias_ref's QA or QB, once Q1. At the stop nothing in bias_ref
moved by more than a few microvolts. The stops fall mostly a few hundred
nanoseconds after the ϕ2 rise (tick 33), while integrator 2 settles and VCM
takes C2's charge, or while the comparator regenerates after the strobe. A
deck rerun unchanged stops at the same instant, and the iteration limit
(itl4 of 10, 100 or 500) does not move it, but any other change of option
moves it elsewhere. It behaves as a numerical fault of the bipolar model in
that transient and not as a circuit event.

The table below lists the whole-conversion runs, each with its DC ratio and
conversion under the same options (gear, reltol 1e-3, rshunt 1e12, plus the
change named), run from the standalone netlist of commit dab5b1f with
``python3 -m sauts.system`` or, where marked, with ``signoff sim`` on the same
commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change, maximum step
     - Result
   * - tt, 25 °C (signoff sim)
     - none, 2 µs
     - stopped at 1.265 ms, QA
   * - tt, −40 °C (signoff sim)
     - none, 2 µs
     - stopped at 1.461 ms, QA
   * - tt, 125 °C (signoff sim)
     - none, 2 µs
     - whole conversion: TEMP 125.156 °C, bitstream mean 0.539789 against a
       DC ratio of 0.539565, 58.9 µA, 121,029 accepted and 20,283 rejected
       time points, 2342 s of analysis on a loaded machine (read from the
       run's record, because the bench then failed on a DONE measure that
       is mended since)
   * - slow_cold
     - none, 2 µs; KLU, 1 µs
     - stopped at 3.064 ms, QA, both
   * - fast_hot
     - none, 2 µs
     - stopped at 2.038 ms, QB
   * - tt
     - none, 0.5 µs
     - stopped at 3.350 ms, QB
   * - tt
     - chgtol 1e-13, 1 µs and 2 µs
     - stopped at 3.538 ms, QA, both
   * - tt
     - chgtol 1e-12, 1 µs
     - stopped at 6.501 ms
   * - slow_cold, fast_hot
     - chgtol 1e-13, 1 µs
     - stopped at 6.696 ms and 1.882 ms (Q1)
   * - tt at −40 °C and 125 °C
     - chgtol 1e-13, 1 µs
     - stopped at 1.663 ms and 6.756 ms
   * - tt, and tt at −40 °C
     - gmin 1e-10 (with and without chgtol 1e-13), 1 µs
     - stopped at 3.538 ms and 1.829 ms
   * - tt
     - gmin 1e-11, 1 µs and 2 µs
     - stopped at 3.350 ms and 2.279 ms
   * - tt, fast_hot
     - abstol 1e-10, 1 µs
     - stopped at 3.663 ms and 9.877 ms
   * - slow_cold
     - reltol 1e-4, trtol 30, 1 µs
     - stopped at 64 µs
   * - tt, tt at −40 °C, slow_cold and fast_hot (signoff sim, a copy of
       commit 121460f with the option changed)
     - abstol 1e-9, 2 µs
     - stopped at 0.814, 3.752, 5.939 and 2.600 ms; all but fast_hot 18 to
       25 ns after a strobe rise, fast_hot 332 ns after a ϕ2 rise
   * - tt at −40 °C, slow_cold (signoff sim, the same copy with abstol
       1e-10)
     - abstol 1e-10, 2 µs
     - stopped at 1.564 and 9.314 ms, both 25 ns after a strobe rise

abstol was tried once more after 1.7, because the convergence test of the
bipolar card holds the current of its internal base and collector resistors
to reltol times a few nanoamperes plus abstol, a few nanovolts across those
resistors at half a microampere. A larger abstol moved every stop earlier.

KLU could not be used: the DC ratio deck stopped on a singular matrix at an
internal node of a trim-ladder resistor. trap is ruled out by 1.5. cshunt of
1e-16 F on every node did not help either (tt at −40 °C and 125 °C stopped at
0.716 and 1.439 ms, slow_cold at 0.275 ms).

1.7 The comparator preamplifier snapped
---------------------------------------

The runs above were read at their stops. In the tt run that stopped at
3.538 ms, o2 was falling through VCM in the step that failed, after the ϕ2
transfer had kicked it 0.37 V up. In the slow_cold run that stopped at
0.275 ms, the preamplifier output pa jumped from 0.04 V to 0.33 V within the
one step, as o2 crossed VCM. The preamplifier had a cross pair at 3/4 of its
diode loads, which raised its gain to about 20 (a slow ramp of ±30 mV about
VCM gave ±0.62 V out, at tt) and made it snap whenever o2 crossed its
threshold between strobes, at no edge the bench brackets. The cross pair is
gone, and the preamplifier now gives ±0.04 V for the same ramp, the latch
supplying the gain. The slow_cold deck that had stopped at 0.275 ms then ran
past 1.5 ms.

In the clean-clone sign-off run of commit cf85497 the conversions then ran
much further, but four of five still stopped: tt at 13.25 ms, tt at −40 °C at
11.00 ms and at 125 °C at 13.56 ms, all 35 ns after a strobe rise, and
slow_cold at 9.69 ms, 25 ns after one. That is the time at which, after the
bracket's last corner, the step has grown to about 30 ns while the latch
regenerates. Open.

A copy of the system bench with two more brackets after each strobe rise
(corners at 11, 15, 27 and 31 ns) was run from the standalone netlist of
commit cf85497 with ``python3 -m sauts.system``. It is not in the committed
bench yet, because no sign-off has run it. At tt it ran a whole conversion:
TEMP 25.984 °C (+0.984 °C against the ±1.0 °C row), 44.9 µA, a bitstream
mean of 0.4072796 against a DC ratio of 0.4059854 (+0.00129, outside the
±0.0005 row), 125,180 accepted and 20,430 rejected time points and 2863 s of
CPU with two other runs beside it. The same copy stopped at 15.06 ms at tt
and −40 °C and at 4.31 ms at slow_cold, each 25 to 35 ns after a strobe rise,
so more care is needed through the regeneration. The bitstream error of
+0.0013 at tt and +0.0008 at fast_hot (1.7) is the larger finding: the
modulator itself is off by two to three times the row, so the conversion
circuit needs work beyond the solver.

1.8 Integrator 1 was kicked by the sampling of C2
-------------------------------------------------

A ten-clock trial of the conversion at tt (the system deck with the steering
currents saved, from the standalone netlist of commit 121460f) showed s1
leaving VCM by up to −0.80 and +0.47 V, each time at tick 1. ϕ1d puts C2's
bottom plate on o1 at tick 0 while its top plate floats, and ϕ1 then puts the
top plate on VCM, so C2 takes C2·(o1 − VCM), up to 2.7 pC, from o1 within a
nanosecond. OTA1 can give about a microampere, so o1 and s1 fell together and
took about 0.5 µs to come back. I_PTAT leaves through the source of
chop_amp's output NMOS into s1, so that device's current followed the dip.
Averaged over eight clocks, I_PTAT was 0.7% above the mean of its static
states (0.3609643 against 0.3583554 µA) and I_CTAT 0.03% above (0.5244602
against 0.5243258 µA), which is +1.7e-3 of μ: the size of the bitstream
errors in 1.7.

C2 now has 1 MΩ of rhigh in series, so it takes its charge from o1 and VCM
over a time constant of 3.1 µs, and ϕ1 and ϕ2 each last about nine of those.
In the same trial s1 then stayed within 1.087 to 1.383 V, I_PTAT came to
0.09% and I_CTAT to 0.03% above their static means (+1.5e-4 of μ), and at
−40 °C to 0.09% and 0.02%. Twice the OTA current gave 0.07% and was not
taken. What is left comes from the edges at tick 0, where the steering and
ϕ1d move together.

1.9 The comparator regenerated for 35 ns
----------------------------------------

The latch of the first comparator was fed by the preamplifier's mirrored
half microampere and took 32 to 40 ns from the strobe to a decision (a first
form of the comparator bench, with an ideal 1 µA bias and inputs of ±0.1 and
±1 mV, at −40, 25 and 125 °C on the typical models). Almost every solver
stop of 1.6 and 1.7 fell 18 to 35 ns after a strobe rise, in that
regeneration, by when the step had grown back to tens of nanoseconds.

The latch is now a PMOS StrongARM on the preamplifier's outputs, with an SR
latch of NAND gates behind it. The preamplifier's loads are long diodes in
strong inversion, for a gain of about 9 and a level that turns the latch's
inputs well on. On that bench it decided within 1.4 to 2.3 ns, right at
±1 mV, at all three temperatures. The committed comparator bench (bias_ref
and the VCM buffer for bias, o2 through 100 kΩ, the strobe through level_up,
level_down as the load) gives 1.80, 1.96 and 1.94 ns and no wrong decision at
tt, slow_cold and fast_hot (``signoff sim`` of bench comparator), and two
project rows now hold the delay under 5 ns and the wrong decisions at zero.
The conversion bench brackets every strobe rise with one more corner 10 ns
after it. At an input within about 0.3 mV of its
offset the latch can stay balanced in simulation, because gear damps the
unstable mode once the step is longer than the regeneration time; the SR
latch then holds the last decision, which the modulator takes as one
comparator error.

1.10 Whole conversions with both fixes
--------------------------------------

The five conversions of the sign-off were run with the circuits of commit
d77b966 before it landed, from the standalone netlist with the sign-off's
corner headers (``python3 -m sauts.system``), side by side with other trials
on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - tt
     - whole conversion: TEMP 24.492 °C (−0.51 °C), bitstream mean 0.4052810
       against a DC ratio of 0.4059854 (−0.00070), 44.9 µA, integrator 1 from
       0.46 to 2.15 V, integrator 2 from 0.72 to 1.78 V, 713 devices,
       119,085 accepted and 19,547 rejected time points, 3609 s of CPU
   * - slow_cold
     - whole conversion: TEMP −41.41 °C (−1.41 °C, of which −0.88 °C is the
       DC ratio's own reading error at this corner), bitstream mean 0.3172238
       against 0.3179353 (−0.00071), 31.9 µA, 115,507 and 17,866 time points,
       3451 s
   * - tt at −40 °C
     - stopped at 11.63 ms, 35 ns after a strobe rise, on bias_ref's QA
   * - tt at 125 °C
     - stopped at 2.44 ms on bias_ref's QA, as the strobe's level_up output
       began to fall, before the latch had moved
   * - fast_hot
     - no result: it ran past the 60-minute limit that the bench then set,
       which is now 100 minutes. The clean-clone sign-off of commit ac1ee56
       ran it whole: TEMP 125.70 °C (+0.70 °C), bitstream −0.00105 from the
       DC ratio, 66.0 µA, 124,910 and 21,305 time points, 4793 s; its tt,
       slow_cold and stopped runs matched the rows above exactly

The tt stop at 125 °C comes back at the same instant when the deck is rerun
unchanged, with an unconnected RC added, with the delays of the logic input
bridges at 2 ns and with their thresholds at 30 and 70% of VDDD, so it is a
fixed property of the circuit's state there and not of the bs bridge. It
takes eight minutes to reach, which makes it the case to study next. The
same deck with about 1 pF of MIM on bias_ref's gate lines (pb and pc to VDDA,
nd to VSSA) ran past that instant, with and without 30 pF of MIM across VDDA.
With both in the circuits, tt at −40 °C then stopped at 3.25 ms, 5 ns after
a strobe rise, earlier than without them, so they only move the stop and are
not in the circuits (the other runs with them gave no result within 90
minutes at low priority beside the sign-off). Every stop of these runs falls
after a strobe rise:
5 ns after it, where the strobe's level_up output falls and the latch fires,
or 35 ns after it.

The bitstream error changed sign with the fix of 1.8, from +0.0013 to
−0.0007 at tt, while the ten-clock measure of the steered currents moved from
+1.7e-3 to +1.5e-4 of μ. The rest is not the steered currents. The
candidates are the quantization error of a single 256-clock conversion at
this μ, which the model (not built yet) is to give, and the edges at tick 0.

1.11 The strobe stop at 125 °C
------------------------------

The tt conversion at 125 °C of commit 5ebe707 stops at 2.43897 ms. A deck
that starts saving 0.5 µs earlier (the sign-off's own conversion deck with a
shorter ``tran``) reaches it in ten minutes. The waveforms show the stop 1.3 ns
into the strobe's rise, while strobeb is still at 2.85 V and the latch has not
moved: x of the strobe's level_up has fallen and xb is rising through its weak
pull-up, the outputs overshoot the rails by 30 mV, and the step had grown to
270 ps. The solver then fails at every step down to 2.5e-18 s and names
bias_ref's QA, which sits still at 0.508 V. Three variants of the same deck
were run to that instant:

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - ``gmin=1e-11`` (default 1e-12)
     - passes the instant and runs to 2.44 ms
   * - ``itl4=500`` (100 in the bench)
     - stops at the same instant
   * - estimated wire loads on the comparator's inner nodes (1 to 3 fF on
       pa, pb, lt, da, db, sa, sb, bsb) and on x and xb of every level_up
       (2 fF)
     - passes the instant and runs to 2.44 ms

The comparator and level_up had wire loads only on their outputs, so their
inner nodes switched within a few picoseconds at the step the solver had
reached. The wire loads are now in both schematics. The solver options are
unchanged, because a passed instant alone does not show that a change removes
the stops rather than moving them (1.10). Whole conversions decide it.

With the wire loads in, a trial of four times the OTA bias (for 1.12)
stopped the same way at 0.189 ms, on the strobe rise at the end of the
second counted clock, in three and a half minutes. That deck, cut at 0.2 ms,
passed the instant both with ``gmin=1e-11`` and with the latch, its input
pair and the SR latch of the comparator fed from VDDA through 1 kΩ of rppd
and 1 pF of MIM, so that the latch's current burst at the strobe comes from a
local capacitor and not through VDDA, which bias_ref shares. Every stop so far
falls within a few ns of a strobe rise and names bias_ref's QA.

1.12 I_PTAT loses charge each time it enters integrator 1
---------------------------------------------------------

A 16-clock run at tt (the conversion deck with ``--clocks 16``, the extracted
core and the wire loads of 1.11) saved the drain currents of the four steering
switches, and each modulator clock's charge was integrated and divided by the
static current of the DC run times the clock period. The table below gives
the clocks by what the steering did.

.. list-table::
   :header-rows: 1

   * - Clock
     - I_PTAT into integrator 1
     - I_PTAT in all
     - I_CTAT into integrator 1
   * - I_PTAT enters integrator 1
     - 0.9945 to 0.9948
     - 0.9946 to 0.9951
     - 0.0001
   * - I_PTAT stays in integrator 1
     - 0.9998 to 1.0000
     - 0.9998 to 1.0000
     - 0
   * - I_PTAT leaves to the dump
     - 0.0001 to 0.0003
     - 1.0056 to 1.0059
     - 1.0002 to 1.0003

Integrator 1's input s1 sits 21 mV above VCM while it takes I_PTAT and 31 mV
below while it gives I_CTAT, because the folded-cascode OTA needs I/gm at its
input to drive the integrating current through C1 (its gm is about 17 µS).
I_PTAT leaves chop_amp through the source of its output NMOS, so the source
steps by about 25 mV when the current moves from the dump to s1, the current
falls by gm·ΔV, and the ΔVBE loop (90 kHz) restores it over a few µs. About
0.5% of a clock's I_PTAT is lost to integrator 1 at each entry and comes back
in the dump at the next exit. I_CTAT leaves through a drain and loses under
0.03%. With about 0.66 entries for every clock of I_PTAT near μ = 0.41, the
loss is −0.34% of I_PTAT, or −8e-4 of μ, which is the bitstream error of the
whole runs (−7.0e-4 at tt). An ideal model of the same loop (two integrators,
C2/C3 = 1/3, quarter-size feed-forward in ϕ1, the comparator at tick 60)
gives a single-conversion error within ±1.2e-4 from μ = 0.30 to 0.60, so
quantization is not the cause.

The fix must keep the source of the output NMOS still: a common-gate PMOS
between that source and the steering, or an OTA whose input moves much less
than 21 mV (more gm, or a second stage). Four times the OTA's tail current,
with wider folding sinks to match, was tried in both integrators:

- In the 16-clock run, s1 moved 25 mV instead of 56 mV, and the loss at each
  entry fell from 0.5% to 0.22%.
- A whole tt conversion (with the comparator's latch on the RC-fed supply
  of 1.11 as well) gave a bitstream error of −0.00046 against ±0.0005, a
  reading of −0.33 °C and 58.6 µA, in 119,765 accepted time points and
  4702 s of CPU.

That change is not in the circuits yet: it costs 13.7 µA, leaves the row
with little margin, and needs the five conversions rerun. The common-gate
PMOS would remove the cause rather than shrink it.

1.13 Whole conversions with the drawn core and the wire loads
-------------------------------------------------------------

The five conversions of the sign-off were run with the circuits of commit
0baa68f (the extracted core and the wire loads of 1.11) from the standalone
netlist with the sign-off's corner headers, side by side with other trials
on 8 cores. Every one ran whole, the tt runs at −40 and 125 °C included.

.. list-table::
   :header-rows: 1

   * - Run
     - Reading error
     - Bitstream against the DC ratio
     - Supply
     - Accepted, rejected time points
     - CPU time
   * - tt
     - −0.55 °C
     - −0.00076
     - 44.9 µA
     - 119,409, 21,481
     - 4357 s
   * - tt at −40 °C
     - −0.55 °C
     - −0.00069
     - 35.6 µA
     - 119,550, 20,365
     - 4304 s
   * - tt at 125 °C
     - −0.93 °C
     - −0.00123
     - 58.9 µA
     - 119,907, 18,636
     - 4259 s
   * - slow_cold
     - −1.45 °C (DC ratio alone −0.88 °C)
     - −0.00077
     - 31.9 µA
     - 116,072, 17,655
     - 4220 s
   * - fast_hot
     - +0.70 °C (DC ratio alone +1.49 °C)
     - −0.00105
     - 66.0 µA
     - 126,669, 22,097
     - 4468 s

The readings at −40 and 125 °C meet reading_ends. The bitstream error is the
charge loss of 1.12 at every corner, and at 125 °C it is most of the
−0.93 °C. Each conversion took 70 to 75 minutes of CPU with nine jobs on
8 cores, over the plan's 60.

1.14 Six edge times and the solver options of the conversion
------------------------------------------------------------

Nine edge times a modulator clock cost 453 accepted time points a clock and
73 CPU minutes a conversion, and half of the time points fell within 2 ns
after an edge. The sequence now has six edge times (ticks 0, 30, 31, 32, 62
and 63, section 3.4), and the options were measured again on ten counted
clocks at tt (``python3 -m sauts.system --clocks 10`` from the run folders of
a scratch configuration, three to four runs side by side with other jobs).
Each run gave the same supply current to 1 nA and integrator swings within
4 mV of the others, except where noted.

.. list-table::
   :header-rows: 1

   * - Trial, ten clocks at tt
     - Accepted
     - Rejected
     - CPU time
   * - six edge times, bracket corners 1 ns before and 3 ns after
     - 4494
     - 770
     - 213 s
   * - corner before the edge only
     - 4265
     - 754
     - 211 s
   * - trtol 14 in place of 7
     - 3805
     - 417
     - 188 s
   * - vntol 10 µV in place of 1 µV
     - 4492
     - 767
     - 216 s
   * - corner before only, trtol 14
     - 3532
     - 496
     - 184 s
   * - as above, with 0.3 ns logic edges in place of 0.1 ns
     - 3332
     - 463
     - 159 s
   * - trtol 20, 0.3 ns logic edges, corners before and after
     - 3413
     - 341
     - 158 s

The last three trials ran with fewer jobs beside them, so their CPU times
read low against the first four. The combination of the corner before the
edge only with trtol 14 gave 46.116 µA against 45.730 µA, because one
comparator decision of the ten came out the other way.

The conversion now runs with a bracket corner 1 ns before each edge and
none after it, the strobe's corner 10 ns after its rise, trtol 14 (given to
XSPICE as xtrtol, which otherwise sets it to 1) and 0.3 ns logic edges, which
is what a logic buffer gives into a shifter input and its wire. The DC ratio
takes the same options. With the circuits of this round, ten clocks took
3310 to 3412 accepted and 460 to 576 rejected time points and 168 to 183 s
of CPU at tt, slow_cold and fast_hot with eight jobs on 8 cores, which
pointed to about 45 minutes for a whole conversion. The whole conversions of
the clean-clone sign-off of commit e785604 took 64,874 to 69,663 accepted
and 10,748 to 12,527 rejected time points and 3006 to 3146 s of CPU, with
nine to ten jobs on 8 cores, against 116,072 to 126,669 accepted time points
and 4229 to 4602 s in the sign-off of 9b2c23f.

KLU was tried for the DC ratio on the circuits of this round with the same
options. It ran at tt at −40 and 125 °C and at fast_hot, and stopped on
"singular matrix" at slow_cold (an internal node of a MOS of the extracted
core) and at tt at 25 °C (an internal node of a trim-ladder segment). The
singular node moves with the corner and lies in no floating part of the
circuit, so it is a pivoting fault of the solver on this netlist, and KLU is
not used.

1.15 I_PTAT leaves chop_amp through a drain
-------------------------------------------

chop_amp's output NMOS now feeds a common-gate PMOS in its own well, whose
drain is the output into the steering, and the quarter-size copy has its own
quarter-size PMOS. The cascode gate is ib through 2720 squares of rppd, so
the PMOS source sits about 0.2 V above the steering at every corner. The
16-clock charge measurement of 1.12, repeated at tt with the circuits of
this round, gives the charge of I_PTAT into integrator 1 in the clocks that
it enters as 0.99969 to 0.99981 of the median clock, against 0.99965 to
0.99969 in the clocks that it stays, so no loss at entry is left within
0.02% (0.5% before).

1.16 Stops 30 ns after a strobe rise with fewer corners
-------------------------------------------------------

In the clean-clone sign-off of commit e785604 the conversions at tt,
slow_cold and fast_hot ran whole, and tt at −40 and 125 °C stopped at 13.32
and 13.19 ms on "Timestep too small", naming bias_ref's QA, in both cases
about 30 ns after a strobe rise (tick 62). The strobe now shares its edge
with the fall of ϕ2, and with trtol 14 and no corner after the edges the step
had grown back to tens of ns within the 10 ns corner's reach, as in the stops
of 1.6 to 1.9. The bench now puts corners 3, 10, 20, 30 and 40 ns after each
strobe rise, so the step stays small while the latch decides and s2
settles, at a cost of a few time points a clock. With them the
conversions of commit ecf5b04 ran whole at tt, at −40 and 125 °C and at
slow_cold, in 3091 to 3282 s of CPU each with five side by side, and
fast_hot, which had run whole before, stopped at 12.568 ms the same way,
again naming QA. As in 1.10, each change of the corners moves
a stop rather than removing it, so the bitstream row stays pending at
fast_hot. The next candidates are those of 1.11, the comparator's and the
strobe shifter's inner nodes, whose switching sets the step the solver
cannot leave, and gmin of 1e-11, which passed the stop of 1.11.

1.17 The tap tree was a quarter of the devices
-----------------------------------------------

Device evaluation takes about three quarters of each iteration of the
conversion, and the trim ladder's 64 segments and 126-switch tap tree were
190 of the 735 kit devices of sauts_analog, every one of them static during a
conversion. The ladder now keeps a 3-bit tap tree over eight fine segments,
and the upper three bits switch coarse rppd strips of 8, 16 and 32 segments,
each shorted by a wide switch while its bit is 0 (4.10). sauts_analog has 573
kit devices. Ten-clock trials of the conversion (``python3 -m sauts.system
--clocks 10`` under ``signoff sim``, two to three other jobs beside them)
took 110.9 s of analysis at tt and 116.7 s at fast_hot, against 153.6 and
153.3 s with the old ladder, in 3,527 and 3,677 accepted time points against
3,527 and 3,684, and with the same supply current to 0.1 µA.

1.18 Whole conversions with 573 devices and gmin 1e-11
------------------------------------------------------

The five conversions with the coarse trim strips (1.17) and the 60 µm
capacitor unit (4.8) were run with ``signoff sim signoff/sauts.toml system``
from a copy of the working tree, with eight to ten jobs on 8 cores.
tt, tt at −40 °C, slow_cold and fast_hot ran whole, in 67,722 to 72,285
accepted and 10,240 to 11,880 rejected time points and 2740 to 2889 s of
CPU, with bitstream errors of −8.3e-5 to −1.5e-5. tt at 125 °C stopped at
8.25537 ms on "Timestep too small", naming bias_ref's QA, within a few ns of
the strobe rise of tick 62.

The same deck cut at 8.2556 ms and run with gmin 1e-11 in place of 1e-12
passed that instant. A copy whose comparator latch and SR latch drew their
current from VDDA through 1 kΩ of rppd and 1 pF of MIM, which had passed the
stop of 1.11, stopped earlier in the same cut deck (2.943 ms) and in a whole
fast_hot conversion (5.380 ms, QA again), so it is not kept. With gmin 1e-11 in the conversion and its DC ratio, all
five conversions then ran whole (fast_hot from a run of the system bench
with the options on its command line, the other four from a copy with the
option in the bench), in 67,717 to 72,302 accepted time points and 2727 to
2921 s of CPU, with bitstream errors of −8.1e-5 to +2.6e-5. gmin adds
10 pA a volt across every junction, which is common to the DC ratio and the
conversion and well below the nanoamperes that the bitstream row could see.
gmin of 1e-11 had also passed the stop of 1.11, while in 1.6 it moved stops
of an older netlist rather than removing them, so it is kept because these
five runs are whole and not as a proven cure. The stops of 1.6 to 1.16
remain a fault of the solver with the kit's bipolar card that any change of
the netlist or the options can bring back. No whole conversion has failed
the bitstream row.

1.19 Unit instances in bias_ref stopped three conversions
---------------------------------------------------------

The five conversions of commit 31216b0 (4.11), run together with
``signoff sim signoff/sauts.toml system --corner tt,slow_cold,fast_hot -j 5``
on the working tree beside four to five other jobs, had bias_ref's QA as two
instances of Nx=1 and QB as eight of Nx=2. tt and slow_cold ran whole, with
bitstream errors of −1.8e-5 and −1.6e-5 in 70,043 and 67,677 accepted time
points and 2717 and 2623 s of CPU. fast_hot, tt at −40 °C and tt at 125 °C
stopped on "Timestep too small" at 2.693, 15.068 and 4.380 ms, each naming
the first of QA's two instances. QA and QB are therefore single instances
again, as in the five whole runs of 1.18, and the four units of Q3 stay.

The clean-clone run of ``.ci/run`` on commit d0a3752, with QA and QB single
again, ran tt, slow_cold, fast_hot and tt at 125 °C whole, with bitstream
errors of −2.3e-5, −6.5e-6, +4.8e-5 and +8.2e-5 in 67,686 to 72,314
accepted time points and 2679 to 2839 s of CPU. tt at −40 °C stopped on
"Timestep too small" at 15.630 ms, naming QA, about 1 ms before the end.
The split of the pair therefore did not cause the stops alone. The two
attempts on this netlist stopped within 0.6 ms of each other at −40 °C,
and the stop is not yet mended, so reading_ends stays on the pending list
with its −40 °C point unread.

2. Operating point and start-up
===============================

2.1 Complement nets crossed in the parent
-----------------------------------------

The first DC run of the whole front end gave no I_PTAT and no trim tap. The
parent named the complements of ``usel`` and ``trim`` differently from the
outputs of their level shifters, so the DEM switches and the tap selector had
floating gates. The names now follow one rule, ``<control>b``.

2.2 The DC operating point finds the wrong state
------------------------------------------------

A plain ``op`` of sauts_analog either failed on floating tree nodes of the tap
selector or settled with the trim current at zero. The DC ratio is therefore
taken from a transient that starts from the operating point at full supply,
with ``rshunt=1e12`` for the floating switch nodes (a 1 pA leak at 1 V), and
holds each static state for 120 µs before averaging its last 40 µs.

2.3 A ramp of VDDA stops the whole analog part
----------------------------------------------

Ramping VDDA of the whole analog part from 0 V stopped with "Timestep too
small, trouble with npn13g2" at 0.5 to 0.65 V, whichever npn13G2 the solver
named, with and without the card's self-heating. bias_ref alone ramps cleanly.
With self-heating off everywhere and the lean shifters, the 1 µs ramp at tt
now stops 0.72 µs into the run on bias_ref's QB (``signoff sim`` of the
startup_macro bench), and 4.7 µs in on QA with chgtol at 1e-13. The DC ratio
bench avoids the ramp (2.2). The start-up rows of the whole macro stay
pending.

2.4 bias_ref did not start at ss and -40 C on a slow ramp
---------------------------------------------------------

The start-up bench of the first full sign-off run gave 218 µs at slow_cold, and
its waveform showed that the core never started on the 1 ms ramp: 74 pA
through R_B, with gn at 1.17 V. The start-up detector watched gn, which sits
near its running level even at picoamperes, so it switched the kick off. The
detector now watches the nd branch, a mirrored copy of the core current, and
the bench now fails any run whose core ends below 30 mV across R_B. After the
change, ``signoff sim signoff/sauts.toml startup`` gives 0 µs at tt, slow_cold
and fast_hot (the core is up before VDDA reaches 95%).

2.5 Mismatch samples without an operating point
-----------------------------------------------

Two of the 20 mismatch samples of the offset bench failed their operating point
with a NaN in Q1, and the stability deck lost its operating point at
slow_cold. Their trigger was not isolated. Both decks now set
``rshunt=1e12``, a 1 TΩ path from every node to ground that leaks at most a
few picoamperes. With it, samples 1 and 4 converged when rerun by hand, and the
stability deck runs at all three corners.

2.6 Q1 starved in the safe state
--------------------------------

In reset and in the safe state every ``usel`` was 0, so all four unit sinks
went to Q2, Q1 carried nothing and the ΔVBE loop sat railed until the first
edge after START. Reset now holds ϕH high and ``usel`` at 0001, the first
state of a conversion (one unit on Q1, three on Q2). The shifters of ϕH and
``usel0`` enter sauts_analog crossed, so their safe output (low) gives the
same state while VDDD is absent.

2.7 bias_ref's sense node below ground
--------------------------------------

On the 1 µs ramp at tt the sense node s of bias_ref's start-up reached
−0.41 V, because XMSP's inversion charge was drawn out of s faster than its
pull-up restored it. The n+ junctions on s were forward-biased and the kick
was held off until VDDA reached about 2.6 V. About 150 fF of MIM from s to
VDDA now makes s follow the ramp. The start-up bench prints the least
voltage of s: at least +1.4 µV on both ramps at tt, slow_cold and fast_hot,
with the core up before VDDA reaches 95% at each.

2.8 Both ramps of the whole macro in one transient
--------------------------------------------------

The 1 µs and the 1 ms ramp of the whole analog part shared one transient,
so a stop on one voided both. Each ramp now has its own bench
(``startup_macro`` and ``startup_macro_slow``). Both still stopped on the
solver, at 7.2 µs (1 µs ramp) and 160 µs (1 ms ramp) at tt. A deck of
bias_ref, vcm_buffer, the extracted core, dem_switch, chop_amp and
current_steer repeated both stops, and ran cleanly without chop_amp. On the
fast ramp, chop_amp's stage 2 tail rises, switches on the folding sinks, and
the folding nodes fall from 2.3 V to 0.55 V in about 30 ns while the solver
takes 0.13 µs steps. On the slow ramp the stop falls where bias_ref's core
starts, at VDDA of about 0.53 V. The solver never recovered from the failed
step whatever the iteration limit, method, gmin, KLU or reltol. The start-up
benches now run with trtol 1, which holds each step to its truncation-error
estimate and only makes steps smaller, and both ramps then pass at tt and
slow_cold.

The 1 ms ramp at fast_hot then stopped at 607 µs, with VDDA at 2.19 V. The
base lines of Q1 and Q2 sit near 1.7 V, so the NMOS switches that swap R1
and R1/3 had about 0.45 V of gate drive and barely conducted (b1 at
1.652 V against r1 at 1.735 V). Each base switch now has a PMOS beside it on
the opposite phase, sized in the same 1:3 ratio, so the bases keep their DC
path at any supply.

With the bases mended, the 1 ms ramp still stopped at fast_hot at
607.8 µs, and after the vcm buffer's change of 4.9 also at tt (688 µs) and
slow_cold (277 µs). At fast_hot nothing in bias_ref or the core moved. Between
VDDA of 2.2 and 2.45 V chop_amp's stage 2 mirror diode leaves its pair's
drains about 50 mV above the tail, so the pair runs in triode and the tail no
longer follows the stage 1 outputs. The common-mode loop of the folding sinks
is then open, and the sinks pull one stage 1 output from 1.4 to 0.2 V within
2 µs. It returns once VDDA passes about 2.45 V, well below the 3.0 V
operating range, and nothing floats or leaves a physical bias, so the
circuit is unchanged. A gear step of 0.35 to 2 µs across that edge never
converged. The slow ramp now holds its step to 0.5 µs, which passes that
edge and the stop at slow_cold (bias_ref's start-up node and several
shifters resolving at VDDA of 0.83 V).

On the passing run at fast_hot, the test switch read closed while VDDA was
0.08 to 0.17 V. Below about 0.13 V the off leakage of level_up's pull-down
beats its weak pull-up, and the output inverter pulls en to about 0.1 V,
above VDDA/2. A wider keeper inside level_up brought en only to 0.072 V at
0.1 V of VDDA and would cost flip margin in all 17 copies, so the test switch
has its own 3 µm NMOS that holds en low whenever enb is high. It keeps en at
or below 18.5 mV over a DC sweep of 0 to 0.6 V at fast_hot, and it is off in
test mode.

With the coarse trim strips and the 60 µm capacitor unit the 1 ms ramp at
fast_hot stopped again at 607.9 µs, at the same chop_amp edge, in the
clean-clone CI run of commit b83b4bb. Copies of that deck with the step held
to 0.2 µs and 0.1 µs ran through (0 µs, 0.78 mV of reverse VBE, switch open,
in 122 and 225 s of CPU), and so did the tt and slow_cold decks of the same
run at 0.2 µs. The bench now holds the step to 0.2 µs, and in the
clean-clone CI run of commit 8384376 it passed at tt, slow_cold and
fast_hot.

2.9 A filtered rail starved bias_ref's start-up
-----------------------------------------------

bias_ref was moved onto its own rail, fed from VDDA through about 4 kΩ of
rppd and held by 3.7 pF of MIM, to keep the switching current of the level
shifters and the comparator off QA and QB (1.6). The startup bench at tt then
never started and stopped on the solver at 294 µs, the stability bench lost
the operating point of the ΔVBE loop and the vcm loop's crossover, and the
DC ratio at slow_cold found no operating point (``signoff sim`` of the
startup, stability and system benches on the working copy). The start-up
circuit pulls every mirror gate down at once, so its whole surge passes
through the resistor. The failures were not traced further, the rail was
dropped before any whole conversion had run with it, and bias_ref runs from
VDDA.

3. Logic
========

3.1 The start value of the accumulator was unsigned
---------------------------------------------------

The decimator saturated TEMP at +256 °C. The package multiplied the negative
offset by an unsigned constant, so the start value wrapped to a large positive
number. The constant is now a ``longint``. The logic testbench caught it by
checking every result against its own sinc² sum.

3.2 Two phases rose on one CLK edge
-----------------------------------

The sequence of the plan raises ϕ2 and ϕ2d (and ϕ1 and ϕ1d) on one CLK edge,
which the logic testbench flags. ϕ1d and ϕ2d now rise one CLK cycle before ϕ1
and ϕ2, so every phase edge has a CLK edge of its own.

3.3 ϕ1 and ϕ1d rose together after reset
----------------------------------------

The tick counter left reset at 0, so the first CLK edge after reset moved it
to 1 and raised ϕ1 and ϕ1d together. The counter now leaves reset on its last
tick, and the logic testbench checks the first edge after reset too.

3.4 Six edge times, the reset synchroniser and TRIM at START
------------------------------------------------------------

Giving every phase edge a CLK edge of its own (3.2) made nine edge times a
clock, which set the cost of the conversion (1.14). The hazard of 3.2 is an
overlap between the two phase groups only, so ϕ1 and ϕ1d now rise together
at tick 0, ϕ1 falls at 30 and ϕ1d at 31, ϕ2 and ϕ2d rise at 32, ϕ2 falls with
the strobe's rise at 62, and ϕ2d and the strobe fall at 63. One flip-flop
takes the comparator's decision on the edge of tick 63, a CLK cycle after
the strobe rose, and it steers from tick 0. TEMP and DONE now move on tick 0
as well, and TEST reaches the switch at the next boundary, so every output
into the analog part moves on one of the six ticks.

RST_N reached every flip-flop without a synchroniser, so a release near a
CLK edge could leave flip-flops in different states. It is now asserted at
once and released through two flip-flops on CLK, and tick 0 comes on the
third edge after the release. TRIM was loaded at the first boundary after
START, up to 63 CLK cycles later. It is now taken in the cycle that accepts
START and reaches the ladder at the next boundary, before the two reset
clocks. The logic testbench releases reset at ten offsets within a CLK
period, changes TRIM right after START on ticks 20, 40 and 63, and checks
that every analog-bound output moves only on the six ticks. It fails on the
previous RTL with 38,347 errors, and on three planted slips (no
synchroniser, TRIM at the boundary, bs taken at tick 62).

4. Blocks
=========

4.1 Test-mode temperature
-------------------------

The test-mode bench (TEST high, 1, 3 and 10 µA forced through CAL_P and CAL_N)
first read Q_CAL's temperature −1.0, −5.0 and +6.4 °C off at tt, slow_cold and
fast_hot. Two causes were found and removed:

- The switches had 10 kΩ of series poly in each path, 22 kΩ in all, whose
  0.4% change from 1 to 10 µA was about 0.9 mV at 10 µA. The poly is gone, and
  the path is now about 1.8 kΩ at tt. Off leakage stays at 0.0137% at
  fast_hot.
- The evaluation took the card's ideality nf = 1.018 as constant, but the card
  has tnf = 1.5e-4/K, so n is 1.033 at 125 °C. The bench now solves
  b = n(T)·kT/q for T.

The errors were then +0.94, +0.28 and +2.06 °C (the sign-off run of commit
a0bfa06), against the project's bound of ±0.5 °C. The crossed-corner runs
(crossed-corner results, section 4.4) found the last two causes on copies of
the bench:

- The card's reverse Early voltage (VER = 5.3 V) makes the base charge grow
  with VBE, so the slope of V against ln I is about 0.5% steeper than
  n(T)·kT/q at 25 °C. Q_CAL forced with no switch read +0.91 to +2.65 °C with
  the old evaluation and −0.02 to +0.12 °C with the card's factor in it. The
  bench now takes that factor (``signoff sim signoff/sauts.toml test_mode``
  after commit 9b2c23f gives −0.51, −0.64 and −0.47 °C).
- The collector-base switch path's resistance rises with current (951, 963
  and 980 Ω at 1, 3 and 10 µA at tt), which the fit's linear term cannot
  take. XMNB1 and XMNB2 are now 8 µm wide, which gives −0.25, −0.35 and
  −0.17 °C at tt, slow_cold and fast_hot (``signoff sim`` of the test_mode
  bench on the circuits of this round), with test_leakage at 0.024% at
  fast_hot, within its row and above the plan's 0.02% share.

4.2 Buffer compensation
-----------------------

The vb0 loop of vcm_buffer had 38.8° of phase margin at tt, broken at its
Miller node. Cc went from 36 µm to 62 µm square and the nulling resistor from
19 µm to 57 µm of rppd, which gives 52.8°, 53.8° and 51.4° at tt, slow_cold and
fast_hot. The vcm loop has 48.8° at slow_cold, the least of all nine loops.

4.3 Self-heating left out of the bipolars
-----------------------------------------

Two of the 16 static states at 125 °C failed their operating point on NaNs from
the card's self-heating, so Q1, Q2 and Q3 carry ``selft=0``. In the whole macro
the card also printed "The temperature limiting function received NaN" from
bias_ref's pair, so every npn13G2 now carries ``selft=0``, with its estimated
self-heating beside it (a few mK at most, and 24 mK for Q_CAL at 10 µA of test
current). By hand, with the
card's 11.3 kK/W for Nx = 1, the transistor with three units runs about 8 mK
hotter than the one with one, which lowers ΔVBE by about 15 µV at 25 °C
(0.05%). The shift is close to PTAT, so the trim removes most of it, but it is
not in any figure yet.

4.4 α of the plan left 0.11 °C of curvature
-------------------------------------------

With R2 of 48 units (α = 16), the DC ratio at tt gave 0.112 °C of residual
curvature about an end-point line, and the curvature bench 0.280 °C after the
trim at 25 °C. The same study at 47 units gave 0.025 °C and at 49 units
0.202 °C (``python3 -m sauts.alpha_study 47``, ``48`` and ``49``, run on the
48-unit netlist). R2 now has 47 units, and A and B were refitted.

The seventh trim bit (4.11) moves the nominal code from 32 to 64, which adds
32 segments of PTAT voltage to VBEtrim, about 12 mV at 25 °C. At code 64 the
same study gave 0.141, 0.043, 0.059, 0.150, 0.241 and 0.332 °C at 44 to 49
units (each value run alone with ``python3 -m sauts.alpha_study N`` on the
47-unit netlist). The first runs of 44 and 45 units read exactly the 46-unit
figure, because the study's netlist edit merged the top node of each removed
unit into the next one's, so it shorted one unit whatever the count. The
edit now ties every removed unit to the chain's ground end, and its test
removes one to four units. R2 now has 45 units (α = 15), and A and B were
refitted at code 64 (``python3 -m sauts.scale``).

4.5 Offset over the design target
---------------------------------

The offset row holds, but its 20 fixed-seed samples in the sign-off run of
commits de6f9c9, d50ecdd and a0bfa06 have a mean of −3.1 µV and a 3σ of 14.5 µV, against the design
target of 10 µV at 3σ. The first full run, on the 48-unit netlist, drew other
samples (the mismatch draws follow the device order) and gave −2.0 µV and
7.8 µV. The systematic part comes from the transients at each ϕH edge, about
−1 µV a clock at the nominal corner. Open.

The sign-off of commit 9b2c23f, the first with the extracted core, draws new
samples again, because the core's devices are now those of the layout (the
sinks in halves and the dummies). The row then fails: −44.8 to +31.3 µV as
mean and 3σ. Eighteen samples lie within −9.2 to +0.9 µV, and samples 1 and
20 read −31.9 and −51.6 µV, so the spread comes from two samples and not
from a shift of all of them. Samples 20 and 12 of the offset bench were rerun from the sign-off's own
decks with e1 − e2 saved. The loop holds e1 − e2 at the amplifier's offset
as the ϕL chopper leaves it: about ±1.6 mV in sample 12 (residual +0.06 µV)
and about ±15.8 mV in sample 20 (residual −51.6 µV). The residual grows
faster than the raw offset, and a raw offset of 16 mV is far out for the
input stage. The mismatch runs of the front end (4.7) agree: chop_amp's raw
offset moves I_PTAT by up to ±55% between the ϕH halves of a static state.
The first fix to try is a smaller raw offset in chop_amp's first stage
(larger input pair and loads), then the design target of 10 µV. No circuit
change was made in that round, and the row went on the pending list.

At the operating point stage 1 had an input-referred σ of 5.5 mV, of which
the folding sinks (2u/4u) carried 4.8 mV, the pair (4u/2u) 2.25 mV and the
loads 1.4 mV, so the worst sample was a normal draw for that sizing. The
sinks are now 4u/16u, the pair 16u/2u and the loads 4u/16u, an estimated
1.4 mV σ at the input. In the clean-clone sign-off of commit e785604 the 20
samples read −0.83 to +0.81 µV, a mean of +0.10 µV and a 3σ band of −1.27
to +1.47 µV, inside the design target of 10 µV.

4.6 Smaller items
-----------------

- The OTA kept 70 dB of gain from 0.6 to 2.6 V of output only, and integrator
  1 swung from 0.39 to 2.09 V in the stand-in modulator run at fast_hot
  (mended in part, 4.8).
- The comparator's latch sat at its metastable point at power-up and drew up to
  110 µA. Its pull-up is now weak and its pull-down wide, so it lands on bs = 0.
- C2 floated when every phase is low, and the first operating point failed.
  Two reset switches now hold both plates at vcm.
- sc_network had no vdda port, and its PMOS wells were taken from ph1 and ph1b.
  The port is now there and the wells sit at vdda.
- The DEM select lines switch up to 1.4 ns apart through level_up, which jumped
  the emitters by 0.3 V. 1.9 pF between e1 and e2 holds the step to 3 mV.

4.7 The trim range against mismatch
-----------------------------------

``make mismatch`` trims 20 fixed-seed mismatch samples of the front end at
tt at 25 °C and reads them at −40 and 125 °C (front-end mismatch results).
The trim codes run from 16 to 61, with a σ of 11.2 codes (about 1.1 °C), so
the mean plus 3σ is code 69, past the 6-bit range, and the process corners
move the nominal code by about −14 and +9 more (codes 5 and 54 at the
crossed corners ss_rc_bcs and ff_rc_wcs, crossed-corner results). The 6-bit
trim of ±3.2 °C does not cover 3σ of mismatch with the corners. A wider
range needs a seventh bit or a coarser step, and a coarser step costs trim
resolution against the budget's ±0.07 °C. Open.

The same study put most of the spread on the I_CTAT side (VBE, vbe_amp and
R2). Rerun on the front end of commit b83b4bb, with the smaller raw offsets
of chop_amp and vbe_amp (4.5) and the coarse trim strips (4.10), it gives
codes 22 to 58 with the same σ of 11.2 codes, while the static ratio's
error, which carries chop_amp's unchopped offset, fell from −15.5 to −7.0 °C
at worst (front-end mismatch results). Every sample trims inside the range
at tt, but the mean plus 3σ is code 71, and the crossings still need codes 5
to 54 (crossed-corner results), so the range is not wide enough for 3σ of
mismatch at every corner.

A sensitivity run on the same 20 samples (a scratch command bench that read
each sample's bipolar areas, currents and amplifier offsets at code 32 and
regressed the code on them, not kept) gave each bipolar's share of the
summed variance of the separate contributions as about 46% for Q3, 17% for
QA and 32% for QB, the last two through I_TRIM, and about 5% for Q1, Q2 and
everything else together. The separate contributions are not independent,
so these shares rank the sources and do not add up to the code's own
variance. The kit's bipolar card draws one area factor of
about 10% σ for each instance, whatever its Nx, so each single instance
spreads like one emitter. With QA as two instances of Nx=1 and QB as
sixteen, the σ at code 32 fell from 10.4 to 9.4 codes in the same run, and
with Q3 as four instances as well, to 8.9 codes. Q3's four units and a
seventh trim bit are now built, and the split of QA and QB was tried and
taken back (4.11).

The same runs found that the DC ratio taken as the mean of the per-state
ratios keeps the square of chop_amp's unchopped offset once mismatch is on,
because I_PTAT differs by up to ±55% between the two ϕH halves of a static
state. A conversion integrates both halves in every clock, so the mismatch
bench averages each ϕH pair's currents before the ratio. Without mismatch
both ratios are equal, so no locked row moves, but the curvature and system
benches should take the same pairing before any row runs with mismatch.

4.8 Integrator 1 left the OTA's high-gain range at fast_hot
-----------------------------------------------------------

The fast_hot conversion swung integrator 1 from 0.44 to 2.44 V, and a DC
sweep of the OTA with its own bias (the ``ota_gain`` bench) put its 70 dB
range at 0.50 to 2.76 V at tt, 0.41 to 2.65 V at slow_cold and 0.67 to
2.84 V at fast_hot. The low end is the NMOS cascode leaving saturation: at
fast_hot the long diode that biases it puts the folding nodes at 0.48 V,
because its VGS rises with temperature faster than the weakly inverted
cascodes' does. Shortening the diode alone put the 2 µA sinks into triode
and cost 7 dB at every corner. The sinks are now 16 µm wide, the cascodes
8 µm and the diode 5 µm long, which gives 0.39 to 2.64 V, 0.32 to 2.62 V and
0.52 to 2.68 V at tt, slow_cold and fast_hot with a peak gain of 82 to
84 dB.

Every capacitor of the loop is a count of one MIM unit, so the unit sets the
swings without moving a decision. The unit is now 50 µm square in place of
45.6 µm, which scales both swings by 0.83. In ten-clock trials at fast_hot
integrator 1 then swung from 0.60 to 2.03 V against 0.48 to 2.18 V before,
with the same supply current to 1 nA, so the same bits.

The whole fast_hot conversion of the clean-clone sign-off of commit e785604
still took integrator 1 down to 0.39 V, below the 0.52 V where the gain
falls under 70 dB at that corner (60 dB at 0.45 V). Its bitstream error was
+1.6e-5, so the leak at the bottom of the swing does not show in the row,
but the swing is not inside the high-gain range with margin.

The unit is now 60 µm square, which scales both swings by another 0.69. In
ten-clock trials at fast_hot integrator 1 swung from 0.78 to 1.81 V against
0.60 to 2.03 V with the 50 µm unit, with the same supply current, and the
whole fast_hot conversion of this round took it from 0.64 to 1.88 V, 0.12 V
inside the 70 dB range (1.18). The larger C2 takes about 5 µs to draw its
charge through its 1 MΩ, well inside the 29 µs of ϕ1. The loop capacitors
take about 0.07 mm².

4.9 The vcm buffer's margin fell below 45°
------------------------------------------

With the wire loads of this round, chop_amp's output through a drain and
the larger loop capacitors, the vcm loop of vcm_buffer fell to 47.5° at tt
and 44.3° at slow_cold (stability bench). Its output pole, set by the 34 pF
of decoupling, sits only a few times above the 133 kHz crossover, and the
nulling resistor of 60 µm put its zero far above both. On copies of the
slow_cold deck, Cc of 70 µm in place of 58 µm gave 49.0°, and the resistor at
120 µm 49.1° and at 180 µm 53.8°. The resistor is now 180 µm of rppd, which
gives 57.0°, 53.8° and 58.6° for the vcm loop at tt, slow_cold and fast_hot,
and the least margin of all nine loops is 50.7° (the vb0 loop at fast_hot).

4.10 Coarse trim strips
-----------------------

The trim ladder's upper bits switch rppd strips of 8, 16, 32 and (since
4.11) 64 fine segments, each shorted by an NMOS of 60 µm by 0.45 µm while
its bit is 0.
Each strip is one piece of the fine segments' width, so it carries two
contact heads in place of 2N. By the card a fine segment is 27 Ω of heads and
99.5 Ω/µm of body, and the strips are 59.49, 119.26, 238.79 and 477.86 µm
long, which makes them equal to 8, 16, 32 and 64 segments at 25 °C within
0.02%. At 125 °C a
strip reads 0.4% above its count of segments, because it has the body's
temperature coefficient, which is also that of the long R_B units that set
I_TRIM, so the coarse part of the tap voltage tracks the PTAT reference better
than the fine segments do.

The shorting switches carry I_TRIM. With 2.2 V of gate drive each is about
31 Ω at 25 °C and 44 Ω at 125 °C, so the three together add about 47 µV to
the tap at code 0 and 25 °C, under a seventh of a step. What a one-point trim
leaves of it is its rise above PTAT, about 25 µV or 0.01 °C at 125 °C. At
code 63, with every switch off, the tap at 125 °C lay within 3 µV of the sum
of the segments, so their off leakage does not show. These figures come
from a DC run of the ladder alone with 0.5 µA forced into its top, which was
not kept as a bench. The curvature bench at tt (``signoff sim`` on the
working copy) gives 0.045 °C at code 32 with this ladder, against 0.031 °C
before.

4.11 Unit bipolars and a seventh trim bit
-----------------------------------------

The sensitivity run of 4.7 put most of the code spread on the area draw of
Q3 and of QA and QB, and the kit draws it once for each instance. Q3 is now
four instances of Nx=1, drawn two on each side of Q1 and Q2. Each unit
keeps Q3's former 0.5 µA, so VBE is unchanged, and bias_ref gives the extra
1.5 µA (iq3) from a copy of three times I_TRIM's mirror straight into vbe,
outside the ladder. The supply current rises by 1.5 µA. QA as two instances
of Nx=1 and QB as eight of Nx=2 would have kept the ratio of 8 and cut the
spread of ln(A_B/A_A) from 14% to 8%, but three of five conversions then
stopped on the solver at QA (1.19), so the pair stays as it was and the
wider range has to cover its share.

The range is widened by a seventh bit: a 64-segment rppd strip with its own
60 µm shorting switch, a seventh TRIM pin through the logic and a seventh
static shifter. The nominal code is 64, and the range covers 0 to 127 steps
of about 0.1 °C. TRIM_BITS and TRIM_NOMINAL in the logic's package set the
width and the reset code, and the Python benches read them from there. The
nominal code adds 32 segments to VBEtrim, so α and the reading scale were
refitted (4.4).

The wider range costs the curvature bench's bisection a ninth DC run at
25 °C. In a clean-clone run of ``.ci/run`` on commit 9497d2e, with three
other jobs beside it on 8 cores, each DC run took about 2 minutes, and the
bench reached its 30-minute limit at the seventh of its eight temperatures.
The curvature bench now trims with the line search of the mismatch study
(a line through codes 32 and 96 and a walk to the bracketing pair), which
picks the bisection's code for a monotonic reading in 3 or 4 DC runs, so
the bench takes 10 or 11 DC runs in place of 16.

4.12 The comparator bench read a whole strobe period
----------------------------------------------------

In the clean-clone run of ``.ci/run`` on commit d0a3752 the comparator bench
read 10001.5 ns at slow_cold with every decision right. The latch powered up
with bs high, and the first strobe's decision kept it high, so the first
crossing of bs came one strobe period later. The crossed-corner record had
met the same power-up state at two ends that are not crossings and proposed
a known first state. The bench now gives the comparator a strobe at +1 mV
ahead of the four measured ones, so bs is low before the first of them and
each measured decision must move it. ``signoff sim signoff/sauts.toml
comparator`` on the working tree then gave 1.86, 2.00 and 1.99 ns at tt,
slow_cold and fast_hot, with no wrong decision. The latch holds either
state between strobes and every conversion starts with a decision, so the
circuit is unchanged.

5. Drawn core
=============

5.1 Magic's netlist turns self-heating back on
----------------------------------------------

The netlist that Magic extracts from the drawn core gives each npn13G2 only
its Nx, so the card's default ``selft=1`` returns, with the thermal node that
stalls the solver at microamperes (4.3). ``make layout`` therefore writes the
simulation netlist from Magic's with ``selft=0`` added to every bipolar
(``sauts/extracted.py``), and the macro's configuration names that file as the
core's extracted netlist. It holds all of Magic's capacitance, and signoff
matches it to the schematic. The core's own configuration simulates Magic's
netlist unchanged. Its bench is one operating point, where the few microwatts
in each bipolar heat it by a few millikelvin at the card's thermal
resistance.

5.2 ΔVBE reads above kT/q·ln 3
------------------------------

The core bench puts one unit sink on Q1 and three on Q2 and reads ΔVBE 1.3 to
4.1% above kT/q·ln 3 across the corners, on the schematic and the extracted
core alike. The card's forward ideality is 1.018, which accounts for 1.8%, and
the rest grows with temperature and current. The row of the core therefore
allows 0 to 5%, where a lost or doubled unit sink moves the figure by tens of
percent.

5.3 The extraction merges Q3's units
------------------------------------

Magic joins parallel bipolars into one instance with the summed Nx, so the
extracted core held Q3 as one npn13G2 of Nx=4, which the card would again
give a single area factor in a mismatch run. ``make layout`` now passes the
schematic to ``sauts/extracted.py``, which splits a merged bipolar back into
the schematic's instances where their nodes and total Nx match. Q_CAL,
drawn as one Nx=4 device, is left alone.
