# ============================================================================
# gatecheck.py  Gate netlist against the RTL, clock for clock
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import constants, gates
from .logic_bench import SOURCES
from .spice import ROOT, SimulationError

CLOCK_HZ = 1.024e6
PERIOD_NS = 1e9 / CLOCK_HZ
SAMPLE_NS = 10.0
SETTLE_NS = 2.0

# Stimulus. Edges count from the first rising CLK edge, and an input moves
# INPUT_DELAY_NS after its edge, well clear of the sampling. TEST reaches the
# switch only at a boundary, so each pulse spans one. TRIM moves right after
# START is taken, and the conversion must keep TRIM_CODE.
RESET_ON_NS = 2000.0
RESET_OFF_NS = 5000.0
START_EDGE = 40
INPUT_DELAY_NS = 200.0
TEST_EDGES = ((20, 90), (9000, 9100))
TRIM_CODE = 109
TRIM_LATER = (START_EDGE + 1, 19)
DONE_EXTRA_EDGES = 70

INPUTS = ["rst_n", "start", "trim_in", "test_in", "bs_in"]


class GateCheckError(RuntimeError):
    pass


@dataclass
class Reference:
    edges: list
    samples: list
    inputs: Path
    stop_ns: float


@dataclass
class Result:
    differences: list
    unknown_outputs: int
    unknown_before_reset: int
    settle_ns: float
    ticks: list
    output_ticks: dict
    edges: int
    seconds: float


# ----------------------------------------------------------------------------
# RTL in Icarus
# ----------------------------------------------------------------------------

def testbench():
    declared = gates.declarations()
    lines = ["`timescale 1ns / 1fs", "", "module tb_gates;", ""]
    for name, direction, msb, lsb in declared:
        width = "" if msb is None else f"[{msb}:{lsb}] "
        start = {"clk": " = 1'b0", "rst_n": " = 1'b1", "trim_in": f" = {constants.TRIM_BITS}'d{TRIM_CODE}"}.get(name, "")
        if direction == "input" and not start:
            start = " = '0"
        lines.append(f"  logic {width}{name}{start};")
    inputs = [name for name, direction, *_ in declared if direction == "input" and name != "clk"]
    if sorted(inputs) != sorted(INPUTS):
        raise GateCheckError(f"the logic has inputs {inputs}; the check drives {INPUTS}")
    outputs = ", ".join(name for name, direction, *_ in declared if direction == "output")
    edge = f"{PERIOD_NS / 2!r} + {PERIOD_NS!r} *"
    record = f'$fstrobe(changes, "%0.6f{" %b" * len(inputs)}", $realtime, {", ".join(inputs)});'
    test_lines = []
    for first, last in TEST_EDGES:
        test_lines += [f"    #({edge} {first} + {INPUT_DELAY_NS} - $realtime) test_in = 1'b1;",
                       f"    #({edge} {last} + {INPUT_DELAY_NS} - $realtime) test_in = 1'b0;"]
    lines += [
        "  integer samples, changes;",
        "  logic [15:0] lfsr = 16'hACE1;",
        "",
        "  sauts_logic dut (.*);",
        "",
        f"  always #{PERIOD_NS / 2!r} clk = ~clk;",
        "",
        "  // Input record for d_source, and output samples after every rising edge",
        "  initial begin",
        '    samples = $fopen("samples.txt", "w");',
        '    changes = $fopen("changes.txt", "w");',
        f"    {record}",
        "  end",
        "",
        f"  always @({', '.join(inputs)})",
        f"    {record}",
        "",
        "  always @(posedge clk) begin",
        f"    #{SAMPLE_NS!r};",
        f'    $fdisplay(samples, "%0.6f %b", $realtime - {SAMPLE_NS!r}, {{{outputs}}});',
        "  end",
        "",
        "  // Fixed pseudo-random bitstream, one bit after every strobe",
        "  always @(posedge strobe) begin",
        f"    #{INPUT_DELAY_NS!r};",
        "    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};",
        "    bs_in = (lfsr[7:0] < 8'd115);",
        "  end",
        "",
        "  initial begin",
        f"    #{RESET_ON_NS!r} rst_n = 1'b0;",
        f"    #{RESET_OFF_NS - RESET_ON_NS!r} rst_n = 1'b1;",
        "  end",
        "",
        "  initial begin",
        *test_lines,
        "  end",
        "",
        "  initial begin",
        f"    #({edge} {START_EDGE} + {INPUT_DELAY_NS} - $realtime) start = 1'b1;",
        f"    #({PERIOD_NS!r}) start = 1'b0;",
        f"    #({edge} {TRIM_LATER[0]} + {INPUT_DELAY_NS} - $realtime) trim_in = {constants.TRIM_BITS}'d{TRIM_LATER[1]};",
        "    wait (done === 1'b1);",
        f"    repeat ({DONE_EXTRA_EDGES}) @(posedge clk);",
        f"    #({PERIOD_NS / 2!r});",
        '    $display("stop = %0.6f", $realtime);',
        "    $finish;",
        "  end",
        "",
        "  initial begin",
        "    #20_000_000;",
        '    $display("time-out");',
        "    $finish;",
        "  end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def source_file(changes_text, path):
    """Merge Icarus's input record into d_source lines, one a time."""
    states = {}
    for line in changes_text.split("\n"):
        words = line.split()
        if not words:
            continue
        bits = "".join(words[1:])
        if re.search(r"[^01]", bits):
            raise GateCheckError(f"input record holds an undefined input: {line}")
        states[float(words[0])] = bits
    rows = [f"{moment * 1e-9:.12e} {' '.join(bit + 's' for bit in bits)}" for moment, bits in sorted(states.items())]
    Path(path).write_text("\n".join(rows) + "\n")


def reference(folder):
    """Run the RTL in Icarus; output samples after every CLK edge and the d_source file."""
    folder = Path(folder)
    bench = folder / "tb_gates.sv"
    bench.write_text(testbench())
    image = folder / "tb_gates.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES],
                               str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GateCheckError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "tb_gates.log").write_text(done.stdout + done.stderr)
    stop = re.search(r"(?m)^stop = ([\d.]+)$", done.stdout)
    if done.returncode != 0 or not stop:
        raise GateCheckError(f"the RTL run did not finish: {(done.stdout + done.stderr).strip()[-300:]}")

    edges, samples = [], []
    for line in (folder / "samples.txt").read_text().split("\n"):
        if line.strip():
            moment, bits = line.split()
            edges.append(float(moment))
            samples.append(bits.lower())
    inputs = folder / "inputs.txt"
    source_file((folder / "changes.txt").read_text(), inputs)
    return Reference(edges, samples, inputs, float(stop[1]))


