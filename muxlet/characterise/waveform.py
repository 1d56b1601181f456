import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# READER
def read(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays,
    keyed by the names asked for; time comes first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform written")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform")
    header = lines[0].split()
    wanted = ["time", *columns]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise MeasurementError(f"{path}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values, expected {len(wanted)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path}: only {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(wanted)}


# CROSSINGS
def crossing(time, value, level, edge, after=-math.inf, where="waveform"):
    """First time after `after` at which the value passes level rising or falling,
    linearly interpolated between time points."""
    sign = 1 if edge == "rise" else -1
    above = sign * (value - level) >= 0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if crossed >= after:
                return crossed
    raise MeasurementError(f"{where}: never {edge}s through {level:.4g} V after {after:.4g} s")


def settled(value, start, end, vdd, tolerance, where):
    """The value starts and ends within tolerance (a share of VDD) of its rails."""
    if abs(value[0] - start) > tolerance * vdd:
        raise MeasurementError(f"{where}: starts at {value[0]:.4g} V, not {start:.4g} V")
    if abs(value[-1] - end) > tolerance * vdd:
        raise MeasurementError(f"{where}: ends at {value[-1]:.4g} V, not {end:.4g} V")


def delay(time, source, target, source_edge, target_edge, vdd, where="waveform"):
    """Delay from the 50 % crossing of the source to the 50 % crossing of the target
    that follows the source's start of motion."""
    start = motion_start(time, source, source_edge, vdd, where)
    t_in = crossing(time, source, vdd / 2, source_edge, start, f"{where} input")
    t_out = crossing(time, target, vdd / 2, target_edge, start, f"{where} output")
    return t_out - t_in


def transition(time, value, edge, vdd, after=-math.inf, where="waveform"):
    """20 to 80 % time of an edge."""
    low = crossing(time, value, 0.2 * vdd, edge, after, where)
    high = crossing(time, value, 0.8 * vdd, edge, after, where)
    return high - low if edge == "rise" else low - high


def motion_start(time, value, edge, vdd, where="waveform"):
    """Time at which an input ramp leaves its starting rail (1 % of VDD)."""
    level = 0.01 * vdd if edge == "rise" else 0.99 * vdd
    return crossing(time, value, level, edge, where=f"{where} input")


# CHARGE
def charge(time, current, start=-math.inf, end=math.inf):
    """Integral of a current over [start, end] by the trapezoid rule, with the current
    interpolated at both ends of the window."""
    start, end = max(start, time[0]), min(end, time[-1])
    if end <= start:
        raise MeasurementError(f"charge window [{start:.4g}, {end:.4g}] s holds no time")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    currents = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.trapezoid(currents, times))


def capacitance(time, current, edge, vdd, where="waveform", start=-math.inf):
    """Charge into a pin from `start` to the end of the waveform, divided by the swing.
    The source current is ngspice's, positive from the + node through the source, so
    the charge into the pin is its negative."""
    into_pin = -charge(time, current, start=start)
    if (into_pin <= 0) if edge == "rise" else (into_pin >= 0):
        raise MeasurementError(f"{where}: charge {into_pin:.4g} C has the wrong sign for a {edge} edge")
    return abs(into_pin) / vdd


def supply_energy(time, current, vdd, start, where="waveform", quiet=None):
    """Energy drawn from the supply from `start` to the end, less the static current
    of the quiet time before `start` over the same window. `start` must be the time at
    which the input begins to move, because its coupling into the supply draws
    current from the first picosecond of the ramp. ngspice's supply current is
    negative while the source delivers. The static current is a mean over time, not
    the last sample, because the trapezoidal method leaves capacitor currents
    alternating in sign from step to step once the nodes are still. The static current
    is taken from `quiet` (default: the start of the waveform) to `start`, so that edges
    that set a state up before it stay out."""
    drawn = -current
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"{where}: energy window starts outside the waveform")
    quiet = time[0] if quiet is None else quiet
    if not time[0] <= quiet < start:
        raise MeasurementError(f"{where}: quiet window [{quiet:.4g}, {start:.4g}] s lies outside the waveform")
    static = charge(time, drawn, start=quiet, end=start) / (start - quiet)
    return vdd * (charge(time, drawn, start=start) - static * (time[-1] - start))
