=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work, and a second reading of the plan and
the specification added SR1 to SR3. DR13 to DR16 come from the review of the
move from d_cosim to XSPICE gates, DR17 and DR18 from the review of the
first cut, and DR19 to DR26 from the review of the corners work. The table
below keeps each finding with its failing case, its severity, the fix as
built and the test or run that covers it. A covering test marked *planned*
has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - DEM index stepped every clock locks onto a 0110 bitstream near 62 °C,
       and unit sinks off by 0.5% then give −1.0 °C.
     - serious
     - The sequencer advances the DEM index every 32 modulator clocks and
       toggles ϕL every 64, both counted from START (``sauts_sequencer.sv``).
     - ``tests/logic/tb_sequencer.sv`` checks the 32-clock hold, the 64-clock
       ϕL hold and the restart at START, run by ``pytest``. The mismatch
       sweep of the model and the system run at 62 °C are *planned*.
   * - DR2
     - Collectors at VDDA put npn13G2 past its 1.6 V VCE limit, and
       avalanche gives about 0.75 °C/V.
     - serious
     - Q1 and Q2 have their collectors at VB0 (``dvbe_core.sp``), held by
       ``vcm_buffer``.
     - The supply bench prints VCE of Q1 and Q2 at 3.0 and 3.6 V beside the
       sensitivity.
   * - DR3
     - Feed-forward too weak with C1 = C2, so integrator 1 swings ±4.3 V.
     - serious
     - C2 is one MIM unit of the sixteen in C1, and quarter-size copies reach
       integrator 2 in ϕ1 (``sc_network.sp``, ``current_steer.sp``).
     - The system bench prints the swing of integrator 1: 0.46 to 2.15 V in
       the whole tt run of design notes 1.10, after C2 got its series
       resistor (1.8). The model sweep of μ is *planned*.
   * - DR4
     - An R2/R1 error of 0.24% at the PCell default width is −1.0 °C at
       125 °C at 3σ.
     - serious
     - Every unit of R1, R1/3 and R2 is rppd 2.6 µm by 270 µm, drawn as
       interleaved units with a dummy at each end (``layout/dvbe_core.py``).
     - The core's own configuration (``signoff/core.toml``) reads R2/R1 on
       20 fixed-seed mismatch samples of the extracted core: σ/mean is
       0.029% against 0.035% (``signoff run signoff/core.toml`` in the
       clean-clone CI run of 9b2c23f). ``make mismatch`` trims 20 samples of the
       front end at 25 °C: −0.51 to +0.66 °C at 125 °C at 3σ with the 6-bit
       trim, and −0.40 to +0.79 °C over 16 samples with the 7-bit trim, with
       the spread mostly on the I_CTAT side (front-end mismatch results).
       The model's 3σ row is *planned*.
   * - DR5
     - Budget shares not held by the rows, and their sum over ±1.0 °C at
       125 °C.
     - serious
     - The budget in the plan is worked at 125 °C with targets summing to
       ±0.85 °C. SR1 adds the trim reading.
     - Curvature, leakage and supply benches. The model's trim_error row is
       *planned*.
   * - DR6
     - Single-conversion quantization makes model_agreement pass only by
       chance.
     - serious
     - Not built: the model does not exist yet.
     - *planned*: system bench against the model, bit by bit.
   * - DR7
     - 30 µV of offset costs 0.19 °C, not 0.08 °C.
     - moderate
     - Design target of 10 µV at 3σ for the nested chopper.
     - Offset bench, 20 fixed-seed samples. On the extracted core two samples
       read −31.9 and −51.6 µV, so the row fails and is pending (design
       notes 4.5).
   * - DR8
     - Nominal VBE and α did not match the kit, and α = 18 leaves about
       1.0 °C of curvature.
     - moderate
     - α from unit counts. At the nominal trim code of 64 the study left
       the least curvature at 45/3, so R2 has 45 units (α = 15).
     - ``make alpha-study`` runs the curvature at α = 44/3, 45/3 and 46/3,
       recorded in ``doc/results/alpha_study.txt``.
   * - DR9
     - ϕ1d falling and ϕ2d rising on one CLK edge let level-shifter skew
       decide their order.
     - moderate
     - The two phase groups never overlap. ϕ1 and ϕ1d rise together at tick
       0, ϕ1 falls at 30 and ϕ1d at 31, ϕ2 and ϕ2d rise at 32, ϕ2 falls at
       62 and ϕ2d at 63, so one CLK cycle with both groups low separates
       them (revised with DR24, design notes 3.4).
     - ``tests/logic/tb_sequencer.sv`` checks that the groups never overlap,
       that both phases of a group rise together and that the delayed phase
       falls one cycle later, from the first edge after reset on. The
       transistor-level overlap check is *planned*.
   * - DR10
     - The test path reads ΔVBE 2 K off through switch resistance, and an
       Nx = 1 device heats by 0.3 K.
     - moderate
     - Q_CAL is npn13G2 with Nx = 4. The tester forces three currents, and
       the evaluation removes a constant series resistance and takes the
       card's n(T) and reverse Early factor (design notes 4.1). The README,
       section 1, states this procedure, and that a two-current ΔVBE or an
       ideality of 1 is not a valid reading.
     - ``test_mode_temperature`` row (``test_mode`` bench, SR2) with TEST
       high: −0.25, −0.35 and −0.17 °C at tt, slow_cold and fast_hot in the
       clean-clone run of d0a3752, on schematics.
   * - DR11
     - Without VDDD, a level shifter may power up closed and put 3.3 V
       reverse across Q_CAL.
     - moderate
     - ``level_up`` takes both polarities from the logic, which are both low
       while VDDD is absent. Its latch then powers up with out low, because
       the PMOS that pulls x up is twice as strong as its partner and a
       keeper holds xb low. The test switch parks Q_CAL with base and emitter
       at VSSA.
     - The ``level_up_safe_state`` row (``level_shift`` bench, VDDA ramps of
       1 µs and 1 ms with both inputs at 0 V). The whole-macro start-up
       bench, which prints Q_CAL's largest reverse VBE, still stops on the
       ramp and is pending.
   * - DR12
     - The system bench was budgeted at 400 devices and 20 minutes.
     - moderate
     - The system run prints its device count, accepted and rejected time
       points and CPU time. sauts_analog now has 722 devices (lean level
       shifters, design notes 1.5; the StrongARM latch, 1.9; the drawn core's
       split sinks and dummies).
     - The system bench at every corner, recorded in the README.
   * - SR1
     - Trim reading error left out of the budget: a deterministic 0.11 °C
       quantization error at 25 °C becomes 0.19 °C at 125 °C, and the sum
       reaches 1.09 °C.
     - serious
     - The curvature bench trims on the DC ratio, which has no quantization.
       The trim procedure for readings (fit over about 16 neighbouring codes)
       belongs to the model, which is not built.
     - *planned*: the model bench, with the budget line added.
   * - SR2
     - No bench turns the test mode on, so a shorted or open test path
       passes every row.
     - serious
     - ``test_mode`` bench: TEST high through ``level_up``, three forced
       currents, temperature solved with the series resistance eliminated
       and the card's ideality n(T). It found 22 kΩ of nonlinear series
       poly in the switch, now removed.
     - ``test_mode_temperature`` row of the project's configuration.
   * - SR3
     - START loads the accumulator, so TEMP read during a conversion shows
       about +234 °C.
     - serious
     - TEMP is a register loaded only when DONE rises. The accumulator is
       40 bits and the result saturates to 16 bits.
     - ``tests/logic/tb_sequencer.sv`` fails if TEMP moves during a
       conversion or at START, and checks each result against an
       independent sinc² sum.
   * - DR13
     - Nine distinct edge times a modulator clock, each costing at least 19
       time points, leave no room in the CPU budget at 6 points a µs.
     - moderate
     - CLK stays in the event domain, each logic output is bracketed so
       that its edge runs in few points, the shifters lost 99 devices, and
       the solver options were chosen on two-clock trials (design notes
       1.5). The nine edge times are kept.
     - The system bench prints accepted and rejected time points, CPU time
       and device count at every corner, recorded in the README. A whole
       conversion takes 116,000 to 127,000 accepted time points and 70 to
       80 minutes of CPU with five or more side by side, over the plan's 60
       (design notes 1.10 and 1.13), and the CI run of 9b2c23f 98 minutes: still
       open.
   * - DR14
     - The plan's phase sequence put ϕ2 and ϕ2d on one edge in one sentence
       and apart in another, so a model written from it runs ϕ2 one CLK
       early.
     - moderate
     - The edges are kept once, in ``rtl/sauts_pkg.sv``, which the
       sequencer and the system bench's brackets read. The model, not built
       yet, is to read them from there too.
     - ``tests/logic/tb_sequencer.sv``. ``tests/test_constants.py`` checks
       that the bench reads the edge ticks from the package.
   * - DR15
     - Synthesis re-encodes state, merges registers and leaves muxes, so a
       slip in the mapping to XSPICE reads about 170 °C while every
       RTL-level check passes.
     - serious
     - The gate netlist is built from the RTL at every run and held to it
       clock for clock.
     - ``tests/test_gates.py``: the gate netlist alone in ngspice against
       Icarus on the RTL over a whole conversion with a fixed pseudo-random
       bitstream, a planted change that must fail it, and the reset test on
       the mapped netlist. The ``logic`` bench adds the mapped netlist's
       unknown outputs to the reset row.
   * - DR16
     - A d_osc inside the macro leaves the CLK port out of the simulated
       subcircuit, and no bench feeds the clock through a source impedance.
     - moderate
     - ``sauts`` has CLK as an event port, fed by a d_osc in the system
       bench. It never enters the analog domain, so it has no source
       impedance; the README lists this departure.
     - The system bench instantiates ``sauts`` with its CLK port.
   * - DR17
     - Every dac_bridge edge into sauts_analog stopped the solver at the
       edge, so no conversion could run.
     - serious
     - The system bench brackets each CLK edge that can move a logic output
       with the corners of a PWL on an unloaded node (design notes 1.4), a
       simulation aid that the bench and the README name.
     - The system bench passes its edges at every corner. With the wire
       loads of design notes 1.11, the five conversions of the sign-off ran
       whole (design notes 1.13); earlier runs stopped on the solver within a
       few ns of a strobe rise (design notes 1.6, 1.7 and 1.10).
   * - DR18
     - Reset and the safe state put all four unit sinks on Q2, so the ΔVBE
       loop sat railed until the first edge after START.
     - moderate
     - Reset holds the first state of a conversion (ϕH high, one unit on
       Q1), and the shifters of ϕH and ``usel0`` enter crossed so the safe
       state is the same (design notes 2.6).
     - ``tests/logic/tb_sequencer.sv`` checks the reset state. The print of
       e1 − e2 and the R1 current in reset belongs to the whole-macro
       start-up bench, which is pending.
   * - DR19
     - I_PTAT left chop_amp through its output NMOS's source, so each entry
       into integrator 1 lost 0.5% of a clock's charge, the bitstream error
       of −0.00069 to −0.00123 at every corner.
     - serious
     - A common-gate PMOS in its own well between that source and the
       steering, and a quarter-size one for the copy, with a PTAT gate bias
       from ib into rppd (``chop_amp.sp``, design notes 1.15).
     - The 16-clock charge measurement at tt: no loss at entry within 0.02%.
       The bitstream row: −2.2e-5 at tt, −2.9e-5 at slow_cold and −1.4e-5
       at fast_hot (conversions of commit b83b4bb's circuits and options,
       design notes 1.18).
   * - DR20
     - chop_amp's folding sinks set a raw offset of 5.5 mV σ, and two of 20
       offset samples read −31.9 and −51.6 µV.
     - serious
     - Sinks 4u/16u, pair 16u/2u, loads 4u/16u, for an estimated 1.4 mV σ
       at the input; vbe_amp's sinks, pair and mirror got the same look.
     - The offset bench on 20 fixed-seed samples of the extracted core,
       −1.27 to +1.47 µV as mean ± 3σ in the clean-clone CI runs of
       e785604 and 8384376.
   * - DR21
     - bias_ref, dem_switch, ota, vcm_buffer, level_down, level_static and
       test_switch carried no wire capacitance.
     - moderate
     - Estimated wire loads on every net of those leaves and of chop_amp.
     - The stability bench at three corners (least margin 50.7°, the vb0
       buffer at fast_hot, after the vcm buffer's nulling resistor was
       tripled, design notes 4.9) and the conversions.
   * - DR22
     - bias_ref's start-up sense node fell to −0.41 V on the 1 µs ramp.
     - moderate
     - About 150 fF of MIM from s to VDDA (design notes 2.7).
     - The startup bench prints the least voltage of s, at least +1.4 µV at
       tt, slow_cold and fast_hot on both ramps.
   * - DR23
     - Both start-up ramps of the whole macro shared one transient, which
       stopped on the solver, so no start-up row of the macro had a figure.
     - moderate
     - One bench for each ramp, trtol 1 in both, and PMOS partners on
       dem_switch's base switches (design notes 2.8).
     - startup_macro, qcal_reverse_vbe and test_switch_power_up are met at
       three corners, and so are startup_macro_slow, qcal_reverse_vbe_slow and
       test_switch_power_up_slow, the latter with the step held to 0.2 µs
       since the trim ladder's change (clean-clone CI run of 8384376, design
       notes 2.8).
   * - DR24
     - Nine edge times a clock cost 73 CPU minutes a conversion.
     - serious
     - Six edge times (DR9 as revised), bs taken by one flip-flop at tick
       63, a bracket corner before each edge only, trtol 14 and 0.3 ns logic
       edges (design notes 1.14). The tap tree's 126 static switches gave
       way to three coarse strips with shorting switches, which takes
       sauts_analog from 735 to 573 kit devices (design notes 1.17).
     - The system bench's time points and CPU time at every corner: 45 to
       49 CPU minutes a conversion with eight to ten jobs on 8 cores
       (design notes 1.18), inside the 50 allowed and over the 40-minute
       target; the logic testbench's group and edge-tick checks.
   * - DR25
     - RST_N reached the flip-flops without a synchroniser, and TRIM loaded
       up to 63 CLK cycles after START.
     - moderate
     - RST_N released through two flip-flops on CLK; TRIM taken in the cycle
       that accepts START (design notes 3.4).
     - ``tests/logic/tb_sequencer.sv`` releases reset at ten offsets within a
       CLK period and changes TRIM right after START.
   * - DR26
     - Integrator 1 swung to 0.44 V at fast_hot, below the OTA's 70 dB
       range (0.67 V there).
     - moderate
     - Wider OTA sinks and cascodes with a shorter cascode diode (70 dB from
       0.52 V at fast_hot), and 60 µm MIM units for every loop capacitor,
       which scale both swings by 0.58 against the first cut (design notes
       4.8).
     - The ``ota_gain`` bench at three corners beside the swings of the
       system bench. Integrator 1 swings from 0.64 to 1.88 V at fast_hot,
       0.12 V inside the 70 dB range (design notes 1.18).
