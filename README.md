# Sauts

Sauts is a smart temperature sensor macro for IHP SG13G2. It sits beside the
cores of a processor and reports the die temperature to thermal management,
with a target of ±1.0 °C after a one-point trim at 25 °C over −40 to 125 °C and
a 3.0 to 3.6 V analog supply.

Two npn13G2 transistors give ΔVBE, and a third, drawn as four units, gives
VBE. A nested-chopper amplifier forces ΔVBE across R1, and a chopped
amplifier forces a trimmed VBE across R2, so the two currents are ΔVBE/R1
and VBEtrim/R2. A second-order charge-balancing modulator on sg13_hv devices
integrates one or the other by its bitstream, whose mean is

    μ = α·ΔVBE / (VBEtrim + α·ΔVBE),   α = R2/R1 = 45/3

and a sinc² decimator in the 1.2 V domain turns 256 bits into TEMP in °C
(T = A·μ + B). R1 and R2 are units of one rppd size, so their sheet resistance
and temperature coefficient cancel in α, and α is set a little above its
bandgap value to cancel the curvature of VBE.

## 1. Block diagram

The diagram below shows the signal path and the two supply domains.

    VDDA domain, sg13_hv                                                VDDD domain, 1.2 V
    bias_ref ─bias─> dvbe_core + dem_switch + chop_amp ─I_PTAT─┐
       │                                                        ├─> current_steer ─> sc_network ─> comparator ─bs─> level_down ─> decimator ─> TEMP
       └─I_TRIM─> trim_ladder + vbe_amp (R2 in dvbe_core) ─I_CTAT┘     ota (x2)       vcm_buffer                    sequencer ─> level_up ─> phases
    TEST ─> level_up ─> test_switch ─> Q_CAL <─> CAL_P, CAL_N

Each analog block is one hand-written SPICE subcircuit in `circuits/`. The
parents `sauts_analog.sp` and `sauts.sp` only wire leaves together, and
`sauts.sp` adds the logic as the gate netlist that yosys synthesises from the
SystemVerilog in `rtl/`.

The test mode connects Q_CAL, an npn13G2 of Nx = 4 in the row of Q1 to Q3,
as a diode between CAL_P (collector and base) and CAL_N (emitter). The
test_mode_temperature row judges a reading taken this way:

1. Set TEST high, hold CAL_N at 0 V, force 1, 3 and 10 µA into CAL_P and
   measure V = V(CAL_P) − V(CAL_N) at each current.
2. Fit V = a + b·ln I + R·I through the three points. R takes out the
   series resistance of the pins and the switch path, taken as constant over
   the three currents.
3. Take the card's reverse-Early steepening (VER = 5.3 V) out of b and
   solve b = n(T)·kT/q for T, with the card's ideality
   n(T) = 1.018·(1 + 1.5e-4/K·(T − 300.15 K)).

