# ============================================================================
# constants.py  Reading scale and timing from the decimator's package
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "sauts_pkg.sv"

EDGES = ("PH1_RISE", "PH1_FALL", "PH1D_FALL", "PH2_RISE", "PH2_FALL", "PH2D_FALL", "STROBE_RISE", "STROBE_FALL")
NAMES = ("A_MILLI", "B_MILLI", "TICKS", "RESET_CLOCKS", "CONV_CLOCKS", "RESET_STAGES", "TRIM_BITS",
         "TRIM_NOMINAL") + EDGES


class PackageError(ValueError):
    pass


def read(path=PACKAGE):
    text = Path(path).read_text()
    found = {}
    for name in NAMES:
        matches = re.findall(rf"localparam\s+[\w\s]*?\b{name}\s*=\s*(-?\d+)\s*;", text)
        if len(matches) != 1:
            raise PackageError(f"{path}: {name} is defined {len(matches)} times as a plain integer")
        found[name] = int(matches[0])
    return {
        "gain": found["A_MILLI"] / 1000.0,
        "offset": found["B_MILLI"] / 1000.0,
        "ticks": found["TICKS"],
        "reset_clocks": found["RESET_CLOCKS"],
        "conversion_clocks": found["CONV_CLOCKS"],
        # CLK edges after RST_N rises before the first tick 0
        "reset_stages": found["RESET_STAGES"],
        # Every output of the logic moves on one of these ticks. Tick 0 is the
        # boundary, where the steering, DEM, chopping, TRIM, TEST and reading
        # registers load.
        "edge_ticks": sorted({0} | {found[name] for name in EDGES}),
        "strobe_tick": found["STROBE_RISE"],
        "trim_bits": found["TRIM_BITS"],
        "trim_nominal": found["TRIM_NOMINAL"],
    }


# TRIM's width and the nominal code, for the benches that set the ladder
_package = read()
TRIM_BITS = _package["trim_bits"]
TRIM_NOMINAL = _package["trim_nominal"]
TRIM_CODES = range(1 << TRIM_BITS)
