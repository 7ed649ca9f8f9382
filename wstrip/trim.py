"""Trim search of the shaping-time code."""
import math

CODES = range(32)


class TrimError(RuntimeError):
    pass


def predict(first, second, target):
    """Code whose peaking time is the target, from two (code, peaking time) points.

    The code current is I_unit (N0 + code) and the peaking time goes as its inverse,
    so 1/tpeak is a straight line in the code.
    """
    (code_a, time_a), (code_b, time_b) = first, second
    if code_a == code_b:
        raise TrimError("two different codes are needed")
    if min(time_a, time_b) <= 0:
        raise TrimError("peaking times must be positive")
    slope = (1 / time_b - 1 / time_a) / (code_b - code_a)
    if slope <= 0:
        raise TrimError("peaking time does not fall as the code rises")
    return code_a + (1 / target - 1 / time_a) / slope


def search(measure, target, start=(8, 24), codes=CODES):
    """Pick the code whose peaking time lies nearest the target.

    measure(code) returns the peaking time and raises when it cannot. Two codes predict
    the answer, which is then confirmed against its neighbours; the search walks on
    while a neighbour is nearer. Returns (code, peaking time, every measured point).
    """
    lowest, highest = min(codes), max(codes)
    seen = {}

    def timed(code):
        if code not in seen:
            value = measure(code)
            if not (isinstance(value, float) or isinstance(value, int)) or not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code}: no peaking time")
            seen[code] = float(value)
        return seen[code]

    first, second = sorted(start)
    guess = predict((first, timed(first)), (second, timed(second)), target)
    code = min(max(int(round(guess)), lowest), highest)
    for _ in range(len(codes)):
        candidates = [c for c in (code - 1, code, code + 1) if lowest <= c <= highest]
        best = min(candidates, key=lambda c: (abs(timed(c) - target), c))
        if best == code:
            break
        code = best
    else:
        raise TrimError("search did not settle")
    return code, seen[code], dict(sorted(seen.items()))
