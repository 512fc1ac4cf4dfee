# ============================================================================
# scale.py  Reading scale A and B from the DC ratio at the typical corner
# ============================================================================

from pathlib import Path

from . import constants, frontend, spice, standalone

TEMPERATURES = (-40.0, 0.0, 25.0, 75.0, 125.0)
TRIM_CODE = constants.TRIM_NOMINAL


def fit(points):
    """Least-squares line T = A mu + B through (mu, T) points."""
    count = len(points)
    if count < 2:
        raise ValueError("a line needs two points")
    mean_mu = sum(mu for mu, _ in points) / count
    mean_t = sum(t for _, t in points) / count
    spread = sum((mu - mean_mu) ** 2 for mu, _ in points)
    if spread == 0:
        raise ValueError("every point has the same mu")
    gain = sum((mu - mean_mu) * (t - mean_t) for mu, t in points) / spread
    return gain, mean_t - gain * mean_mu


def main():
    folder = Path(spice.ROOT, "build", "scale")
    folder.mkdir(parents=True, exist_ok=True)
    standalone.environment()
    header, netlist = standalone.header(folder), standalone.netlist(folder)
    points = []
    for temperature in TEMPERATURES:
        mu, _ = frontend.ratio(header, netlist, folder, TRIM_CODE, temperature, name=f"dc_{temperature:g}")
        points.append((mu, temperature))
        print(f"T = {temperature:g} C  mu = {mu:.7f}", flush=True)
    gain, offset = fit(points)
    for mu, temperature in points:
        print(f"T = {temperature:g} C  residual = {gain * mu + offset - temperature:+.4f} C")
    print(f"A_MILLI = {round(gain * 1000)}")
    print(f"B_MILLI = {round(offset * 1000)}")


if __name__ == "__main__":
    main()
