# ============================================================================
# supply.py  DC ratio at the supply ends, 25 C, and VCE of Q1 and Q2
# ============================================================================

import os
from pathlib import Path

from . import constants, frontend

TRIM_CODE = constants.TRIM_NOMINAL
SUPPLIES = (3.0, 3.6)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    scale = constants.read()

    results = {}
    for supply in SUPPLIES:
        mu, _, found = frontend.run(header, netlist, folder, TRIM_CODE, supply=supply, name=f"dc_supply{supply:g}")
        results[supply] = mu
        tag = f"{supply:g}".replace(".", "v")
        print(f"dc_ratio_{tag} = {mu:.7f}")
        print(f"vce_q1_{tag}_v = {found['vce_q1']:.4f}")
        print(f"vce_q2_{tag}_v = {found['vce_q2']:.4f}")

    low, high = SUPPLIES
    shift = scale["gain"] * (results[high] - results[low])
    print(f"shift_c = {shift:.4f}")
    print(f"sensitivity_c_per_v = {abs(shift) / (high - low):.4f}")


if __name__ == "__main__":
    main()
