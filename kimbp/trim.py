import math

import numpy as np

from kimbp.spectrum import MeasurementError

TARGET = 8e6
CORNERS = (0x00, 0xF0, 0x0F)


def worst_error_pct(frequencies, target=TARGET):
    values = list(frequencies)
    if not values or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in values):
        raise MeasurementError(f"resonance frequencies {values} are not all positive numbers")
    return max(abs(f / target - 1) * 100 for f in values)


def search(measure, target=TARGET, rounds=4):
    """The 8-bit code (coarse in bits 7..4, fine in 3..0) that brings every resonator nearest target.

    measure(code) gives the resonance frequencies at a code. 1/f0^2 follows the bank's capacitance, which is
    linear in the coarse and the fine count, so three codes (none, all coarse, all fine) give each resonator's
    coarse and fine steps. The op-amps' pull bends that line, so each round predicts from the last measured code
    with those steps, until a prediction repeats. Then the best code's fine neighbours are measured, the fine step
    is taken from them, and the prediction is repeated from the best code so far. The best measured code wins. Returns (code, worst error in percent, frequencies at the code, every code tried).
    """
    tried = {}

    def at(code):
        if code not in tried:
            values = tuple(float(value) for value in measure(code))
            worst_error_pct(values, target)
            tried[code] = values
        return 1 / np.array(tried[code]) ** 2

    base, coarse, fine = (at(code) for code in CORNERS)
    coarse_step, fine_step = (coarse - base) / 15, (fine - base) / 15
    if np.any(coarse_step <= 0) or np.any(fine_step <= 0):
        raise MeasurementError("resonance does not fall as the code rises")
    codes = np.arange(256)

    def predict(anchor):
        shift = (codes >> 4) - (anchor >> 4), (codes & 15) - (anchor & 15)
        model = at(anchor)[:, None] + np.outer(coarse_step, shift[0]) + np.outer(fine_step, shift[1])
        return int(np.argmin(np.abs(1 / np.sqrt(np.maximum(model, 1e-30)) / target - 1).max(axis=0)))

    best = 0
    for _ in range(rounds):
        guess = predict(best)
        if guess in tried:
            break
        at(guess)
        best = guess

    # near the answer the fine step is taken from the measured neighbours
    for _ in range(rounds):
        neighbours = [code for code in (best - 1, best + 1) if 0 <= code < 256 and code >> 4 == best >> 4]
        for code in neighbours:
            at(code)
        if len(neighbours) == 2 and np.all(at(best + 1) > at(best - 1)):
            fine_step = (at(best + 1) - at(best - 1)) / 2
        best = min(tried, key=lambda c: worst_error_pct(tried[c], target))
        guess = predict(best)
        if guess in tried:
            break
        at(guess)
    code = min(tried, key=lambda c: worst_error_pct(tried[c], target))
    return code, worst_error_pct(tried[code], target), tried[code], dict(tried)