A ΔVBE taken from two currents through the switches keeps the switch path's
IR drop. An ideality of 1 reads the absolute temperature 1.8% high (the
card's nf is 1.018), and leaving out the reverse-Early factor about 0.5%
high at 25 °C (the card's equations at a VBE of 0.7 V, no simulation).
Neither evaluation is a valid reading of Q_CAL (design notes 4.1).
`benches/test_mode.sp` is this procedure in ngspice.

## 2. Results

The table below gives the state of every locked row. The ΔVBE core is drawn
(section 5), and every bench that holds it simulates its extracted netlist;
the other blocks are schematics. The netlist column says which a figure
comes from. No figure comes from the model, which is not built. Rows without
a figure are on the pending list, `signoff/pending`, with their reasons.

Every figure below comes from one run of `.ci/run` on a clean clone of
commit d0a3752 beside the checkout, with an empty HOME, which took 80.8
minutes (444 minutes of user CPU) beside four jobs of lower priority. Its
core sign-off ended SIGNOFF PASS. Its macro sign-off ended SIGNOFF FAIL on
two rows besides the pending ones. The conversion at tt at −40 °C stopped
on the solver (design notes 1.19), so reading_ends has no figure there and
is on the pending list. comparator_delay read 10001.5 ns at slow_cold,
where the comparator powered up with bs high and the bench counted a whole
strobe period (design notes 4.12).
Commit 6993d8a gives the bench a known first state, and `signoff sim
signoff/sauts.toml comparator` on that working tree gave the figures in the
comparator rows below. A clean-clone run of 6993d8a has not been made.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| curvature | ±0.4 °C | 0.081 °C peak after the trim at 25 °C (code 64) | tt | extracted core, schematics elsewhere |
| amp_offset | ±30 µV, 3σ | −1.51 to +1.31 µV (mean ± 3σ of 20 fixed-seed samples) | tt | extracted core, schematics elsewhere |
| supply_sensitivity | 0.5 °C/V | 0.113 °C/V | tt | extracted core, schematics elsewhere |
| test_leakage | 0.05% | 0.024% | fast_hot | schematics |
| stability | ≥ 45° | 50.7° least (the vb0 buffer at fast_hot) | tt, slow_cold, fast_hot | extracted core, schematics elsewhere |
| startup | 100 µs | 0 µs for 1 µs and 1 ms ramps (bias_ref is up before VDDA reaches 95%) | tt, slow_cold, fast_hot | schematics |
| bitstream | ±0.0005 | −0.000023 at tt, −0.000007 at slow_cold, +0.000048 at fast_hot (section 4) | tt, slow_cold, fast_hot | extracted core, schematics elsewhere |
| reading | ±1.0 °C at 25 °C | −0.05 °C (TEMP 24.953 °C, trim code 64) | tt | extracted core, schematics elsewhere |
| reading_ends | ±1.0 °C | +0.14 °C at 125 °C; no figure at −40 °C, where the conversion stopped on the solver (pending) | tt | extracted core, schematics elsewhere |
| supply_current | 80 µA | 47.2 µA | tt | extracted core, schematics elsewhere |
| model_agreement, trim_error and the stretch rows | see the limits file | none yet | pending: the model is not built | none |
| logic_reset | 0 | 0 unknown outputs, RTL and gate netlist | no corner | RTL and gate netlist |
| logic_bench, setup_slack, hold_slack, route_violations | see the limits file | none yet | pending: the testbench is not yet around the model, and the flow script is not built | none |

The project adds rows of its own, on schematics:

| Row | Limit | Figure |
|---|---|---|
| startup_macro, startup_macro_slow | 100 µs | 0 µs on the 1 µs and the 1 ms ramp of the whole analog part with VDDD absent, at tt, slow_cold and fast_hot |
| qcal_reverse_vbe, qcal_reverse_vbe_slow | 1.6 V | 0.78 mV and 0.77 mV at worst |
| test_switch_power_up, test_switch_power_up_slow | 0 | 0 on both ramps |
| level_up_safe_state | 0.3 V | 0.32 µV at worst (fast_hot) |
| comparator_delay | 5 ns | 2.00 ns at worst (slow_cold), from `signoff sim` on commit 6993d8a; the clean-clone run of d0a3752 read 10001.5 ns at slow_cold (design notes 4.12) |
| comparator_decisions | 0 | 0 of four at ±1 mV, in both runs |
| test_mode_temperature | ±0.5 °C | −0.25, −0.35 and −0.17 °C at tt, slow_cold and fast_hot (clean-clone run of d0a3752, schematics), by the three-current fit with the card's n(T) and reverse-Early factor (section 1) |

Two records outside CI hold the crossed corners and the mismatch. Each
block's shortest bench was run at five crossed corners
(`doc/results/crossed_corners.rst`), on the circuits of commit e785604 and,
for the benches that reach the changed trim ladder and loop capacitors,
again on b83b4bb. Every row was met there, except that the 1 ms ramp of the
whole analog part stops on the solver at ss_cold_high. With the seventh trim
bit, the curvature bench was run again at the crossings on commit d0a3752,
and the codes that it found are in that record (section 3). The other
benches have not been run at the crossings on the circuits of this round.
`make mismatch` trims 20 fixed-seed mismatch samples of the front end at
25 °C. On the front end of commit 9497d2e, 16 samples ran and 4 reached the
bench's time limit beside the CI run. They trim at codes 43 to 92 of the
128, with a σ of 12.2 codes, and read −0.18 to +0.27 °C at −40 °C and −0.40
to +0.79 °C at 125 °C (mean ± 3σ, `doc/results/mismatch.rst`, section 4).

The reading scale in `rtl/sauts_pkg.sv` is A = 771.268 K and B = −276.886 °C,
from a least-squares line through the DC ratio at tt, trim code 64, −40 to
125 °C (`python3 -m sauts.scale` on the schematics of commit 31216b0), whose
residual is within ±0.042 °C. α is 45/3 because `make alpha-study` left the
least curvature there of 44/3, 45/3 and 46/3 (`doc/results/alpha_study.txt`,
schematics of commit 31216b0, design notes 4.4).

## 3. Use

The project needs the tools of this machine's image on PATH: ngspice 45 with
XSPICE, yosys with its built-in slang front end, Icarus Verilog, Magic, Netgen,
Python 3, a Python with the klayout module (`PYTHON_EXE`) and `signoff`, the
sign-off command of the design flow. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Two commands do all the set-up that they need on a fresh machine:

    make conversion    # one whole conversion at the typical corner (signoff sim ... system --corner tt)
    make test          # installs pytest, builds the logic, its gate netlist and the drawn core, runs the project's tests

`make layout` must run before `signoff sim` or `signoff run`, because every
bench that holds the core reads its extracted netlist (`make test` runs it).

Other targets: `make BENCH CORNER=tt` runs one bench at one corner (BENCH is
one of system, curvature, supply, offset, leakage, stability, startup,
startup_macro, startup_macro_slow, test_mode, level_shift, comparator and
ota_gain), `make mismatch` runs the front-end mismatch study (about 65
minutes on two threads), `make gates` writes the gate
netlist to `build/logic/`, `make layout-plot` redraws the layout plot, `make
signoff` runs the sign-off of the drawn core and then of the macro, and `make
alpha-study` records the residual curvature at α = 44/3, 45/3 and 46/3 in
`doc/results/alpha_study.txt`. `python3 -m sauts.system --clocks N` with the
SIGNOFF_ variables of a run folder stops a conversion after N counted clocks,
for trials of solver options.

## 4. System run

The system bench (`sauts/system.py`) simulates the whole macro, `sauts`, in
ngspice. The analog part is every leaf as transistors. The logic is the gate
netlist that yosys synthesises from `rtl/` at every run (`sauts/gates.py`),
written as XSPICE gates and flip-flops, so ngspice backs it up with the analog
state when it rejects a time step. `tests/test_gates.py` holds that netlist to
the RTL clock for clock over a whole conversion. Each logic output reaches its
level shifter through a dac_bridge and 1 kΩ of rppd, as from a logic buffer
cell, and each control comes with its complement.

The bench first measures the DC ratio of the same netlist, with the same solver
options, over the eight static states that a conversion visits. It then
releases reset, pulses START, runs 2 reset clocks and 256 counted clocks, and
prints the sinc²-weighted bitstream mean against that DC ratio, TEMP against
the die temperature, the mean VDDA current over the conversion, the swing of
both integrators, the device count of sauts_analog, the accepted and rejected
time points and the CPU time.

Two parts of the bench depart from a plain circuit, and both are simulation
aids:

- CLK has no source impedance. It is an event port of `sauts`, fed by a
  d_osc, and never enters the analog domain. A clock bridged from an analog
  source would add about 19 time points at each of its 33,000 edges.
- Each CLK edge on which the logic can move an output (ticks 0, 30, 31, 32,
  62 and 63 of every modulator clock, read from `rtl/sauts_pkg.sv`) gets a
  corner of a PWL source on an unloaded node 1 ns before the edge, and each
  strobe rise gets five more, 3, 10, 20, 30 and 40 ns after it, while the
  comparator's latch decides and s2 settles. ngspice gives a bridge's ramp none of the care it gives a
  source's corner, and without these corners every bridge edge into the
  macro stopped the solver (design notes 1.4).

The conversion runs with gear, reltol 1e-3, trtol 14 (given to XSPICE as
xtrtol), gmin 1e-11 and a 2 µs maximum step, and the logic's bridges make
0.3 ns edges. These were chosen on ten-clock trials at tt (design notes
1.14), and gmin on whole conversions (design notes 1.18). Ten clocks
took 6,049 accepted time points with nine edge times a clock and the
previous options, 4,494 with six edge times, and 3,390 with these options on
the circuits of this round, with the same supply current and integrator
swings within a few mV. KLU was tried and stopped on a singular matrix at two of five runs
of the DC ratio, so it is not used. trap, though faster, rings in the static
states of the DC ratio (design notes 1.5).

The table below gives the conversions of the clean-clone run of commit
d0a3752 (extracted core, schematics elsewhere), with five to eight jobs of
the sign-off and up to four of lower priority on 8 cores. sauts_analog has
582 kit devices.

| Run | Result | Accepted, rejected time points | CPU time |
|---|---|---|---|
| tt | TEMP 24.953 °C (−0.05 °C), bitstream mean against a DC ratio of 0.3913749: −0.000023, 47.2 µA, integrator 1 from 0.73 to 1.72 V, integrator 2 from 0.94 to 1.54 V | 70,097, 11,054 | 2813 s |
| tt at −40 °C | stopped at 15.630 ms on "Timestep too small" at bias_ref's QA, no figure (design notes 1.19) | | |
| tt at 125 °C | TEMP 125.141 °C (+0.14 °C), bitstream +0.000082 from the DC ratio of 0.5211758, 62.1 µA, integrator 1 from 0.72 to 1.81 V | 70,046, 10,140 | 2679 s |
| slow_cold | TEMP −40.813 °C (−0.81 °C, of which −0.81 °C is the DC ratio's own reading error at this corner), bitstream −0.000007 from the DC ratio of 0.3060870, 33.6 µA, integrator 1 from 0.71 to 1.62 V | 67,686, 10,228 | 2720 s |
| fast_hot | TEMP 126.641 °C (+1.64 °C, of which +1.60 °C is the DC ratio's own reading error at this corner), bitstream +0.000048 from the DC ratio of 0.5231477, 69.5 µA, integrator 1 from 0.69 to 1.89 V | 72,314, 11,881 | 2839 s |

Every conversion that ran meets the bitstream row with room: the largest
error is 8.2e-5 against 5e-4. A conversion takes 45 to 47 minutes of CPU,
inside the 50 allowed but over the 40 aimed at. The stop at −40 °C is the
solver's fault with the kit's bipolar card that design notes 1.6 to 1.19
follow, and it came back with this round's netlist. With QA and QB as unit
instances, three of five conversions of commit 31216b0 had stopped on QA
(design notes 1.19).

## 5. Drawn core

`layout/dvbe_core.py` draws dvbe_core with the kit's SG13_dev PCells and
straight wiring. Q3's four units, Q1, Q2 and Q_CAL sit in one row between two
dummy bipolars, in the order Q3 Q3 Q1 Q2 Q3 Q3 Q_CAL. The four unit sinks and
their reference are split into 1 µm halves in the order ref 0 1 2 3 3 2 1 0
ref, so all five share one centroid. R1, R1/3 and R2 are 49 rppd units of
2.6 µm by 270 µm in one row, with R1 at units 12, 24 and 36, R1/3 at 25, R2 as
a serpentine through the rest and a shorted dummy at each end. R2's count is
`R2_UNITS` in the script. The core is 188 µm by 332 µm (62,394 µm²).

![dvbe_core](doc/dvbe_core_layout.png)

`make layout` writes the GDS and the simulation netlist of the extraction to
`build/layout/`. Magic's netlist gives the bipolars the card's default
self-heating, so the simulation netlist adds `selft=0` to each, as in the
schematic (design notes 5.1), and splits the bipolars that Magic merges back
into the schematic's instances (design notes 5.3). `signoff/core.toml` holds
the core alone. The table below gives its rows from `signoff run
signoff/core.toml` on the extracted core in the clean-clone run of d0a3752,
which ended SIGNOFF PASS with zero DRC errors, an LVS match and its planted
fault caught.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| dvbe (ΔVBE of one unit against three, above kT/q·ln 3) | 0 to 5% | 2.4% at tt, 1.3% at slow_cold, 4.1% at fast_hot (design notes 5.2) | tt, slow_cold, fast_hot |
| alpha_mismatch (σ/mean of R2/R1, 20 fixed-seed samples) | 0.035% | 0.030% | tt |

## 6. Planted faults

Each planted fault is a patch in `tests/cases/faults/` that signoff applies to
a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Configuration | Caught by |
|---|---|---|
| The comparator's preamplifier gates swapped | `signoff/sauts.toml` | comparator_decisions (four wrong decisions of four) |
| The via of Q1's emitter to e1 left out of the drawn core | `signoff/core.toml` | LVS |

The fault that moves a figure of the model and the logic fault come with the
model and the logic testbench, and are on the pending list.

## 7. Documents

- `doc/design_review.rst` keeps every finding of the design review, its fix and
  the test that covers it.
- `doc/design_notes.rst` keeps each design failure met so far, with its cause
  and fix.
- The reference for the measurement principle is Pertijs et al., "A CMOS Smart
  Temperature Sensor With a 3σ Inaccuracy of ±0.5 °C From −50 °C to 120 °C",
  IEEE Journal of Solid-State Circuits, February 2005, sections II to V.