# ----------------------------------------------------------------------------
# Gate netlist in ngspice
# ----------------------------------------------------------------------------

def deck(netlist, inputs, stop_ns, events):
    names = gates.ports()
    driven = [name for name in gates.ports("input") if name != "clk"]
    return "\n".join([
        "* Sauts logic gate netlist, alone",
        f'.include "{netlist}"',
        "",
        "* CLK",
        "vcontrol control 0 dc 1",
        "aclock control clk clock",
        f".model clock d_osc(cntl_array=[0 1] freq_array=[{CLOCK_HZ:g} {CLOCK_HZ:g}] duty_cycle=0.5 init_phase=0",
        "+ rise_delay=1p fall_delay=1p)",
        "",
        "* Inputs recorded from the RTL run",
        f"ainputs [{' '.join(driven)}] inputs",
        f'.model inputs d_source(input_file="{inputs}")',
        "",
        f"xlogic {' '.join(names)} {gates.SUBCIRCUIT}",
        "",
        ".control",
        f"tran 10u {stop_ns:.6f}n",
        f"eprint clk > {events}",
        *[f"eprint {name} >> {events}" for name in gates.ports("output")],
        ".endc",
        ".end",
        "",
    ])


def read_events(path):
    """Each node's changes as (time in ns, state) with states 0, 1 or x."""
    found = {}
    for node, body in re.findall(r"Time or Step\s*\n(\S+)\s*\n(.*?)(?=\*\*\*\*|\Z)", Path(path).read_text(), re.S):
        changes = []
        for line in body.split("\n"):
            words = line.split()
            if len(words) == 2:
                state = words[1][0].lower()
                changes.append((float(words[0]) * 1e9, state if state in "01" else "x"))
        found[node.lower()] = changes
    return found


