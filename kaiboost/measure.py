# ---------------------------------------------------------------------------
# measure.py   converter figures from transient waveforms
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# ---------------------------------------------------------------------------
# Waveform primitives
# ---------------------------------------------------------------------------

def _checked(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError("every waveform must have one value per time point")
        if not np.all(np.isfinite(value)):
            raise MeasureError("a waveform holds a value that is not finite")
        arrays.append(value)
    return (time, *arrays)


def value_at(time, value, instant):
    """Linear interpolation of a waveform at one instant inside the run."""
    time, value = _checked(time, value)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of a waveform from start to stop."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def crossings(time, value, level, rising):
    """Instants at which a waveform passes through a level in one direction."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


# ---------------------------------------------------------------------------
# Energy accounting
# ---------------------------------------------------------------------------

def efficiency_pct(store_energy, logic_energy, source_energy):
    """Net storage energy, less the calibration logic's, over the source's."""
    if source_energy <= 0:
        raise MeasureError("the generator delivered no energy in the window")
    return 100.0 * (store_energy - logic_energy) / source_energy


def net_charge_pc(store_charge, logic_energy, rail, cycles):
    """Storage charge a cycle after the logic's charge, in pC."""
    if cycles < 1:
        raise MeasureError("the window holds no whole cycle")
    if rail <= 0:
        raise MeasureError("the rail must be positive")
    return 1e12 * (store_charge - logic_energy / rail) / cycles


# ---------------------------------------------------------------------------
# Cycle figures
# ---------------------------------------------------------------------------

def residuals_pct(time, inductor_current, pfet_gate, rail, starts):
    """|iL| at pFET turn-off over the cycle's peak current, one a cycle.

    Turn-off is the first rise of the pFET gate through half the rail after
    its fall, inside the cycle that begins at each start.
    """
    time, inductor_current, pfet_gate = _checked(time, inductor_current, pfet_gate)
    falls = crossings(time, pfet_gate, rail / 2, rising=False)
    rises = crossings(time, pfet_gate, rail / 2, rising=True)
    ends = list(starts[1:]) + [time[-1]]
    shares = []
    for number, (start, end) in enumerate(zip(starts, ends)):
        fall = falls[(falls >= start) & (falls < end)]
        if fall.size == 0:
            raise MeasureError(f"the pFET never turned on in cycle {number}")
        rise = rises[(rises > fall[0]) & (rises < end)]
        if rise.size == 0:
            raise MeasureError(f"the pFET never turned off in cycle {number}")
        inside = (time >= start) & (time < end)
        peak = float(np.max(inductor_current[inside]))
        if peak <= 0:
            raise MeasureError(f"no inductor current flowed in cycle {number}")
        shares.append(100.0 * abs(np.interp(rise[0], time, inductor_current)) / peak)
    return shares


def codes(time, bits, rail, instants):
    """The code word read from its bit waveforms (LSB first) at each instant."""
    words = []
    for instant in instants:
        word = 0
        for weight, bit in enumerate(bits):
            if value_at(time, bit, instant) > rail / 2:
                word |= 1 << weight
        words.append(word)
    return words


def settle_cycles(words, tail):
    """First cycle from which the code stays within one LSB to the end.

    A run whose last tail cycles span more than one LSB has not settled,
    and gets the number of cycles run.
    """
    if len(words) < tail:
        raise MeasureError(f"{len(words)} codes is fewer than the {tail} judged")
    if max(words[-tail:]) - min(words[-tail:]) > 1:
        return len(words)
    first = len(words) - tail
    while first > 0 and max(words[first - 1:]) - min(words[first - 1:]) <= 1:
        first -= 1
    return first


def dither_lsb(words, tail):
    """Span of the code over the last cycles."""
    if len(words) < tail:
        raise MeasureError(f"{len(words)} codes is fewer than the {tail} judged")
    return max(words[-tail:]) - min(words[-tail:])


def time_above(time, value, level, start, stop):
    """Total time a waveform spends above a level inside a window."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the run")
    rises = list(crossings(time, value, level, rising=True))
    falls = list(crossings(time, value, level, rising=False))
    edges = sorted([(instant, 1) for instant in rises] + [(instant, -1) for instant in falls])
    high = value_at(time, value, start) > level
    total, since = 0.0, start
    for instant, step in edges:
        if instant <= start or instant >= stop:
            continue
        if step > 0 and not high:
            high, since = True, instant
        elif step < 0 and high:
            high, total = False, total + instant - since
    if high:
        total += stop - since
    return total
