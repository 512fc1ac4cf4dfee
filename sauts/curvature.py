# ============================================================================
# curvature.py  Trim at 25 C, then the DC ratio from -40 to 125 C
# ============================================================================

import os
from pathlib import Path

from . import constants, frontend, measure

TRIM_TEMPERATURE = 25.0
TEMPERATURES = (-40.0, -20.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)


def figure_name(temperature, kind=""):
    return f"{kind}error_at_{'m' if temperature < 0 else ''}{abs(temperature):g}_c"


def reading(header, netlist, folder, code, temperature, scale):
    mu, _ = frontend.ratio(header, netlist, folder, code, temperature, name=f"dc_code{code}_{temperature:g}")
    return measure.celsius(mu, scale["gain"], scale["offset"])


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    scale = constants.read()

    code, at_trim, _ = measure.trim_by_line(
        lambda candidate: reading(header, netlist, folder, candidate, TRIM_TEMPERATURE, scale), TRIM_TEMPERATURE)
    errors = []
    for temperature in TEMPERATURES:
        value = at_trim if temperature == TRIM_TEMPERATURE else reading(header, netlist, folder, code, temperature, scale)
        errors.append(value - temperature)
        print(f"{figure_name(temperature)} = {value - temperature:.4f}")

    print(f"trim_code = {code}")
    print(f"trim_residual_c = {at_trim - TRIM_TEMPERATURE:.4f}")
    print(f"error_peak_c = {abs(measure.worst(errors)):.4f}")


if __name__ == "__main__":
    main()
