"""veegrid.calibrate: the trim calibration, run as a production test runs it (doc/reference.md,
Calibration).

The current is simulated at code 8. The ladders' drawn ratios give the code that brings it
nearest its target, clamped to the codes there are. The current is simulated again at that code
and then at its neighbour in the direction of the residual, and the nearer of the two is kept
(design review R13 and R17: VBE moves by about VT ln r as the trim scales the PNP current, so the
VBE/R2 branch does not follow 1/r and a one-point rule can land one code off). Every simulation
of one calibration must come from one mismatch draw; each reading carries a fingerprint of its
draw, and readings whose fingerprints differ stop the calibration.
"""

import math
from dataclasses import dataclass, field

START_CODE = 8
# half the largest current step that design review R13 allows (2.94 %): the calibration's own
# bound on the residual that quantization may leave
RESIDUAL_LIMIT = 0.0147


class CalibrationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trim:
    """The drawn ladder: base units always in series and segments of 1, 2, 4, ... units. With
    sense +1 a set bit puts its segment in series, with sense -1 a set bit bypasses it."""
    base: int
    segments: int
    sense: int = 1

    def __post_init__(self):
        if self.base < 1 or self.segments < 1:
            raise CalibrationError(f"a ladder needs a base and segments, got {self.base} and {self.segments}")
        if self.sense not in (1, -1):
            raise CalibrationError(f"the switch sense is +1 or -1, got {self.sense}")

    @property
    def codes(self):
        return 1 << self.segments

    def units(self, code):
        if not 0 <= code < self.codes:
            raise CalibrationError(f"code {code} lies outside 0 to {self.codes - 1}")
        return self.base + (code if self.sense > 0 else self.codes - 1 - code)


@dataclass(frozen=True)
class Reading:
    """One simulation: the current, and a fingerprint of the mismatch draw it ran with."""
    current: float
    draw: tuple = ()


@dataclass
class Calibration:
    code: int
    current: float
    target: float
    computed: int
    ideal: float
    clamped: bool
    neighbour: int = None
    runs: list = field(default_factory=list)

    @property
    def error(self):
        return self.current / self.target - 1

    def as_dict(self):
        return {"code": self.code, "current": self.current, "target": self.target,
                "error_pct": 100 * self.error, "computed": self.computed, "ideal": self.ideal,
                "clamped": self.clamped, "neighbour": self.neighbour,
                "runs": [[code, current] for code, current in self.runs]}


def computed_code(trim, code, current, target):
    """The code whose drawn ratio brings current, read at code, nearest target: the current
    scales as 1 / units. Returns the code clamped to the range, the unclamped ideal and whether
    the clamp acted."""
    _positive(current, "current")
    _positive(target, "target")
    units = trim.units(code) * current / target
    ideal = units - trim.base if trim.sense > 0 else trim.codes - 1 - (units - trim.base)
    rounded = math.floor(ideal + 0.5)
    clamped = min(max(rounded, 0), trim.codes - 1)
    return clamped, ideal, clamped != rounded


def calibrate(simulate, trim, target, start=START_CODE):
    """simulate(code) returns a Reading. The current is read at start, at the computed code and
    at that code's neighbour toward the target, each code once; the nearer of the last two is
    kept, and the computed code on a tie."""
    readings = {}
    runs = []

    def at(code):
        if code not in readings:
            reading = simulate(code)
            if not isinstance(reading, Reading):
                raise CalibrationError(f"the simulation at code {code} returned no reading")
            _positive(reading.current, f"the current at code {code}")
            if readings and reading.draw != next(iter(readings.values())).draw:
                raise CalibrationError(f"the run at code {code} had another mismatch draw than the run at code "
                                       f"{next(iter(readings))}")
            readings[code] = reading
            runs.append((code, reading.current))
        return readings[code].current

    first = at(start)
    computed, ideal, clamped = computed_code(trim, start, first, target)
    current = at(computed)
    # a current above the target needs more units in series
    more_units = 1 if current > target else -1
    neighbour = computed + more_units * trim.sense
    candidates = [computed]
    if 0 <= neighbour < trim.codes and current != target:
        at(neighbour)
        candidates.append(neighbour)
    else:
        neighbour = None
    best = min(candidates, key=lambda code: abs(readings[code].current / target - 1))
    return Calibration(best, readings[best].current, target, computed, ideal, clamped, neighbour, runs)


def residual_faults(results, limit=RESIDUAL_LIMIT):
    """Each named calibration whose residual lies further than limit from its target."""
    return [f"{name}: code {result.code} leaves {100 * result.error:+.2f} %, beyond {100 * limit:.2f} %"
            for name, result in results.items() if abs(result.error) > limit]


def _positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise CalibrationError(f"{what} must be a positive number, got {value!r}")
