import math

from kimbp.spectrum import MeasurementError

TARGET = 8e6


def worst_error_pct(frequencies, target=TARGET):
    values = list(frequencies)
    if not values or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in values):
        raise MeasurementError(f"resonance frequencies {values} are not all positive numbers")
    return max(abs(f / target - 1) * 100 for f in values)


def search(measure, target=TARGET):
    """The 8-bit code (coarse in bits 7..4, fine in 3..0) that brings every resonator nearest target.

    measure(code) gives the resonance frequencies at a code; they fall as the code rises. Coarse bits are set by
    bisection at mid fine, then fine bits by bisection, each on the mean frequency; the final code is the best of
    those tried by the worse resonator's error. Returns (code, worst error in percent, frequencies at the code,
    every code tried).
    """
    tried = {}

    def at(code):
        if code not in tried:
            values = tuple(measure(code))
            worst_error_pct(values, target)
            tried[code] = values
        return sum(tried[code]) / len(tried[code])

    if at(0) <= at(255):
        raise MeasurementError("resonance does not fall as the code rises")
    coarse = 0
    for bit in (8, 4, 2, 1):
        if at(((coarse | bit) << 4) | 8) >= target:
            coarse |= bit
    for candidate in (coarse, min(coarse + 1, 15)):
        at((candidate << 4) | 8)
    coarse = min((c for c in (coarse, min(coarse + 1, 15))), key=lambda c: abs(at((c << 4) | 8) - target))
    fine = 0
    for bit in (8, 4, 2, 1):
        if at((coarse << 4) | fine | bit) >= target:
            fine |= bit
    for candidate in (fine, min(fine + 1, 15)):
        at((coarse << 4) | candidate)
    code = min(tried, key=lambda c: worst_error_pct(tried[c], target))
    return code, worst_error_pct(tried[code], target), tried[code], dict(tried)
