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

## 2. Results

The table below gives the state of every locked row. The ΔVBE core is drawn
(section 5), and every bench that holds it simulates its extracted netlist;
the other blocks are schematics. The netlist column says which a figure
comes from. No figure comes from the model, which is not built. Rows without
a figure are on the pending list, `signoff/pending`, with their reasons.

The figures of the conversion (bitstream, reading, reading_ends and
supply_current) come from `signoff sim signoff/sauts.toml system` on copies
of the working tree with the circuits and solver options of commit 8384376
(design notes 1.18). The other figures come from `.ci/run` on a clean clone of
commit 8384376, read from the run folders of its macro sign-off once every
bench but the conversions had ended, while its conversions were still
running. Its core sign-off had ended SIGNOFF PASS. The macro's verdict is
not recorded here. An earlier clean-clone run of commit b83b4bb gave the same
figures, except that its 1 ms start-up ramp at fast_hot stopped on the
solver with the bench's earlier 0.5 µs step (design notes 2.8).

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| curvature | ±0.4 °C | 0.045 °C peak after the trim at 25 °C (code 32) | tt | extracted core, schematics elsewhere |
| amp_offset | ±30 µV, 3σ | −1.27 to +1.47 µV (mean ± 3σ of 20 fixed-seed samples) | tt | extracted core, schematics elsewhere |
| supply_sensitivity | 0.5 °C/V | 0.086 °C/V | tt | extracted core, schematics elsewhere |
| test_leakage | 0.05% | 0.024% | fast_hot | schematics |
| stability | ≥ 45° | 50.7° least (the vb0 buffer at fast_hot) | tt, slow_cold, fast_hot | extracted core, schematics elsewhere |
| startup | 100 µs | 0 µs for 1 µs and 1 ms ramps (bias_ref is up before VDDA reaches 95%) | tt, slow_cold, fast_hot | schematics |
| bitstream | ±0.0005 | −0.000022 at tt, −0.000029 at slow_cold, −0.000014 at fast_hot (section 4) | tt, slow_cold, fast_hot | extracted core, schematics elsewhere |
| reading | ±1.0 °C at 25 °C | −0.01 °C (TEMP 24.992 °C, trim code 32) | tt | extracted core, schematics elsewhere |
| reading_ends | ±1.0 °C | −0.09 °C at −40 °C, −0.02 °C at 125 °C | tt | extracted core, schematics elsewhere |
| supply_current | 80 µA | 45.7 µA | tt | extracted core, schematics elsewhere |
| model_agreement, trim_error and the stretch rows | see the limits file | none yet | pending: the model is not built | none |
| logic_reset | 0 | 0 unknown outputs, RTL and gate netlist | no corner | RTL and gate netlist |
| logic_bench, setup_slack, hold_slack, route_violations | see the limits file | none yet | pending: the testbench is not yet around the model, and the flow script is not built | none |

The project adds rows of its own, all met on schematics:

| Row | Limit | Figure |
|---|---|---|
| startup_macro, startup_macro_slow | 100 µs | 0 µs on the 1 µs and the 1 ms ramp of the whole analog part with VDDD absent, at tt, slow_cold and fast_hot |
| qcal_reverse_vbe, qcal_reverse_vbe_slow | 1.6 V | 0.79 mV and 0.78 mV at worst |
| test_switch_power_up, test_switch_power_up_slow | 0 | 0 on both ramps |
| level_up_safe_state | 0.3 V | 0.32 µV at worst (fast_hot) |
| comparator_delay | 5 ns | 2.05 ns at worst (slow_cold) |
| comparator_decisions | 0 | 0 of four at ±1 mV |
| test_mode_temperature | ±0.5 °C | −0.25, −0.35 and −0.17 °C at tt, slow_cold and fast_hot |

