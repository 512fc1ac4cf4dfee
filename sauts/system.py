# ============================================================================
# system.py  Whole-circuit conversion against the DC ratio of the same netlist
# ============================================================================

import argparse
import os
import re
import resource
import sys
from pathlib import Path

from . import constants, frontend, gates, measure, spice

CLK_PERIOD_S = 1 / 1.024e6
CLK_DELAY_S = 0.1e-9
RESET_S = 5e-6
START_S = 62e-6
SETTLE_S = 10e-6
TRIM_CODE = constants.TRIM_NOMINAL
MAX_STEP_S = 2e-6
# Wall-clock limit of one conversion, with five running side by side in CI
CONVERSION_MINUTES = 80

# Corners of the breakpoint source, before and after each CLK edge that can
# move a logic output (None: no corner after)
BRACKET_S = (1e-9, None)
# More corners after each strobe rise, which shares its edge with the fall of
# phi2, so the step stays small while the latch decides and s2 settles. With
# only the one at 10 ns, tt at -40 and 125 C stopped on the solver about 30 ns
# after a strobe rise.
STROBE_CORNERS_S = (3e-9, 10e-9, 20e-9, 30e-9, 40e-9)

# Solver options of the conversion, chosen on trial runs (design notes). The DC
# ratio it is compared with is taken with the same options. XSPICE sets trtol
# to 1 unless xtrtol is given, so the conversion deck repeats it there. With
# the default gmin, tt at 125 C stopped on bias_ref's QA at a strobe rise.
TRUNCATION = 14
OPTIONS = f"method=gear reltol=1e-3 rshunt=1e12 trtol={TRUNCATION} gmin=1e-11"

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rhigh", "rsil", "cap_cmim")


# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------

def clock_edge(index):
    """Time of the index-th rising CLK edge of the bench's d_osc (init_phase 0)."""
    return (index + 0.5) * CLK_PERIOD_S + CLK_DELAY_S


def first_edge_after(moment):
    index = max(0, int(moment / CLK_PERIOD_S - 0.5))
    while clock_edge(index) <= moment:
        index += 1
    return index


def bracket_times(first, last, ticks, edge_ticks):
    """Edges from index first (tick 0) up to last on which the logic can move an output."""
    if first < 0 or last < first or not edge_ticks or min(edge_ticks) < 0 or max(edge_ticks) >= ticks:
        raise spice.SimulationError(f"no brackets for edges {first} to {last} with ticks {edge_ticks} of {ticks}")
    wanted = set(edge_ticks)
    return [clock_edge(index) for index in range(first, last + 1) if (index - first) % ticks in wanted]


def bracket_source(times, name="Vbracket", node="bracket", strobes=()):
    """PWL on an unloaded node whose corners sit just before and after each edge."""
    points, level, strobes = ["0 0"], 0, set(strobes)
    for moment in times:
        points.append(f"{moment - BRACKET_S[0]:.12g} {level}")
        level = 1 - level
        if BRACKET_S[1] is not None:
            points.append(f"{moment + BRACKET_S[1]:.12g} {level}")
        if moment in strobes:
            points += [f"{moment + after:.12g} {level}" for after in STROBE_CORNERS_S
                       if BRACKET_S[1] is None or after > BRACKET_S[1]]
    lines, line = [], f"{name} {node} 0 pwl("
    for point in points:
        if len(line) + len(point) > 96:
            lines.append(line)
            line = "+"
        line += " " + point
    lines.append(line + " )")
    return lines


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

def device_count(netlist_text, top="sauts_analog"):
    bodies = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist_text):
        models = []
        for line in re.sub(r"\n\+", " ", body).split("\n"):
            words = [word for word in line.split() if "=" not in word]
            if line[:1].lower() == "x" and words:
                models.append(words[-1].lower())
        bodies[name.lower()] = models

    def count(name):
        total = 0
        for model in bodies.get(name, []):
            if model in KIT_DEVICES:
                total += 1
            elif model in bodies:
                total += count(model)
            else:
                raise spice.SimulationError(f"{name} instantiates {model}, which is neither a cell nor a kit device")
        return total

    return count(top.lower())


# ----------------------------------------------------------------------------
# Conversion deck
# ----------------------------------------------------------------------------

def timing(scale, clocks=None):
    """First boundary, end of the counted clocks and stop time of a run."""
    # tick 0 comes once the reset synchroniser has passed the release
    first = first_edge_after(RESET_S) + scale["reset_stages"]
    boundary = first
    while clock_edge(boundary) <= START_S + CLK_PERIOD_S:
        boundary += scale["ticks"]
    counted = scale["conversion_clocks"] if clocks is None else clocks
    last = boundary + scale["ticks"] * (scale["reset_clocks"] + counted) + 2
    return first, boundary, last, clock_edge(last) + SETTLE_S


