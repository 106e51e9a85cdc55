"""Static-linearity figures of the converter from codes read at DC levels."""

import re

import numpy as np

CODES_PER_VOLT = 256.0
BOTTOM_V = 0.25
PEDESTAL_UNITS = 64
# R1 over R2 from the drawn rppd bodies in vi_resistors, 4 x 38.42 um against 4 x 38.23 um
R1_OVER_R2 = 38.42 / 38.23


def code_centre_v(code):
    """Input that sits in the middle of a code of the truncating transfer."""
    return BOTTOM_V + (code + 0.5) / CODES_PER_VOLT


def designed_centre_v(code):
    """Middle of a code of the designed transfer, which the pedestal pivots about zero current."""
    return (PEDESTAL_UNITS + code + 0.5) * R1_OVER_R2 / CODES_PER_VOLT


def _checked(levels_v, codes):
    levels_v = np.asarray(levels_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels_v.shape != codes.shape or levels_v.ndim != 1 or len(levels_v) < 2:
        raise ValueError("levels and codes must be equal-length lists of two or more")
    if not (np.all(np.isfinite(levels_v)) and np.all(np.isfinite(codes))):
        raise ValueError("a level or a code is not a number")
    return levels_v, codes


def line_fit(levels_v, codes):
    """Least-squares straight line code = slope * v + offset."""
    levels_v, codes = _checked(levels_v, codes)
    slope, offset = np.polyfit(levels_v, codes, 1)
    return float(slope), float(offset)


def fit_error_lsb(levels_v, codes):
    """Worst distance of a code from the straight-line fit, in LSB."""
    levels_v, codes = _checked(levels_v, codes)
    slope, offset = line_fit(levels_v, codes)
    return float(np.max(np.abs(codes - (slope * levels_v + offset))))


def gain_error_pct(levels_v, codes):
    """Slope of the fit against the ideal 256 codes a volt, in percent."""
    slope, _ = line_fit(levels_v, codes)
    return 100.0 * (slope / CODES_PER_VOLT - 1.0)


def max_error_lsb(expected, codes):
    """Worst absolute code error against the expected codes."""
    expected, codes = _checked(expected, codes)
    return float(np.max(np.abs(codes - expected)))


def read_figures(text, names):
    """Values printed as 'name = number' by ngspice, one for every name asked."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(hits) != 1:
            raise ValueError(f"{name} printed {len(hits)} times")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise ValueError(f"{name} = {hits[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise ValueError(f"{name} = {hits[0]} is not finite")
    return found


def transition_lsb(offsets_lsb, codes, code):
    """Where the transition into a code lies, in LSB from its ideal place, from a rising staircase.

    Midway between the last step that reads below the code and the first that reads it or more.
    """
    offsets_lsb, codes = _checked(offsets_lsb, codes)
    if np.any(np.diff(offsets_lsb) <= 0):
        raise ValueError("the staircase must rise")
    above = codes >= code
    if above[0] or not above[-1]:
        raise ValueError(f"the staircase does not bracket the transition into code {code}")
    first = int(np.argmax(above))
    if not np.all(above[first:]):
        raise ValueError("the codes are not monotonic across the staircase")
    return float((offsets_lsb[first - 1] + offsets_lsb[first]) / 2)
