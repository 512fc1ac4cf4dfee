# Sauts

Sauts is a smart temperature sensor macro for IHP SG13G2. It sits beside the
cores of a processor and reports the die temperature to thermal management,
with a target of ±1.0 °C after a one-point trim at 25 °C over −40 to 125 °C and
a 3.0 to 3.6 V analog supply.

Three npn13G2 transistors give ΔVBE and VBE. A nested-chopper amplifier forces
ΔVBE across R1, and a chopped amplifier forces a trimmed VBE across R2, so the
two currents are ΔVBE/R1 and VBEtrim/R2. A second-order charge-balancing
modulator on sg13_hv devices integrates one or the other by its bitstream, whose
mean is

    μ = α·ΔVBE / (VBEtrim + α·ΔVBE),   α = R2/R1 = 47/3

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

## 2. Results

The table below gives the state of every locked row. The ΔVBE core is drawn
(section 5), and every bench that holds it simulates its extracted netlist;
the other blocks are schematics. The netlist column says which a figure
comes from. No figure comes from the model, which is not built. Rows without
a figure are on the pending list, `signoff/pending`, with their reasons.

The figures come from `.ci/run` on a clean clone of commit 9b2c23f, which ran
`signoff run` on `signoff/core.toml` (SIGNOFF PASS) and on
`signoff/sauts.toml` in 98 minutes on 8 cores. The macro's run ended SIGNOFF
FAIL, because amp_offset failed on the first samples drawn with the extracted
core and was not yet on the pending list. It is now, with its figures, and
every other failure of that run was on the list.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| curvature | ±0.4 °C | 0.029 °C peak after the trim at 25 °C (code 32) | tt | extracted core, schematics elsewhere |
| amp_offset | ±30 µV, 3σ | −44.8 to +31.3 µV (mean ± 3σ of 20 fixed-seed samples), two samples at −31.9 and −51.6 µV (design notes 4.5) | pending | extracted core, schematics elsewhere |
| supply_sensitivity | 0.5 °C/V | 0.088 °C/V | tt | extracted core, schematics elsewhere |
| test_leakage | 0.05% | 0.0137% | fast_hot | schematics |
| stability | ≥ 45° | 48.7° least (the vcm buffer at slow_cold) | tt, slow_cold, fast_hot | extracted core, schematics elsewhere |
| startup | 100 µs | 0 µs for 1 µs and 1 ms ramps (bias_ref is up before VDDA reaches 95%) | tt, slow_cold, fast_hot | schematics |
| bitstream | ±0.0005 | −0.00076 at tt, −0.00077 at slow_cold, −0.00105 at fast_hot (section 4) | pending | extracted core, schematics elsewhere |
| reading | ±1.0 °C at 25 °C | −0.55 °C (TEMP 24.445 °C, trim code 32) | tt | extracted core, schematics elsewhere |
| reading_ends | ±1.0 °C | −0.55 °C at −40 °C, −0.93 °C at 125 °C | tt | extracted core, schematics elsewhere |
| supply_current | 80 µA | 44.9 µA | tt | extracted core, schematics elsewhere |
| model_agreement, trim_error and the stretch rows | see the limits file | none yet | pending: the model is not built | none |
| logic_reset | 0 | 0 unknown outputs, RTL and gate netlist | no corner | RTL and gate netlist |
| logic_bench, setup_slack, hold_slack, route_violations | see the limits file | none yet | pending: the testbench is not yet around the model, and the flow script is not built | none |

The project adds rows of its own for the whole-macro start-up with VDDD
absent, for the safe state of `level_up` (3.2e-7 V at worst, at fast_hot,
against 0.3 V), for the comparator (a longest decision of 2.05 ns against
5 ns and no wrong decision at ±1 mV, at tt, slow_cold and fast_hot) and for
the test mode, all from the same CI run on schematics. The whole-macro start-up still stops on the solver and has no
figure. The test mode reads Q_CAL's temperature −0.47 to −0.64 °C off across
the corners against a bound of ±0.5 °C, because the collector-base switch's
resistance rises with current (design notes 4.1). Both are on the pending
list.

Two records outside CI hold the corners and the mismatch. Each block's
shortest bench was run at four crossed corners on the schematics of commit
5ebe707 (`doc/results/crossed_corners.rst`):
the comparator bench's step is now 50 ns after one wrong decision at ff with
wcs passives, and the test mode and the whole-macro start-up failed as at the
locked corners. `make mismatch` trims 20 fixed-seed mismatch samples of the
front end at 25 °C and reads −0.33 to +0.18 °C at −40 °C and −0.51 to
+0.66 °C at 125 °C (mean ± 3σ, extracted core of commit 0baa68f, schematics
elsewhere; `doc/results/mismatch.rst`). Its trim codes run from 16 to 61, so the 6-bit
range does not cover 3σ of mismatch with the corners (design notes 4.7).

