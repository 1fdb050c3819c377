"""The modulator's loop as ramps of vc between the trip levels of the Schmitt trigger.

While dout is low, OTA1 charges C_int and vc rises at i_up/C. When vc reaches the upper trip
level, vo crosses vmid (dout rises and the DEM phase toggles), and vc runs on at the same slope
for the loop delay and for the turn charge until OTA1's current turns. It then falls at i_down/C
to the lower trip level, dout falls, and vc runs on again before it rises. The currents depend on
the input and on the phase, the trip levels, delays, late and turn charges on the slope. A record
from enable starts with vc at vss, where the clamp releases it.
"""

import dataclasses
import json
import math

import numpy as np


class ParameterError(Exception):
    pass


@dataclasses.dataclass
class Trip:
    """Trip level and loop delay of one edge against the slope of vc that reaches it."""

    slope: np.ndarray   # V/s, ascending
    level: np.ndarray   # vc at the crossing of vo through vmid, V from vmid
    delay: np.ndarray   # from that crossing to the turn of OTA1's current, s
    efficiency: np.ndarray = None  # mean current of the ramp that ends here over OTA1's DC current
    late: np.ndarray = None        # C, (2, len(slope)) by the phase of the ramp that ends here: trip late with vc free
    charge: np.ndarray = None      # C, the same shape: turn charge, delivered after the loop delay

    def __post_init__(self):
        if self.efficiency is None:
            self.efficiency = np.ones(len(self.slope))
        if self.late is None:
            self.late = np.zeros((2, len(self.slope)))
        if self.charge is None:
            self.charge = np.zeros((2, len(self.slope)))

    def at(self, slope):
        if not self.slope[0] * 0.5 <= slope <= self.slope[-1] * 2:
            raise ParameterError(f"slope {slope:.4g} V/s is far outside the trip table "
                                 f"({self.slope[0]:.4g} to {self.slope[-1]:.4g} V/s)")
        return (float(np.interp(slope, self.slope, self.level)),
                float(np.interp(slope, self.slope, self.delay)))

    def efficiency_at(self, slope):
        return float(np.interp(slope, self.slope, self.efficiency))

    def late_at(self, slope, phase):
        return float(np.interp(slope, self.slope, self.late[phase]))

    def charge_at(self, slope, phase):
        return float(np.interp(slope, self.slope, self.charge[phase]))


@dataclasses.dataclass
class Start:
    """OTA1's current on the first ramp after enable, while the bias comes up and vc leaves vss."""

    time: np.ndarray    # s from enable, ascending from 0: the bounds of the steps
    factor: np.ndarray  # OTA1's current over its DC value in each step, len(time) - 1
    vmid: float         # V, vmid above vss once settled: vc starts this far below it

    def check(self):
        if len(self.time) < 2 or self.time[0] != 0 or np.any(np.diff(self.time) <= 0):
            raise ParameterError("the start's time steps must ascend from 0")
        if len(self.factor) != len(self.time) - 1:
            raise ParameterError("the start needs one current factor a step")
        if not (np.all(np.isfinite(self.factor)) and np.all(np.isfinite(self.time)) and math.isfinite(self.vmid)):
            raise ParameterError("a start value is not finite")
        if np.any(self.factor < -0.5) or np.any(self.factor > 2) or not 0.5 < self.vmid < 3:
            raise ParameterError("the start's current factors or vmid are out of range")