Two records outside CI hold the crossed corners and the mismatch. Each
block's shortest bench was run at five crossed corners
(`doc/results/crossed_corners.rst`), on the circuits of commit e785604 and,
for the benches that reach the changed trim ladder and loop capacitors,
again on b83b4bb. Every row was met there, except that the 1 ms ramp of the
whole analog part stops on the solver at ss_cold_high, and with the bench's
earlier 0.5 µs step at two hot crossings as well. The 25 °C trim needs codes
5 to 54 across the crossings.
`make mismatch` trims 20 fixed-seed mismatch samples of the front end at
25 °C. On the front end of b83b4bb it read −0.32 to +0.18 °C at −40 °C and
−0.52 to +0.56 °C at 125 °C (mean ± 3σ, `doc/results/mismatch.rst`), with
trim codes from 22 to 58 and a σ of 11.2 codes, so every sample trims inside
the 6-bit range at tt, but the range does not cover 3σ of mismatch together
with the crossed corners (design notes 4.7).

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

The table below gives the five conversions with the circuits and options of
commit 8384376 (extracted core, schematics elsewhere), each from `signoff sim`
of the system bench on a copy of the working tree, with eight to ten jobs on
8 cores. fast_hot ran with the same options given on the bench's command
line, before gmin went into the bench (design notes 1.18). sauts_analog has
573 kit devices.

| Run | Result | Accepted, rejected time points | CPU time |
|---|---|---|---|
| tt | TEMP 24.992 °C (−0.01 °C), bitstream mean against a DC ratio of 0.4059695: −0.000022, 45.7 µA, integrator 1 from 0.72 to 1.72 V, integrator 2 from 0.94 to 1.55 V | 70,245, 11,151 | 2921 s |
| tt at −40 °C | TEMP −40.094 °C (−0.09 °C), bitstream −0.000081 from the DC ratio of 0.3190613, 36.2 µA, integrator 1 from 0.68 to 1.64 V | 70,026, 10,751 | 2790 s |
| tt at 125 °C | TEMP 124.977 °C (−0.02 °C), bitstream +0.000026 from the DC ratio of 0.5395207, 60.1 µA, integrator 1 from 0.76 to 1.76 V | 70,053, 10,100 | 2752 s |
| slow_cold | TEMP −40.914 °C (−0.91 °C, of which −0.89 °C is the DC ratio's own reading error at this corner), bitstream −0.000030 from the DC ratio of 0.3179195, 32.5 µA, integrator 1 from 0.75 to 1.59 V | 67,717, 10,254 | 2727 s |
| fast_hot | TEMP 126.469 °C (+1.47 °C, of which +1.48 °C is the DC ratio's own reading error at this corner), bitstream −0.000014 from the DC ratio of 0.5415597, 67.3 µA, integrator 1 from 0.64 to 1.88 V | 72,302, 11,886 | 2833 s |

With the default gmin, the same circuits ran tt, tt at −40 °C, slow_cold
and fast_hot whole with bitstream errors of −8.3e-5 to −1.5e-5, and tt at
125 °C stopped at 8.255 ms on bias_ref's QA at a strobe rise (design notes
1.18). Every conversion that ran meets the bitstream row with room: the
largest error is 8.1e-5 against 5e-4. A conversion takes 45 to 49 minutes of
CPU with eight to ten jobs on 8 cores, inside the 50 allowed but over the 40
aimed at. The ten-clock trials of design notes 1.17 put the new trim ladder
at about 28% less analysis time than the full tap tree, but the whole runs
of this round had more jobs beside them than those of the previous round
(51 to 55 minutes), so the two figures are not measured alike.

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
schematic (design notes 5.1). `signoff/core.toml` holds the core alone. The
table below gives its rows from `signoff run signoff/core.toml` on the
extracted core in the clean-clone CI run of 8384376, which ended SIGNOFF PASS
with zero DRC errors, an LVS match and its planted fault caught. The core has
not changed since 9b2c23f, and the figures are the same (4.1% at fast_hot and
0.029% printed in that run).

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