The reading scale in `rtl/sauts_pkg.sv` is A = 748.396 K and B = −278.818 °C,
from a least-squares line through the DC ratio at tt, trim code 32, −40 to
125 °C (`python3 -m sauts.scale` on the schematics of commit de6f9c9), whose
residual is within ±0.03 °C. α is
47/3 because `make alpha-study` left the least curvature there of 47/3, 48/3
and 49/3 (`doc/results/alpha_study.txt`, schematics of commit de6f9c9).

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
startup_macro, test_mode, level_shift and comparator), `make mismatch` runs
the front-end mismatch study (about 65 minutes on two threads), `make gates` writes the gate
netlist to `build/logic/`, `make layout-plot` redraws the layout plot, `make
signoff` runs the sign-off of the drawn core and then of the macro, and `make
alpha-study` records the residual curvature at α = 47/3, 48/3 and 49/3 in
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
- Each CLK edge on which the logic can move an output (ticks 0, 1, 30, 31, 32,
  33, 60, 62 and 63 of every modulator clock, read from `rtl/sauts_pkg.sv`) is
  bracketed by the corners of a PWL source on an unloaded node, 1 ns before
  and 3 ns after the edge, and each strobe rise has one more corner 10 ns
  after it, while the comparator's latch decides. ngspice gives a bridge's ramp none of the care it
  gives a source's corner, and without the brackets every bridge edge into the
  macro stopped the solver (design notes 1.4).

sauts_analog has 722 kit devices. The solver options (gear, reltol 1e-3,
2 µs maximum step) were chosen on two-clock trials: an edge time then costs
about 50 accepted time points, and trap, though faster, rings in the static
states of the DC ratio (design notes 1.5).

The table below gives the system runs of the clean-clone sign-off of
9b2c23f (extracted core, schematics elsewhere), five side by side with the
rest of the sign-off on 8 cores. The same
five runs outside the sign-off (design notes 1.13) gave the same figures to
the time point.

| Run | Result | Accepted, rejected time points | CPU time |
|---|---|---|---|
| tt | TEMP 24.445 °C (−0.55 °C), bitstream mean 0.4052204 against a DC ratio of 0.4059854 (−0.00076), 44.9 µA, integrator 1 from 0.52 to 2.15 V, integrator 2 from 0.73 to 1.79 V | 119,409, 21,481 | 4357 s |
| tt at −40 °C | TEMP −40.547 °C (−0.55 °C), bitstream −0.00069 from the DC ratio of 0.3190675, 35.6 µA | 119,550, 20,365 | 4309 s |
| tt at 125 °C | TEMP 124.070 °C (−0.93 °C), bitstream −0.00123 from the DC ratio of 0.5395653, 58.9 µA | 119,907, 18,636 | 4337 s |
| slow_cold | TEMP −41.453 °C (−1.45 °C, of which −0.88 °C is the DC ratio's own reading error at this corner), bitstream −0.00077 from the DC ratio of 0.3179353, 31.9 µA | 116,072, 17,655 | 4229 s |
| fast_hot | TEMP 125.703 °C (+0.70 °C, with +1.49 °C from the DC ratio's own reading error), bitstream −0.00105 from the DC ratio of 0.5415704, 66.0 µA, integrator 1 from 0.44 to 2.44 V | 126,669, 22,097 | 4602 s |

Every conversion runs whole since the comparator's inner nodes and level_up's
x and xb got their wire loads (design notes 1.11). Earlier runs stopped on
"Timestep too small" within a few ns of a strobe rise. The bitstream row is
missed on the low side at every corner. Its cause is a charge loss of I_PTAT
each time the steering sends it into integrator 1, whose input moves 56 mV
with the steering (design notes 1.12). A whole tt conversion outside CI with four times the OTA bias
(extracted core, design notes 1.12) gave −0.00046, and that change is not yet
in the circuits. One conversion takes
70 to 75 minutes of CPU under that load, over the 60 minutes that the plan
allows.

## 5. Drawn core

`layout/dvbe_core.py` draws dvbe_core with the kit's SG13_dev PCells and
straight wiring. Q3, Q1, Q2 and Q_CAL sit in one row between two dummy
bipolars. The four unit sinks and their reference are split into 1 µm halves
in the order ref 0 1 2 3 3 2 1 0 ref, so all five share one centroid. R1, R1/3
and R2 are 51 rppd units of 2.6 µm by 270 µm in one row, with R1 at units 13,
26 and 39, R1/3 at 27, R2 as a serpentine through the rest and a shorted dummy
at each end. The core is 195 µm by 332 µm (64,781 µm²).

![dvbe_core](doc/dvbe_core_layout.png)

`make layout` writes the GDS and the simulation netlist of the extraction to
`build/layout/`. Magic's netlist gives the bipolars the card's default
self-heating, so the simulation netlist adds `selft=0` to each, as in the
schematic (design notes 5.1). `signoff/core.toml` holds the core alone. The
table below gives its rows from `signoff run signoff/core.toml` on the
extracted core in the clean-clone CI run of 9b2c23f, which ended SIGNOFF PASS
with zero DRC errors, an LVS match and its planted fault caught.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| dvbe (ΔVBE of one unit against three, above kT/q·ln 3) | 0 to 5% | 2.4% at tt, 1.3% at slow_cold, 4.1% at fast_hot (design notes 5.2) | tt, slow_cold, fast_hot |
| alpha_mismatch (σ/mean of R2/R1, 20 fixed-seed samples) | 0.035% | 0.029% | tt |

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
