# ============================================================================
# frontend.py  DC current ratio of the front end over its static states
# ============================================================================

from . import measure, spice
from .constants import TRIM_BITS, TRIM_CODES

# (phh, DEM index) of every static state a conversion visits; phl is the DEM index's upper bit
STATES = [(phh, dem) for dem in range(4) for phh in (1, 0)]

# Solver options of the DC ratio. A run that compares it with a transient
# passes the transient's own options instead.
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"

POWER_UP_S = 200e-6
STATE_S = 120e-6
AVERAGE_S = 40e-6


def controls(phh, dem, trim_code, test=0):
    level = {name: 0 for name in spice.CONTROLS}
    level["phh"] = phh
    level["phl"] = dem >> 1
    for unit in range(4):
        level[f"usel{unit}"] = phh if unit == dem else 1 - phh
    for bit in range(TRIM_BITS):
        level[f"trim{bit}"] = (trim_code >> bit) & 1
    level["test"] = test
    return level


def deck(header, netlist, trim_code, temperature=None, supply=None, states=STATES, options=OPTIONS):
    if trim_code not in TRIM_CODES:
        raise measure.MeasureError(f"trim code {trim_code} is not {TRIM_BITS} bits")
    lines = [f"* front-end DC ratio, trim code {trim_code}", *spice.header_lines(header, netlist)]
    lines += [f'.include "{spice.CIRCUITS / name}.sp"' for name in ("sauts_analog",)]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    if supply is not None:
        lines.append(f".param vdd={supply}")
    lines += [f".option {options}", ""]

    # supplies through their source resistance
    lines += ["Vdda vdda_source 0 {vdd}",
              "Xrs_vdda vdda_source vdda 0 rsil w=20u l=2u",
              "Vddd vddd_source 0 {vdd_logic}",
              "Xrs_vddd vddd_source vddd 0 rsil w=20u l=2u",
              "Xrs_calp cal_p 0 0 rsil w=2u l=2u",
              "Xrs_caln cal_n 0 0 rsil w=2u l=2u"]

    # static controls in both polarities, one state a window, through a logic
    # cell's resistance
    for name in spice.CONTROLS:
        for suffix, invert in (("", 0), ("_n", 1)):
            points = []
            for index, (phh, dem) in enumerate(states):
                level = controls(phh, dem, trim_code)[name] ^ invert
                start = 0.0 if index == 0 else POWER_UP_S + index * STATE_S
                points.append(f"{start + (1e-9 if index else 0):.9g} {{{level}*vdd_logic}}")
                end = POWER_UP_S + (index + 1) * STATE_S
                points.append(f"{end:.9g} {{{level}*vdd_logic}}")
            lines.append(f"V{name}{suffix} {name}{suffix}_source 0 pwl({' '.join(points)})")
            lines.append(f"Xrd_{name}{suffix} {name}{suffix}_source l_{name}{suffix} 0 rppd w=0.5u l=1.5u")

    connections = {"vdda": "vdda", "vssa": "0", "vddd": "vddd", "vssd": "0", "cal_p": "cal_p", "cal_n": "cal_n",
                   "bs_logic": "bs_logic"} | {f"l_{name}{suffix}": f"l_{name}{suffix}" for name in spice.CONTROLS
                                              for suffix in ("", "_n")}
    lines += ["", *spice.flattened("sauts_analog", connections), ""]
    lines.append("Cload_bs bs_logic 0 5f")
    stop = POWER_UP_S + len(states) * STATE_S

    # I_PTAT leaves ip through XM1 or XM2, and I_CTAT reaches in through XM3 or XM4.
    # PSP reports ids from whichever terminal sits higher, so magnitudes are summed.
    ptat = "abs(@n.xsteer.xm1.nsg13_hv_nmos[ids])+abs(@n.xsteer.xm2.nsg13_hv_nmos[ids])"
    ctat = "abs(@n.xsteer.xm3.nsg13_hv_nmos[ids])+abs(@n.xsteer.xm4.nsg13_hv_nmos[ids])"
    probes = " ".join(f"@n.xsteer.xm{index}.nsg13_hv_nmos[ids]" for index in range(1, 5))
    lines += [".control", f"save {probes} v(vb0) v(e1) v(e2) i(Vdda)", f"tran 1u {stop:.9g}",
              f"let ptat_current = {ptat}", f"let ctat_current = {ctat}",
              "let vce_one = v(vb0) - v(e1)", "let vce_two = v(vb0) - v(e2)"]
    for index in range(len(states)):
        end = POWER_UP_S + (index + 1) * STATE_S
        lines.append(f"meas tran ptat{index} avg ptat_current from={end - AVERAGE_S:.9g} to={end:.9g}")
        lines.append(f"meas tran ctat{index} avg ctat_current from={end - AVERAGE_S:.9g} to={end:.9g}")
    lines += [f"meas tran vce_q1 avg vce_one from={stop - AVERAGE_S:.9g} to={stop:.9g}",
              f"meas tran vce_q2 avg vce_two from={stop - AVERAGE_S:.9g} to={stop:.9g}",
              f"meas tran supply avg i(Vdda) from={POWER_UP_S - AVERAGE_S:.9g} to={POWER_UP_S:.9g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(header, netlist, folder, trim_code, temperature=None, supply=None, name="dc_ratio", options=OPTIONS):
    """DC ratio, the state currents, and the other figures of one front-end run."""
    text = spice.run(deck(header, netlist, trim_code, temperature, supply, options=options), folder, name)
    names = [f"{kind}{index}" for index in range(len(STATES)) for kind in ("ptat", "ctat")]
    found = spice.values(text, names + ["vce_q1", "vce_q2", "supply"])
    states = [(found[f"ptat{index}"], found[f"ctat{index}"]) for index in range(len(STATES))]
    return measure.dc_ratio(states), states, found


def ratio(header, netlist, folder, trim_code, temperature=None, supply=None, name="dc_ratio", options=OPTIONS):
    mu, states, _ = run(header, netlist, folder, trim_code, temperature, supply, name, options)
    return mu, states


def chopped_ratio(states):
    """DC ratio with each phh pair's currents averaged first, then the mean over DEM and phl states."""
    # One modulator clock integrates both phh halves, so the chopped offset
    # cancels in the currents and never enters a ratio of its own.
    states = list(states)
    if len(states) != len(STATES):
        raise measure.MeasureError(f"{len(states)} states, not the {len(STATES)} of a conversion")
    pairs = {}
    for (_, dem), (ptat, ctat) in zip(STATES, states):
        measure.current_ratio(ptat, ctat)
        pairs.setdefault(dem, []).append((ptat, ctat))
    return measure.dc_ratio([(sum(ptat for ptat, _ in pair) / len(pair), sum(ctat for _, ctat in pair) / len(pair))
                             for pair in pairs.values()])
