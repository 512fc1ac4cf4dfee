# ============================================================================
# measure.py  Sinc2 weighting, readings, DC ratio, trim search, margins
# ============================================================================

import cmath
import math

from .constants import TRIM_CODES, TRIM_NOMINAL

# codes that the line search reads first, a quarter of the range from each end
TRIM_PROBES = (TRIM_NOMINAL // 2, TRIM_NOMINAL * 3 // 2)


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sinc2 decimation
# ----------------------------------------------------------------------------

def sinc2_weights(length=256):
    if length <= 0 or length % 2:
        raise MeasureError(f"a sinc2 window needs an even, positive length, not {length}")
    return [min(index + 1, length - index) for index in range(length)]


def weighted_mean(bits):
    bits = list(bits)
    if not bits:
        raise MeasureError("no bits to weight")
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"a bitstream holds 0 and 1 only, not {bit!r}")
    weights = sinc2_weights(len(bits))
    return sum(weight * bit for weight, bit in zip(weights, bits)) / sum(weights)


# ----------------------------------------------------------------------------
# Ratio and temperature
# ----------------------------------------------------------------------------

def current_ratio(ptat, ctat):
    if not (math.isfinite(ptat) and math.isfinite(ctat)) or ptat <= 0 or ctat <= 0:
        raise MeasureError(f"both currents must be positive and finite, not {ptat!r} and {ctat!r}")
    return ptat / (ptat + ctat)


def dc_ratio(states):
    states = list(states)
    if not states:
        raise MeasureError("the DC ratio needs at least one static state")
    return sum(current_ratio(ptat, ctat) for ptat, ctat in states) / len(states)


def celsius(mu, gain, offset):
    if not math.isfinite(mu) or not 0 <= mu <= 1:
        raise MeasureError(f"mu must lie between 0 and 1, not {mu!r}")
    return gain * mu + offset


def temp_code_celsius(code, steps_per_degree=128):
    if not 0 <= code < 1 << 16:
        raise MeasureError(f"TEMP is a 16-bit word, not {code!r}")
    signed = code - (1 << 16) if code & 0x8000 else code
    return signed / steps_per_degree


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def trim_search(reading, target, codes=TRIM_CODES):
    """Code whose reading lies nearest the target, by bisection on a monotonic reading."""
    codes = list(codes)
    if not codes:
        raise MeasureError("no trim codes to search")
    cache = {}

    def at(code):
        if code not in cache:
            value = reading(code)
            if not math.isfinite(value):
                raise MeasureError(f"the reading at code {code} is {value!r}")
            cache[code] = value
        return cache[code]

    low, high = 0, len(codes) - 1
    falling = at(codes[low]) > at(codes[high])
    while high - low > 1:
        middle = (low + high) // 2
        above = at(codes[middle]) > target
        if above == falling:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda index: (abs(at(codes[index]) - target), index))
    return codes[best], at(codes[best])


def worst(values):
    """The value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a number")
    return max(values, key=abs)


def trim_by_line(reading, target, codes=TRIM_CODES, probes=TRIM_PROBES):
    """Code, reading and readings taken: trim_search's code, from a line through two probes and a short walk."""
    codes = list(codes)
    if len(codes) < 2:
        raise MeasureError("the line search needs at least two trim codes")
    if any(probe not in codes for probe in probes) or len(set(probes)) != 2:
        raise MeasureError(f"probes {probes} are not two of the trim codes")
    cache = {}

    def at(index):
        if index not in cache:
            value = reading(codes[index])
            if not math.isfinite(value):
                raise MeasureError(f"the reading at code {codes[index]} is {value!r}")
            cache[index] = value
        return cache[index]

    first, second = sorted(codes.index(probe) for probe in probes)
    slope = (at(second) - at(first)) / (second - first)
    if slope == 0:
        raise MeasureError(f"the reading is {at(first)!r} at both probe codes")
    falling = slope < 0
    crossing = first + (target - at(first)) / slope
    low = min(max(math.floor(crossing), 0), len(codes) - 2)

    # walk until the pair brackets the target as the bisection leaves it
    for _ in range(len(codes)):
        if (at(low) > target) != falling and low > 0:
            low -= 1
        elif (at(low + 1) > target) == falling and low < len(codes) - 2:
            low += 1
        else:
            break
    best = min((low, low + 1), key=lambda index: (abs(at(index) - target), index))
    return codes[best], at(best), len(cache)


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain T (negative feedback: T > 0 at DC)."""
    points = list(zip(frequencies, loop_gain))
    if len(points) < 2:
        raise MeasureError("a loop gain needs at least two points")
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise MeasureError("frequencies must rise")
    if abs(points[0][1]) <= 1:
        raise MeasureError("the loop gain starts below unity, so it has no crossing")
    if points[0][1].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")

    phase, unwrapped = cmath.phase(points[0][1]), []
    for _, gain in points:
        step = cmath.phase(gain) - phase
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase += step
        unwrapped.append(phase)

    for index in range(1, len(points)):
        magnitude_before, magnitude_after = abs(points[index - 1][1]), abs(points[index][1])
        if magnitude_before > 1 >= magnitude_after:
            span = math.log(magnitude_before) - math.log(magnitude_after)
            share = math.log(magnitude_before) / span if span else 0.0
            crossing = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return 180.0 + math.degrees(crossing)
    raise MeasureError("the loop gain never falls to unity in the swept range")