@dataclasses.dataclass
class Parameters:
    c_int: float            # F, everything on vc
    vin: np.ndarray         # V, grid of differential inputs, ascending
    i_up: np.ndarray        # A, shape (2, len(vin)): OTA1 current into vc with vo low, per phase
    i_down: np.ndarray      # A, shape (2, len(vin)): current out of vc with vo high, per phase
    upper: Trip             # reached while vc rises, dout rises there
    lower: Trip             # reached while vc falls (level below vmid), dout falls there
    noise: float = 0.0      # V/sqrt(Hz), input-referred, white in the band of interest
    corner: str = "ideal"
    dither: np.ndarray = dataclasses.field(default_factory=lambda: np.ones(1))  # trip scale per code, from reset
    start: Start = None     # the first ramp from vss after enable; None starts at a lower turn

    def scale(self, code):
        """Trip level factor of the dither's code index, counted from the reset state."""
        return float(self.dither[code % len(self.dither)])

    def currents(self, vin, phase):
        if not self.vin[0] <= vin <= self.vin[-1]:
            raise ParameterError(f"input {vin * 1e3:.1f} mV is outside the model's "
                                 f"{self.vin[0] * 1e3:.0f} to {self.vin[-1] * 1e3:.0f} mV")
        up = float(np.interp(vin, self.vin, self.i_up[phase]))
        down = float(np.interp(vin, self.vin, self.i_down[phase]))
        if up <= 0 or down <= 0:
            raise ParameterError(f"the loop stalls at {vin * 1e3:.1f} mV (i_up {up:.3g} A, i_down {down:.3g} A)")
        return up, down

    @classmethod
    def ideal(cls, i_b=4e-6, g_a=14e-6, c_int=3.9e-12, threshold=0.25, delay=0.0, noise=0.0, alternation=0.0):
        """Straight-line OTA1, fixed thresholds at vmid -+ threshold, one loop delay.

        alternation is the share by which both currents of OTA1 move, in opposite senses, from one
        swap phase to the other, as a mirror mismatch does.
        """
        vin = np.linspace(-0.45, 0.45, 91)
        sense = np.array([[1 + alternation], [1 - alternation]])
        up = np.tile(i_b + g_a * vin, (2, 1)) * sense
        down = np.tile(i_b - g_a * vin, (2, 1)) * sense[::-1]
        slopes = np.array([1e3, 1e9])
        upper = Trip(slopes, np.full(2, threshold), np.full(2, delay))
        lower = Trip(slopes, np.full(2, -threshold), np.full(2, delay))
        return cls(c_int, vin, up, down, upper, lower, noise)

    def to_json(self):
        def trip(t):
            return {"slope": t.slope.tolist(), "level": t.level.tolist(), "delay": t.delay.tolist(),
                    "efficiency": t.efficiency.tolist(), "late": np.asarray(t.late).tolist(),
                    "charge": np.asarray(t.charge).tolist()}
        start = None if self.start is None else {"time": self.start.time.tolist(),
                                                 "factor": self.start.factor.tolist(), "vmid": self.start.vmid}
        return json.dumps({"corner": self.corner, "c_int": self.c_int, "noise": self.noise,
                           "dither": self.dither.tolist(),
                           "vin": self.vin.tolist(), "i_up": self.i_up.tolist(), "i_down": self.i_down.tolist(),
                           "upper": trip(self.upper), "lower": trip(self.lower), "start": start}, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            vin = np.array(data["vin"], float)
            trips = [Trip(*(np.array(data[side][key], float)
                            for key in ("slope", "level", "delay", "efficiency", "late", "charge")))
                     for side in ("upper", "lower")]
            start = data["start"]
            if start is not None:
                start = Start(np.array(start["time"], float), np.array(start["factor"], float), float(start["vmid"]))
            params = cls(float(data["c_int"]), vin, np.array(data["i_up"], float), np.array(data["i_down"], float),
                         trips[0], trips[1], float(data.get("noise", 0.0)), str(data.get("corner", "")),
                         np.array(data["dither"], float), start)
        except (ValueError, KeyError, TypeError) as error:
            raise ParameterError(f"garbled parameters: {error!r}") from None
        params.check()
        return params

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls.from_json(handle.read())
        except OSError as error:
            raise ParameterError(f"no parameter file: {error}") from None

    def check(self):
        if not (self.c_int > 0 and math.isfinite(self.c_int)):
            raise ParameterError(f"C_int {self.c_int}")
        n = len(self.vin)
        if n < 2 or np.any(np.diff(self.vin) <= 0):
            raise ParameterError("the input grid must ascend")
        for name in ("i_up", "i_down"):
            if getattr(self, name).shape != (2, n):
                raise ParameterError(f"{name} must have two phases of {n} points")
        for trip in (self.upper, self.lower):
            if not len(trip.slope) == len(trip.level) == len(trip.delay) == len(trip.efficiency) >= 1 or np.any(
                    np.diff(trip.slope) <= 0):
                raise ParameterError("a trip table is empty, uneven or not ascending in slope")
            if np.any(np.abs(np.asarray(trip.efficiency) - 1) > 0.2):
                raise ParameterError("a ramp's current is more than 20 % away from OTA1's DC current")
            trip.late, trip.charge = np.asarray(trip.late, float), np.asarray(trip.charge, float)
            if trip.late.shape != (2, len(trip.slope)) or trip.charge.shape != (2, len(trip.slope)):
                raise ParameterError("a turn charge table needs two phases of one value a slope")
            # a tenth of C_int times the gap would be a different loop
            limit = 0.1 * self.c_int * (self.upper.level.min() - self.lower.level.max())
            if np.any(np.abs(trip.late) > limit) or np.any(np.abs(trip.charge) > limit):
                raise ParameterError("a turn charge is out of range")
        self.dither = np.asarray(self.dither, float)
        if self.dither.ndim != 1 or len(self.dither) < 1 or np.any(self.dither <= 0.5) or np.any(self.dither >= 2):
            raise ParameterError("the dither's trip factors must be a list of values near 1")
        values = [self.c_int, self.noise, self.i_up, self.i_down, self.dither] + [
            getattr(t, k) for t in (self.upper, self.lower)
            for k in ("slope", "level", "delay", "efficiency", "late", "charge")]
        if not all(np.all(np.isfinite(v)) for v in values):
            raise ParameterError("a parameter is not finite")
        if not self.upper.level.min() > self.lower.level.max():
            raise ParameterError("the upper trip level is not above the lower one")
        if self.start is not None:
            self.start.check()


@dataclasses.dataclass
class Edges:
    rises: np.ndarray   # s
    falls: np.ndarray   # s, falls[k] follows rises[k]


def _input(vin, t):
    return float(vin(t)) if callable(vin) else float(vin)


def _trip(params, slope, phase, rising, scale):
    """Trip level and loop delay that a ramp of this slope and phase meets, with vc free.

    The tables come from a forced ramp. A free vc slows as pair B starts to steer, and vo crosses
    later, as if the level lay Q_late/C further out.
    """
    trip = params.upper if rising else params.lower
    level, delay = trip.at(slope)
    late = trip.late_at(slope, phase) / params.c_int
    return level * scale + (late if rising else -late), delay


def _ramp(params, vin, t, height, phase, rising, rng, scale=1.0):
    """Duration of a ramp of the given height that starts at t, its slope and the trip it meets."""
    trip = params.upper if rising else params.lower
    duration = None
    middle = t
    for _ in range(3):
        value = _input(vin, middle)
        if rng is not None and params.noise > 0 and duration:
            # white input noise averaged over the ramp, one-sided density e: variance e^2 / (2 T)
            value += rng.normal(0.0, params.noise / math.sqrt(2 * duration))
        up, down = params.currents(value, phase)
        slope = (up if rising else down) / params.c_int
        level, delay = _trip(params, slope, phase, rising, scale)
        duration = height(level) / (slope * trip.efficiency_at(slope))
        if duration <= 0:
            raise ParameterError("a ramp has no length: the trip levels and delays overlap")
        middle = t + duration / 2
    return duration, slope, level, delay


def _run_on(params, trip, slope, delay, phase):
    """Time from the trip to the turn: the loop delay, then the turn charge at the incoming current.

    The turn charge Q is what OTA1 still delivers at the incoming current once the loop delay is
    over, so the turn lies Q/C further on and the next ramp has Q more to return. That adds
    Q/I_in + Q/I_out to the period at every turn, as the late charge of the trip does.
    """
    return delay + trip.charge_at(slope, phase) / (params.c_int * slope)


def _first_ramp(params, vin, phase, scale):
    """Duration of the ramp from vss after enable, its slope and the trip it meets.

    vc leaves vss at enable and rises with OTA1's current scaled by the start's factor in each
    step. The factor is taken at zero input and applied against time at any input. Once the table
    ends, the ramp runs on at the slope and efficiency of a normal ramp.
    """
    start = params.start
    vc = -start.vmid
    for index, factor in enumerate(start.factor):
        begin, end = start.time[index], start.time[index + 1]
        up, _ = params.currents(_input(vin, (begin + end) / 2), phase)
        slope = up / params.c_int
        level, delay = _trip(params, slope, phase, True, scale)
        step = factor * slope * (end - begin)
        if vc + step >= level:
            return begin + (level - vc) / (factor * slope), slope, level, delay
        vc += step
    end = start.time[-1]
    duration, slope, level, delay = _ramp(params, vin, end, lambda lv: lv - vc, phase, True, None, scale)
    return end + duration, slope, level, delay


def dout_edges(params, vin, t_stop, seed=None, phase=None, first_rise=1):
    """dout's rising and falling edges from t = 0 to t_stop.

    A record from rise 1 starts at enable with vc at vss when the parameters hold a start, and
    otherwise at the lower turn with dout low. vin is a differential input in V, or a function of
    time. With a seed, input noise of the parameters' density is added, the same for the same
    seed. first_rise is the number of the first rise counted from enable, which sets the dither's
    codes and, unless phase is given, the swap phase (reset at enable, toggled at every rise).
    """
    rng = np.random.default_rng(seed) if seed is not None else None
    rise = first_rise
    if phase is None:
        phase = (first_rise - 1) % 2
    from_enable = params.start is not None and first_rise == 1
    vc = 0.0
    if not from_enable:
        slope = params.currents(_input(vin, 0.0), phase)[1] / params.c_int
        level, delay = _trip(params, slope, phase, False, params.scale(rise // 2))
        vc = level - slope * _run_on(params, params.lower, slope, delay, phase)
    t = 0.0
    rises, falls = [], []
    while True:
        upper = params.scale(rise // 2)
        if from_enable:
            duration, slope, level, delay = _first_ramp(params, vin, phase, upper)
            from_enable = False
        else:
            duration, slope, level, delay = _ramp(params, vin, t, lambda lv: lv - vc, phase, True, rng, upper)
        t += duration
        if t > t_stop:
            break
        rises.append(t)
        run_on = _run_on(params, params.upper, slope, delay, phase)
        phase ^= 1
        vc = level + slope * run_on
        t += run_on

        lower = params.scale((rise + 1) // 2)
        duration, slope, level, delay = _ramp(params, vin, t, lambda lv: vc - lv, phase, False, rng, lower)
        t += duration
        if t > t_stop:
            break
        falls.append(t)
        run_on = _run_on(params, params.lower, slope, delay, phase)
        vc = level - slope * run_on
        t += run_on
        rise += 1
    return Edges(np.array(rises), np.array(falls))


def duty_and_frequency(params, vin, pairs=4, first_rise=None):
    """Duty and frequency of dout at a DC input, over whole pairs of periods in steady state.

    With first_rise, the window starts at that rise counted from enable, so it meets the same
    dither codes as a transistor run's window that starts there.
    """
    up, down = params.currents(vin, 0)
    period = params.c_int * (params.upper.level.mean() - params.lower.level.mean()) * (1 / up + 1 / down)
    first = 2
    start_rise = 1 if first_rise is None else first_rise - first
    if start_rise < 1:
        raise ParameterError(f"a window from rise {first_rise} leaves no rise to settle on")
    span = (2 * pairs + 3) * period * 1.5
    if params.start is not None and start_rise == 1:
        span += params.start.time[-1] + params.start.vmid * params.c_int / up
    edges = dout_edges(params, vin, span, first_rise=start_rise)
    rises, falls = edges.rises, edges.falls
    count = 2 * pairs
    if len(rises) < first + count + 1:
        raise ParameterError("too few periods in the model run")
    start, stop = rises[first], rises[first + count]
    high = np.sum(falls[first:first + count] - rises[first:first + count])
    return high / (stop - start), count / (stop - start)


def odd_even_duty(high, period):
    """Mean of the odd periods' and the even periods' duty; arrays have periods on the last axis."""
    high, period = np.asarray(high), np.asarray(period)
    return 0.5 * (high[..., 0::2].sum(-1) / period[..., 0::2].sum(-1)
                  + high[..., 1::2].sum(-1) / period[..., 1::2].sum(-1))


def transfer_with_alternation(slope, alternation, inputs, form="offset", pairs=4):
    """Duty at each input of a straight-line loop whose swapped mirrors alternate by e = alternation.

    slope is the duty per volt at zero input. With form "offset" the alternation is a current that
    adds to the input's in one phase and subtracts in the other, so single periods read
    (1 + x -+ e)/2; with form "gain" both of OTA1's currents scale by 1 -+ e, as an error of the
    fed-back current does. Returns the duty that a count over whole pairs reads and the one that
    counts odd and even periods apart. The pair count is exact for the gain form and reads
    e^2 x / (1 - x^2) high for the offset form; the odd and even counts are exact for the offset form.
    """
    i_b = 4e-6
    if form == "offset":
        params = Parameters.ideal(i_b=i_b, g_a=2 * slope * i_b)
        sense = np.array([[1.0], [-1.0]]) * alternation * i_b
        params.i_up = params.i_up + sense
        params.i_down = params.i_down - sense
    elif form == "gain":
        params = Parameters.ideal(i_b=i_b, g_a=2 * slope * i_b, alternation=alternation)
    else:
        raise ParameterError(f"unknown form of alternation {form!r}")
    pooled, separate = [], []
    for vin in inputs:
        slowest = [params.currents(vin, phase) for phase in (0, 1)]
        period = params.c_int * 0.5 * (1 / min(c[0] for c in slowest) + 1 / min(c[1] for c in slowest))
        edges = dout_edges(params, vin, (2 * pairs + 4) * period * 1.5)
        rises, falls = edges.rises[2:2 + 2 * pairs + 1], edges.falls[2:2 + 2 * pairs]
        if len(falls) < 2 * pairs:
            raise ParameterError("too few periods in the alternation run")
        high, length = falls - rises[:-1], np.diff(rises)
        pooled.append(high.sum() / length.sum())
        separate.append(float(odd_even_duty(high, length)))
    return np.array(pooled), np.array(separate)