def simulate(netlist, folder, reference):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    events = folder / "events.txt"
    events.unlink(missing_ok=True)
    deck_path = folder / "gates.sp"
    deck_path.write_text(deck(Path(netlist).resolve(), reference.inputs.resolve(), reference.stop_ns, events.name))
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path} ran past 10 minutes") from None
    seconds = time.monotonic() - began
    (folder / "gates.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).split("\n")
                if re.search(r"(?i)^\s*error|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or problems or not events.exists():
        raise SimulationError(f"ngspice failed on {deck_path}: {(problems or ['exit ' + str(done.returncode)])[0]}")
    return read_events(events), seconds


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def rising_edges(changes):
    return [when for index, (when, state) in enumerate(changes)
            if state == "1" and index > 0 and changes[index - 1][1] == "0"]


def sampled(events, edges, names):
    """Each name's state SAMPLE_NS after every edge, one string an edge."""
    columns = []
    for name in names:
        changes = events.get(name)
        if changes is None:
            raise GateCheckError(f"ngspice printed no events of {name}")
        column, position, state = [], 0, "x"
        for edge in edges:
            while position < len(changes) and changes[position][0] <= edge + SAMPLE_NS:
                state = changes[position][1]
                position += 1
            column.append(state)
        columns.append(column)
    return ["".join(states) for states in zip(*columns)]


def differences(reference, edges, gate_samples, names, limit=10):
    """Mismatches from the first edge after reset is applied, earliest first."""
    found = []
    if len(edges) != len(reference.edges):
        found.append(f"{len(edges)} CLK edges in ngspice, {len(reference.edges)} in Icarus")
    for index, (edge, expected, seen) in enumerate(zip(reference.edges, reference.samples, gate_samples)):
        if edge < RESET_ON_NS or expected == seen:
            continue
        wrong = [f"{name} {seen[bit]} (RTL {expected[bit]})" for bit, name in enumerate(names)
                 if seen[bit] != expected[bit]]
        found.append(f"edge {index} at {edge / 1000:.3f} us: " + ", ".join(wrong[:6])
                     + (f" and {len(wrong) - 6} more" if len(wrong) > 6 else ""))
        if len(found) >= limit:
            break
    return found


def output_timing(events, edges, names, ticks_per_clock):
    """Latest settling after an edge, and the ticks on which outputs change."""
    rise = next((when for when in rising_edges(events["ph1d"]) if when > RESET_OFF_NS), None)
    if rise is None:
        raise GateCheckError("ph1d never rises in the gate run")
    first_ph1d = max(index for index, edge in enumerate(edges) if edge <= rise)
    settle = 0.0
    per_output = {}
    for name in names:
        position = 0
        for when, _ in events[name]:
            if when <= RESET_OFF_NS:
                continue
            while position + 1 < len(edges) and edges[position + 1] <= when:
                position += 1
            settle = max(settle, when - edges[position])
            per_output.setdefault(name, set()).add((position - first_ph1d) % ticks_per_clock)
    ticks = sorted(set().union(*per_output.values()))
    return settle, ticks, {name: sorted(found) for name, found in per_output.items()}


def check(folder, netlist=None, rtl_reference=None):
    """Run the gate netlist over one conversion and compare it with the RTL."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / f"{gates.SUBCIRCUIT}.sp"
        gates.generate(netlist)
    rtl_reference = rtl_reference or reference(folder)
    events, seconds = simulate(netlist, folder, rtl_reference)

    names = gates.ports("output")
    edges = rising_edges(events["clk"])
    gate_samples = sampled(events, edges, names)
    unknown_after = sum(states.count("x") for edge, states in zip(edges, gate_samples) if edge > RESET_ON_NS)
    unknown_before = sum(states.count("x") for edge, states in zip(edges, gate_samples) if edge < RESET_ON_NS)
    settle, ticks, output_ticks = output_timing(events, edges, names, constants.read()["ticks"])
    return Result(differences(rtl_reference, edges, gate_samples, names), unknown_after, unknown_before,
                  settle, ticks, output_ticks, len(edges), seconds)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    result = check(folder)
    for line in result.differences:
        print(f"difference: {line}")
    print(f"gate_differences = {len(result.differences)}")
    print(f"gate_unknown_outputs = {result.unknown_outputs}")
    print(f"gate_settle_ns = {result.settle_ns:.3f}")
    print(f"gate_run_s = {result.seconds:.1f}")
    print(f"output_ticks = {' '.join(str(tick) for tick in result.ticks)}")


if __name__ == "__main__":
    try:
        main()
    except (gates.GateError, GateCheckError, SimulationError, subprocess.SubprocessError) as error:
        print(f"gate check failed: {error}", file=sys.stderr)
        sys.exit(1)
