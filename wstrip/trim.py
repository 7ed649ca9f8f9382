"""Trim search of the shaping-time code."""
import math

CODES = range(32)


class TrimError(RuntimeError):
    pass


def is_peaking_time(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def predict(first, second, target):
    """Code whose peaking time is the target, from two (code, peaking time) points.

    Each code step multiplies the code current by nearly the same ratio, so the log of
    the peaking time is close to a straight line in the code.
    """
    (code_a, time_a), (code_b, time_b) = first, second
    if code_a == code_b:
        raise TrimError("two different codes are needed")
    values = (time_a, time_b, target)
    if not all(is_peaking_time(value) for value in values):
        raise TrimError("peaking times and target must be positive numbers")
    slope = (math.log(time_b) - math.log(time_a)) / (code_b - code_a)
    if slope >= 0:
        raise TrimError("peaking time does not fall as the code rises")
    return code_a + (math.log(target) - math.log(time_a)) / slope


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
            if not is_peaking_time(value):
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


def worst_deviation(times, reference):
    """Largest distance of any peaking time from the reference, in % of the reference."""
    values = list(times)
    if not values:
        raise TrimError("no peaking times")
    for value in values + [reference]:
        if not is_peaking_time(value):
            raise TrimError(f"{value!r} is not a peaking time")
    return max(abs(value - reference) for value in values) / reference * 100