def deck(header, netlist, logic, scale, logic_supply, trim_code=TRIM_CODE, clocks=None, options=OPTIONS,
         max_step=MAX_STEP_S):
    first, boundary, last, stop = timing(scale, clocks)
    vdd_logic = "{vdd_logic}"
    lines = ["* whole Sauts conversion", *spice.header_lines(header, netlist), f'.include "{logic}"']
    lines += [f'.include "{spice.CIRCUITS / name}.sp"' for name in ("sauts_analog", "sauts")]
    # XSPICE drops trtol to 1, which stops the macro at its first phase edge
    lines += [f".option xtrtol={TRUNCATION} itl4=100 {options}", ""]

    # supplies and pins through their source resistance
    lines += ["Vdda vdda_source 0 {vdd}", "Xrs_vdda vdda_source vdda 0 rsil w=20u l=2u",
              "Vddd vddd_source 0 {vdd_logic}", "Xrs_vddd vddd_source vddd 0 rsil w=20u l=2u",
              f"Vrst rst_source 0 pwl(0 0 {RESET_S:.9g} 0 {RESET_S + 2e-9:.9g} {vdd_logic})",
              f"Vstart start_source 0 pwl(0 0 {START_S:.9g} 0 {START_S + 2e-9:.9g} {vdd_logic} "
              f"{START_S + 2e-6:.9g} {vdd_logic} {START_S + 2.002e-6:.9g} 0)",
              "Xrd_rst rst_source rst_n 0 rppd w=0.5u l=1.5u",
              "Xrd_start start_source start 0 rppd w=0.5u l=1.5u"]
    for bit in range(constants.TRIM_BITS):
        level = (trim_code >> bit) & 1
        lines += [f"Vtrim{bit} trim{bit}_source 0 {{{level}*vdd_logic}}",
                  f"Xrd_trim{bit} trim{bit}_source trim_in{bit} 0 rppd w=0.5u l=1.5u"]
    lines += ["Vtest test_source 0 0", "Xrd_test test_source test_in 0 rppd w=0.5u l=1.5u",
              "Xrs_calp cal_p 0 0 rsil w=2u l=2u", "Xrs_caln cal_n 0 0 rsil w=2u l=2u", ""]

    # CLK is an event port, so it has no source impedance and no analog edges
    lines += ["Vclock_control clock_control 0 0", "Aclock clock_control clk clock",
              f".model clock d_osc(cntl_array=[-1 1] freq_array=[{1 / CLK_PERIOD_S:.9g} {1 / CLK_PERIOD_S:.9g}] "
              f"duty_cycle=0.5 init_phase=0 rise_delay={CLK_DELAY_S:.3g} fall_delay={CLK_DELAY_S:.3g})", ""]

    # A simulation aid, not a circuit: ngspice gives a bridge edge none of the
    # care it gives a source corner, so each logic edge is bracketed by one.
    strobes = bracket_times(first, last, scale["ticks"], [scale["strobe_tick"]])
    lines += bracket_source(bracket_times(first, last, scale["ticks"], scale["edge_ticks"]), strobes=strobes) + [""]

    temps = " ".join(f"temp{bit}" for bit in range(15, -1, -1))
    trims = " ".join(f"trim_in{bit}" for bit in reversed(range(constants.TRIM_BITS)))
    lines += [f"Xmacro vdda 0 vddd 0 clk rst_n start {trims} test_in cal_p cal_n {temps} done bs sauts", ""]
    for pin in ["done", "bs"] + temps.split():
        lines.append(f"Cpin_{pin} {pin} 0 10f")

    begin = clock_edge(boundary)
    end = clock_edge(last)
    lines += [".control",
              f"save v(bs) v(done) i(Vdda) v(xmacro.xanalog.o1) v(xmacro.xanalog.o2) {' '.join(f'v({t})' for t in temps.split())}",
              f"tran 1u {stop:.9g} 0 {max_step:.3g}",
              f"meas tran supply avg i(Vdda) from={begin:.9g} to={end:.9g}",
              f"meas tran o1_min min v(xmacro.xanalog.o1) from={begin:.9g} to={end:.9g}",
              f"meas tran o1_max max v(xmacro.xanalog.o1) from={begin:.9g} to={end:.9g}",
              f"meas tran o2_min min v(xmacro.xanalog.o2) from={begin:.9g} to={end:.9g}",
              f"meas tran o2_max max v(xmacro.xanalog.o2) from={begin:.9g} to={end:.9g}"]
    if clocks is None:
        lines.append(f"meas tran done_s when v(done)={0.5 * logic_supply:.6g} rise=1")
        for bit in range(16):
            lines.append(f"meas tran bit{bit} find v(temp{bit}) at={stop:.9g}")
    lines += ["wrdata bitstream.txt v(bs)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def steering_bits(path, done_s, clocks, period, logic_supply):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise spice.SimulationError(f"{path} holds no samples")
    # DONE rises on the boundary that ends the last counted clock
    bits, index = [], 0
    for clock in range(clocks):
        moment = done_s - (clocks - clock - 0.5) * period
        while index + 1 < len(rows) and rows[index + 1][0] <= moment:
            index += 1
        if rows[index][0] > moment:
            raise spice.SimulationError("the bitstream record starts after the conversion")
        bits.append(1 if rows[index][1] > 0.5 * logic_supply else 0)
    return bits


def solver_figures(text):
    """Accepted and rejected timepoints and analysis time from ngspice's rusage."""
    found = {}
    for name, pattern in (("timepoints", r"Accepted timepoints"), ("rejected", r"Rejected timepoints"),
                          ("analysis_s", r"Transient analysis time")):
        matches = re.findall(rf"(?im)^\s*{pattern}\s*=\s*({spice.NUMBER})", text)
        if not matches:
            raise spice.SimulationError(f"ngspice printed no '{pattern}'")
        found[name] = float(matches[-1])
    return found


def cells_text(netlist):
    return Path(netlist).read_text() + "\n" + (spice.CIRCUITS / "sauts_analog.sp").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole Sauts conversion")
    parser.add_argument("--clocks", type=int, help="stop after this many counted modulator clocks")
    parser.add_argument("--options", default=OPTIONS, help="solver options of a trial run and its DC ratio")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_S, help="largest time step of a trial run")
    parser.add_argument("--bracket", type=float, nargs=2, default=None, help="bracket corners of a trial run, in s")
    arguments = parser.parse_args(argv)
    if arguments.bracket:
        global BRACKET_S
        BRACKET_S = (arguments.bracket[0], arguments.bracket[1] if arguments.bracket[1] > 0 else None)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    die = float(os.environ["SIGNOFF_TEMP"])
    logic_supply = float(os.environ["SIGNOFF_VDD_LOGIC"])
    scale = constants.read()
    period = scale["ticks"] * CLK_PERIOD_S
    clocks = scale["conversion_clocks"]
    logic = folder / "sauts_logic_gates.sp"
    gates.generate(logic, folder)

    if arguments.clocks is not None:
        text = spice.run(deck(header, netlist, logic, scale, logic_supply, clocks=arguments.clocks,
                              options=arguments.options, max_step=arguments.max_step), folder, "conversion", minutes=CONVERSION_MINUTES)
        found = spice.values(text, ["supply", "o1_min", "o1_max", "o2_min", "o2_max"])
        print(f"supply_current_ua = {-found['supply'] * 1e6:.3f}")
        for name in ("o1_min", "o1_max", "o2_min", "o2_max"):
            print(f"{name}_v = {found[name]:.4f}")
    else:
        mu_dc, _ = frontend.ratio(header, netlist, folder, TRIM_CODE, options=arguments.options)
        text = spice.run(deck(header, netlist, logic, scale, logic_supply, options=arguments.options,
                              max_step=arguments.max_step), folder, "conversion", minutes=CONVERSION_MINUTES)
        found = spice.values(text, ["done_s", "supply", "o1_min", "o1_max", "o2_min", "o2_max"]
                             + [f"bit{bit}" for bit in range(16)])
        code = sum(1 << bit for bit in range(16) if found[f"bit{bit}"] > 0.5 * logic_supply)
        bits = steering_bits(folder / "bitstream.txt", found["done_s"], clocks, period, logic_supply)
        mu_bits = measure.weighted_mean(bits)
        print(f"dc_ratio = {mu_dc:.7f}")
        print(f"bitstream_mean = {mu_bits:.7f}")
        print(f"mean_error = {mu_bits - mu_dc:.7f}")
        print(f"reading_c = {measure.temp_code_celsius(code):.4f}")
        print(f"reading_error_c = {measure.temp_code_celsius(code) - die:.4f}")
        print(f"dc_reading_error_c = {measure.celsius(mu_dc, scale['gain'], scale['offset']) - die:.4f}")
        print(f"supply_current_ua = {-found['supply'] * 1e6:.3f}")
        for name in ("o1_min", "o1_max", "o2_min", "o2_max"):
            print(f"integrator{name[1]}_{name[3:]}_v = {found[name]:.4f}")
        print("bits = " + "".join(map(str, bits)), file=sys.stderr)

    solver = solver_figures(text)
    print(f"devices = {device_count(cells_text(netlist))}")
    print(f"timepoints = {int(solver['timepoints'])}")
    print(f"rejected_timepoints = {int(solver['rejected'])}")
    print(f"analysis_s = {solver['analysis_s']:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
