# ---------------------------------------------------------------------------------------------------------------
# measure.py                            crossings, delays, slews and charges
# ---------------------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy

DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8
SLEW_SPAN   = SLEW_HIGH - SLEW_LOW
SETTLED     = 0.02           # share of VDD an output may still be from its rail at the end of a window
REPEAT      = 1e-6           # V or A between the two rows of a stop time that ngspice wrote twice


class MeasureError(Exception):
    pass


# ---- waveforms -------------------------------------------------------------------------------------------------

@dataclass
class Waveforms:
    """Vectors of one transient on a single time scale, as ngspice's wrdata writes them."""
    time:    numpy.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"no vector {name} in the waveforms") from None


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: header {lines[0]!r} does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # ngspice may write the stop time twice when its last step lands on it, with the same voltages; that second row
    # is dropped, and any other repeated time fails below
    if len(rows) > 2 and rows[-1][0] == rows[-2][0] and all(
            abs(last - before) <= REPEAT for last, before in zip(rows[-1][1:], rows[-2][1:])):
        rows.pop()
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    vectors = {name: data[:, column] for column, name in enumerate(names) if column}
    return Waveforms(data[:, 0], vectors)


# ---- crossings -------------------------------------------------------------------------------------------------

def crossing(time, values, level, rising, start=None, stop=None):
    """Time at which `values` first passes `level` in the given direction within [start, stop], interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    first = 0 if start is None else max(int(numpy.searchsorted(time, start, side="right")) - 1, 0)
    last = len(time) - 1 if stop is None else min(int(numpy.searchsorted(time, stop, side="left")), len(time) - 1)

    for index in range(first, last):
        before, after = values[index], values[index + 1]
        passed = (before < level <= after) if rising else (before > level >= after)
        if not passed:
            continue
        moment = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
        if start is not None and moment < start:
            continue
        if stop is not None and moment > stop:
            break
        return float(moment)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4g} V between {start} and {stop}")


def delay(time, source, target, vdd, source_rising, target_rising, start, stop):
    """Target's 50 % crossing less the source's, both searched from `start`."""
    level = DELAY_SHARE * vdd
    begin = crossing(time, source, level, source_rising, start, stop)
    end = crossing(time, target, level, target_rising, start, stop)
    return end - begin


def slew(time, values, vdd, rising, start, stop):
    """Time between the 20 % and 80 % crossings of one edge."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if rising:
        first = crossing(time, values, low, True, start, stop)
        second = crossing(time, values, high, True, first, stop)
    else:
        first = crossing(time, values, high, False, start, stop)
        second = crossing(time, values, low, False, first, stop)
    return second - first


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} lies outside the simulated {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(stop, time, values)]))
    return float(numpy.trapezoid(samples, points))


def settled(time, values, vdd, high, stop):
    """Raise unless the waveform ends within SETTLED of its rail at `stop`."""
    final = float(numpy.interp(stop, time, values))
    target = vdd if high else 0.0
    if not math.isfinite(final) or abs(final - target) > SETTLED * vdd:
        raise MeasureError(f"output at {final:.4g} V, not settled to {target:g} V by {stop:.4g} s")


# ---- input ramp ------------------------------------------------------------------------------------------------

def ramp_time(slew_time):
    """Full-swing duration of a straight ramp whose 20 % to 80 % time is `slew_time`."""
    if not slew_time > 0:
        raise MeasureError(f"slew {slew_time} is not positive")
    return slew_time / SLEW_SPAN
