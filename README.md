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
the other blocks are schematics. Rows without a figure are on the pending
list, `signoff/pending`, with their reasons.

The figures come from `signoff run signoff/sauts.toml` on a clean clone of
commit ac1ee56 (the CI script), which ended SIGNOFF OPEN with every failure on
the pending list. The CI run took 104 minutes on 8 cores, 100 of them in the
sign-off, most of that in the five conversions side by side.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| curvature | ±0.4 °C | 0.029 °C peak after the trim at 25 °C (code 32) | tt |
| amp_offset | ±30 µV, 3σ | −18.7 to +11.2 µV (mean ± 3σ of 20 fixed-seed samples) | tt |
| supply_sensitivity | 0.5 °C/V | 0.088 °C/V | tt |
| test_leakage | 0.05% | 0.0137% (68.5 pA from a pin at VDDA) | fast_hot |
| stability | ≥ 45° | 48.7° least, of 24 loop figures at 3 corners (the vcm buffer at slow_cold) | tt, slow_cold, fast_hot |
| startup | 100 µs | 0 µs for 1 µs and 1 ms ramps (bias_ref is up before VDDA reaches 95%) | tt, slow_cold, fast_hot |
| bitstream | ±0.0005 | −0.00070 at tt, −0.00071 at slow_cold, −0.00105 at fast_hot (section 4) | pending |
| reading | ±1.0 °C at 25 °C | −0.51 °C (TEMP 24.492 °C, trim code 32) | tt |
| supply_current | 80 µA | 44.9 µA | tt |
| reading_ends | see the limits file | none: the tt conversions at −40 and 125 °C stopped part way | pending |
| model_agreement, trim_error and the stretch rows | see the limits file | none yet | pending: the model is not built |
| logic_reset | 0 | 0 unknown outputs, RTL and gate netlist | no corner |
| logic_bench, setup_slack, hold_slack, route_violations | see the limits file | none yet | pending: the testbench is not yet around the model, and the flow script is not built |

The project adds rows of its own for the whole-macro start-up with VDDD
absent, for the safe state of `level_up` (3.2e-7 V at worst, at fast_hot,
against 0.3 V), for the comparator (a longest decision of 1.96 ns against
5 ns and no wrong decision at ±1 mV, at tt, slow_cold and fast_hot) and for
the test mode. The whole-macro start-up has no figure
yet, and the test mode reads Q_CAL's temperature +0.28 to +2.06 °C off across
the corners against a bound of ±0.5 °C. Both are on the pending list.

The reading scale in `rtl/sauts_pkg.sv` is A = 748.396 K and B = −278.818 °C,
from a least-squares line through the DC ratio at tt, trim code 32, −40 to
125 °C (`python3 -m sauts.scale`), whose residual is within ±0.03 °C. α is
47/3 because `make alpha-study` left the least curvature there of 47/3, 48/3
and 49/3 (`doc/results/alpha_study.txt`).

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
startup_macro, test_mode, level_shift and comparator), `make gates` writes the gate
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

sauts_analog has 713 kit devices. The solver options (gear, reltol 1e-3,
2 µs maximum step) were chosen on two-clock trials: an edge time then costs
about 50 accepted time points, and trap, though faster, rings in the static
states of the DC ratio (design notes 1.5).

The table below gives the system runs of the clean-clone sign-off of
ac1ee56, five side by side with the rest of the sign-off on 8 cores. The same
five runs of the same circuits outside the sign-off (design notes 1.10) gave
the same figures and stopped at the same instants.

| Run | Result | Accepted, rejected time points | CPU time |
|---|---|---|---|
| tt | whole conversion: TEMP 24.492 °C (−0.51 °C), bitstream mean 0.4052810 against a DC ratio of 0.4059854 (−0.00070), 44.9 µA, integrator 1 from 0.46 to 2.15 V, integrator 2 from 0.72 to 1.78 V | 119,085, 19,547 | 4626 s |
| slow_cold | whole conversion: TEMP −41.41 °C (−1.41 °C), bitstream mean −0.00071 from the DC ratio of 0.3179353, 31.9 µA | 115,507, 17,866 | 4457 s |
| fast_hot | whole conversion: TEMP 125.70 °C (+0.70 °C), bitstream mean −0.00105 from the DC ratio of 0.5415705, 66.0 µA, integrator 1 from 0.40 to 2.44 V | 124,910, 21,305 | 4793 s |
| tt at −40 °C | stopped at 11.63 ms, 35 ns after a strobe rise | | |
| tt at 125 °C | stopped at 2.44 ms, 5 ns after a strobe rise | | |

Each stop is "Timestep too small" on bias_ref's QA at a fast event of the
comparator's strobe. Two findings of these runs changed the circuit: C2's
sampling kicked integrator 1's input by up to 0.8 V, which raised I_PTAT by
0.7% over the clocks and put the bitstream 0.0013 high (design notes 1.8),
and the old latch took 35 ns to decide, when most conversions stopped (design
notes 1.9). The bitstream row is still missed, now on the low side, by
0.0002 at tt and slow_cold and 0.0006 at fast_hot. One conversion takes 75 to
80 minutes of CPU under that load, over the 60 minutes that the plan allows.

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
extracted core, which ended SIGNOFF PASS with zero DRC errors and an LVS
match, before the commit that drew the core.

| Row | Limit | Figure | Corners |
|---|---|---|---|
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
