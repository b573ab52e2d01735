import math
import numbers
from dataclasses import dataclass
from typing import Any, Callable, NamedTuple

# code ranges
VC_CODES = range(0, 32)
FINE_CODES = range(0, 16)
FINE_MID = 8

# targets and plausible ranges
CUTOFF_TARGET = 1.0e6
CELL_ERROR_LIMIT = 3.0e-6
CUTOFF_MIN = 0.2e6
CUTOFF_MAX = 5.0e6

# sign of d(cell error)/d(vc), not yet fixed by the cell design. the default
# has the error falling as vc rises; run_trim takes cell_error_slope=+1 otherwise.
CELL_ERROR_SLOPE = -1

# the cutoff always rises with fine
CUTOFF_SLOPE = +1


class TrimError(Exception):
    def __init__(self, message, measurements=()):
        super().__init__(message)
        self.measurements = tuple(measurements)


class Measurement(NamedTuple):
    kind: str
    vc: int
    fine: int
    value: Any


@dataclass(frozen=True)
class TrimResult:
    vc: int
    fine: int
    cell_error: float
    cutoff: float
    vc_saturated: bool
    fine_saturated: bool
    measurements: tuple

    @property
    def saturated(self):
        return self.vc_saturated or self.fine_saturated


def _checked(kind, vc, fine, value, log):
    # bool is an int subclass and would otherwise pass as 0 or 1
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{kind} at vc={vc} fine={fine} is not a number: {value!r}", log)
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"{kind} at vc={vc} fine={fine} is not finite: {number!r}", log)
    if kind == "cell_error" and not abs(number) < CELL_ERROR_LIMIT:
        raise TrimError(
            f"cell error {number:.4g} A at vc={vc} fine={fine} is outside "
            f"+/-{CELL_ERROR_LIMIT:.3g} A", log)
    if kind == "cutoff" and not CUTOFF_MIN <= number <= CUTOFF_MAX:
        raise TrimError(
            f"cutoff {number:.6g} Hz at vc={vc} fine={fine} is outside "
            f"{CUTOFF_MIN:.3g}..{CUTOFF_MAX:.3g} Hz", log)
    return number


class _Probe:
    def __init__(self, measure):
        self.measure = measure
        self.log = []

    def __call__(self, kind, vc, fine):
        try:
            raw = self.measure(kind, vc, fine)
        except Exception as exc:
            raise TrimError(f"{kind} at vc={vc} fine={fine} failed: {exc}", self.log) from exc
        self.log.append(Measurement(kind, vc, fine, raw))
        value = _checked(kind, vc, fine, raw, self.log)
        self.log[-1] = Measurement(kind, vc, fine, value)
        return value


def _closer(low, high, values, target):
    # on equal distance the lower code wins, whichever was measured first
    if abs(values[high] - target) < abs(values[low] - target):
        return high
    return low


def _search(read, codes, target, slope, name, log):
    """Bisect for the code closest to target; returns (code, value, saturated)."""
    low, high = codes[0], codes[-1]
    values = {low: read(low), high: read(high)}

    def rise(code):
        return slope * (values[code] - target)

    if not rise(high) > rise(low):
        raise TrimError(
            f"{name} does not move with the expected slope sign ({slope:+d}) "
            f"between codes {low} and {high}", log)

    if rise(low) >= 0 or rise(high) < 0:
        code = _closer(low, high, values, target)
        saturated = rise(low) > 0 or rise(high) < 0
        return code, values[code], saturated

    # invariant: rise(low) < 0 <= rise(high)
    while high - low > 1:
        middle = (low + high) // 2
        values[middle] = read(middle)
        if not rise(low) <= rise(middle) <= rise(high):
            raise TrimError(
                f"{name} at code {middle} lies outside the values at codes "
                f"{low} and {high}, so it is not monotonic with slope sign {slope:+d}", log)
        if rise(middle) < 0:
            low = middle
        else:
            high = middle

    code = _closer(low, high, values, target)
    return code, values[code], False


def _slope(cell_error_slope):
    if cell_error_slope not in (-1, +1):
        raise ValueError(f"cell_error_slope must be -1 or +1, not {cell_error_slope!r}")
    return int(cell_error_slope)


def trim_vc(measure: Callable[[str, int, int], Any], *, cell_error_slope: int = CELL_ERROR_SLOPE):
    """The first step alone: vc on the cell error at mid-scale fine.

    Returns (vc, cell error, saturated, measurements).
    """
    cell_error_slope = _slope(cell_error_slope)
    probe = _Probe(measure)
    vc, cell_error, saturated = _search(
        lambda code: probe("cell_error", code, FINE_MID),
        VC_CODES, 0.0, cell_error_slope, "cell error", probe.log)
    return vc, cell_error, saturated, tuple(probe.log)


def run_trim(measure: Callable[[str, int, int], Any], *, cell_error_slope: int = CELL_ERROR_SLOPE):
    """Trim vc on the cell error, then fine on the cutoff.

    measure(kind, vc, fine) must return the cell error in amperes (kind
    "cell_error") or the -3 dB cutoff in hertz at tuning code 12 (kind
    "cutoff"), both simulated at 27 C. Raises TrimError on any implausible
    measurement, and then no code is returned.
    """
    cell_error_slope = _slope(cell_error_slope)
    probe = _Probe(measure)

    # vc on the cell error
    vc, cell_error, vc_saturated = _search(
        lambda code: probe("cell_error", code, FINE_MID),
        VC_CODES, 0.0, cell_error_slope, "cell error", probe.log)

    # fine on the cutoff
    fine, cutoff, fine_saturated = _search(
        lambda code: probe("cutoff", vc, code),
        FINE_CODES, CUTOFF_TARGET, CUTOFF_SLOPE, "cutoff", probe.log)

    return TrimResult(
        vc=vc,
        fine=fine,
        cell_error=cell_error,
        cutoff=cutoff,
        vc_saturated=vc_saturated,
        fine_saturated=fine_saturated,
        measurements=tuple(probe.log),
    )


def format_measurements(measurements):
    lines = [f"{'kind':<10} {'vc':>3} {'fine':>4}  value"]
    for item in measurements:
        # a failed trim leaves the rejected raw value last in its log
        if isinstance(item.value, float) and math.isfinite(item.value):
            if item.kind == "cell_error":
                value = f"{item.value * 1e9:+.3f} nA"
            else:
                value = f"{item.value / 1e6:.5f} MHz"
        else:
            value = repr(item.value)
        lines.append(f"{item.kind:<10} {item.vc:>3} {item.fine:>4}  {value}")
    return "\n".join(lines)
