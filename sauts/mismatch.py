# ============================================================================
# mismatch.py  Trim at 25 C and the ends, one mismatch sample
# ============================================================================

import math
import os
import re
import statistics
import sys
from pathlib import Path

from . import constants, curvature, frontend, measure

TEMPERATURES = (-40.0, 25.0, 125.0)


# chopped readings first, then the static ones of the curvature bench
COLUMNS = [(curvature.figure_name(temperature, kind), f"{temperature:g} C") for kind in ("", "static_") for temperature in TEMPERATURES]
FIGURES = ["trim_code"] + [name for name, _ in COLUMNS]


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def readings(header, netlist, folder, code, temperature, scale):
    """Chopped and static readings in C of one front-end run."""
    mu, states = frontend.ratio(header, netlist, folder, code, temperature, name=f"dc_code{code}_{temperature:g}")
    return tuple(measure.celsius(value, scale["gain"], scale["offset"]) for value in (frontend.chopped_ratio(states), mu))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    scale = constants.read()
    found = {}

    def reading(code, temperature=curvature.TRIM_TEMPERATURE):
        if (code, temperature) not in found:
            found[code, temperature] = readings(header, netlist, folder, code, temperature, scale)
        return found[code, temperature]

    code, _, runs = measure.trim_by_line(lambda candidate: reading(candidate)[0], curvature.TRIM_TEMPERATURE)
    errors = []
    for temperature in TEMPERATURES:
        chopped, static = reading(code, temperature)
        errors.append(chopped - temperature)
        print(f"{curvature.figure_name(temperature)} = {chopped - temperature:.4f}")
        print(f"{curvature.figure_name(temperature, 'static_')} = {static - temperature:.4f}")

    print(f"trim_code = {code}")
    print(f"trim_runs = {runs}")
    print(f"error_peak_c = {abs(measure.worst(errors)):.4f}")


# ----------------------------------------------------------------------------
# Summary of a sampled run
# ----------------------------------------------------------------------------

def sample_figures(text):
    """The figures of one sample's command log; a missing or garbled figure is an error."""
    found = {}
    for name in FIGURES:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise measure.MeasureError(f"{name} is printed {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise measure.MeasureError(f"{name} = {matches[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise measure.MeasureError(f"{name} is {matches[0]}")
    if found["trim_code"] != int(found["trim_code"]) or found["trim_code"] not in constants.TRIM_CODES:
        raise measure.MeasureError(f"trim code {found['trim_code']} is not {constants.TRIM_BITS} bits")
    found["trim_code"] = int(found["trim_code"])
    return found


def spread(values):
    """Mean, sigma and the mean minus and plus three sigma, sigma over n - 1 as signoff takes it."""
    values = list(values)
    if len(values) < 2:
        raise measure.MeasureError(f"a spread needs two values or more, not {len(values)}")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def collect(folder):
    """{sample: figures or the reason the sample has none} over the sample folders of a signoff run."""
    samples = {}
    for path in Path(folder).glob("*_sample_*"):
        sample = int(path.name.rpartition("_")[2])
        try:
            samples[sample] = sample_figures((path / "command.log").read_text())
        except (OSError, measure.MeasureError) as error:
            samples[sample] = str(error)
    if not samples:
        raise measure.MeasureError(f"{folder} holds no sample folders")
    return dict(sorted(samples.items()))


def summary(folder):
    samples = collect(folder)
    good = {sample: found for sample, found in samples.items() if isinstance(found, dict)}
    lines = [f"{'':>12}  " + "  ".join(f"{'chopped' if index < len(TEMPERATURES) else 'static':>8}"
                                       for index in range(len(COLUMNS))),
             f"{'Sample':>6}  {'Code':>4}  " + "  ".join(f"{label:>8}" for _, label in COLUMNS)]
    for sample, found in samples.items():
        if isinstance(found, dict):
            lines.append(f"{sample:>6}  {found['trim_code']:>4}  " + "  ".join(f"{found[name]:>+8.4f}" for name, _ in COLUMNS))
        else:
            lines.append(f"{sample:>6}  failed: {found}")

    lines.append("")
    columns = [spread(found[name] for found in good.values()) for name, _ in COLUMNS]
    for row, label in enumerate(("mean", "sigma", "mean - 3s", "mean + 3s")):
        shape = ">8.4f" if label == "sigma" else ">+8.4f"
        lines.append(f"{label:>12}  " + "  ".join(f"{column[row]:{shape}}" for column in columns))
    chopped = columns[:len(TEMPERATURES)]
    peak = max(abs(found[curvature.figure_name(temperature)]) for found in good.values() for temperature in TEMPERATURES)
    lines += ["", f"samples = {len(samples)}", f"failed = {len(samples) - len(good)}",
              f"error_peak_c = {peak:.4f}",
              f"error_3sigma_peak_c = {max(max(abs(column[2]), abs(column[3])) for column in chopped):.4f}"]
    return "\n".join(lines)


if __name__ == "__main__":
    if sys.argv[1:2] == ["summary"] and len(sys.argv) == 3:
        print(summary(sys.argv[2]))
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: python3 -m sauts.mismatch [summary FOLDER]")
