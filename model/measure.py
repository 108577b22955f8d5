"""Bit comparison, eye opening and model agreement of the lane benches."""

from dataclasses import dataclass

import numpy as np

PRBS_TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}

# the best alignment may miss at most this share of the compared bits,
# beyond it the received stream is taken as unrelated to the sent one
ALIGNMENT_LIMIT = 0.1


class MeasureError(ValueError):
    pass


def prbs(order, count, state=None):
    """Fibonacci PRBS of x^order + x^tap + 1, first bit first."""
    if order not in PRBS_TAPS:
        raise MeasureError(f"no PRBS of order {order}")
    high, tap = PRBS_TAPS[order]
    register = state if state is not None else (1 << order) - 1
    if not 0 < register < (1 << order):
        raise MeasureError("PRBS state must be non-zero and fit the register")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((register >> (high - 1)) ^ (register >> (tap - 1))) & 1
        bits[index] = feedback
        register = ((register << 1) | feedback) & ((1 << order) - 1)
    return bits


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a sequence")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


@dataclass
class Alignment:
    latency: int
    errors: int
    compared: int


def align(received, sent, max_latency):
    """Latency (in bits) at which received[i] best matches sent[i - latency]."""
    received = _bits(received, "received bits")
    sent = _bits(sent, "sent bits")
    best = None
    for latency in range(0, max_latency + 1):
        count = min(len(received) - latency, len(sent))
        if count <= 0:
            break
        errors = int(np.count_nonzero(received[latency:latency + count] != sent[:count]))
        if best is None or errors * best.compared < best.errors * count:
            best = Alignment(latency, errors, count)
    if best is None or best.compared == 0:
        raise MeasureError("no overlap of received and sent bits")
    if best.errors > ALIGNMENT_LIMIT * best.compared:
        raise MeasureError(f"no alignment of received to sent bits: best has {best.errors} "
                           f"errors in {best.compared}")
    return best


@dataclass
class Eye:
    height: float
    width_ui: float
    phase: float
    latency: int
    first: int
    count: int


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or times.shape != values.shape:
        raise MeasureError("waveform is empty or its time and value columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("waveform time does not increase")
    return times, values


def heights(times, values, bits, ui, start, latency, first, count, phases):
    """Inner eye height at each phase: lowest sampled one less highest sampled zero.
    Bit n is sampled at start + (n + latency) * ui + phase, for n in first..first+count-1."""
    times, values = _waveform(times, values)
    bits = _bits(bits, "sent bits")
    if first < 0 or first + count > len(bits) or count < 2:
        raise MeasureError("window of counted bits lies outside the sent bits")
    index = np.arange(first, first + count)
    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise MeasureError("window holds bits of only one value")
    result = []
    for phase in phases:
        instants = start + (index + latency) * ui + phase
        if instants[0] < times[0] or instants[-1] > times[-1]:
            raise MeasureError("a sampling instant lies outside the waveform")
        samples = np.interp(instants, times, values)
        result.append(samples[ones].min() - samples[~ones].max())
    return np.array(result)


def eye(times, values, bits, ui, start, first, count, max_latency, steps=64):
    """Best inner eye over phase and latency of a waveform carrying bits, with the
    width of the open region around the best phase as a share of the UI."""
    phases = np.arange(steps) * ui / steps
    best = None
    for latency in range(max_latency + 1):
        if start + (first + count + latency) * ui > times[-1]:
            break
        row = heights(times, values, bits, ui, start, latency, first, count, phases)
        if best is None or row.max() > best[1].max():
            best = (latency, row)
    if best is None:
        raise MeasureError("waveform too short for the counted bits")
    latency, row = best
    centre = int(np.argmax(row))
    # the open region is followed across the UI's ends at the same latency, so an eye
    # centred near a phase of zero keeps both of its edges
    around = np.arange(-steps, 2 * steps) * ui / steps
    if start + (first + count + latency + 2) * ui > times[-1] or start + (first + latency - 1) * ui < times[0]:
        raise MeasureError("waveform too short to follow the eye across the UI's ends")
    wide = heights(times, values, bits, ui, start, latency, first, count, around)
    return Eye(height=float(row[centre]), width_ui=open_width(wide, centre + steps, steps),
               phase=float(phases[centre]), latency=latency, first=first, count=count)


def open_width(row, centre, steps=None):
    """Share of the UI over which the eye is open around the centre phase. Without steps
    the heights lie on a circular grid of one UI; with steps they lie on a straight grid
    of that many phases a UI. Each edge is the interpolated zero crossing of the height
    between the last open and the first closed phase."""
    circular = steps is None
    steps = len(row) if circular else steps
    if row[centre] <= 0:
        return 0.0
    width = 0.0
    for direction in (1, -1):
        index = centre
        while True:
            following = index + direction
            if circular:
                following %= len(row)
            elif not 0 <= following < len(row):
                break
            if row[following] <= 0:
                width += row[index] / (row[index] - row[following])
                break
            width += 1
            index = following
            if width >= steps:
                return 1.0
    return min(width, steps) / steps


def eye_at(times, values, bits, ui, start, reference):
    """Eye height of a second waveform on the window, latency and phase of a reference eye."""
    row = heights(times, values, bits, ui, start, reference.latency, reference.first,
                  reference.count, [reference.phase])
    return Eye(height=float(row[0]), width_ui=float("nan"), phase=reference.phase,
               latency=reference.latency, first=reference.first, count=reference.count)


def agreement(model_eye, transistor_eye):
    """Relative difference of model and transistor eye heights on one window."""
    if (model_eye.first, model_eye.count, model_eye.latency) != \
            (transistor_eye.first, transistor_eye.count, transistor_eye.latency):
        raise MeasureError("model and transistor eyes are taken on different windows")
    if abs(model_eye.phase - transistor_eye.phase) > 1e-15:
        raise MeasureError("model and transistor eyes are taken at different phases")
    if not transistor_eye.height > 0:
        raise MeasureError("transistor eye is closed, so agreement has no reference")
    return abs(model_eye.height - transistor_eye.height) / transistor_eye.height


def average_power(times, current, supply, begin, end):
    """Mean power drawn from a supply between begin and end (current into the circuit)."""
    times, current = _waveform(times, current)
    if not (times[0] <= begin < end <= times[-1]):
        raise MeasureError("power window lies outside the waveform")
    mask = (times >= begin) & (times <= end)
    charge = np.trapezoid(current[mask], times[mask])
    return supply * charge / (times[mask][-1] - times[mask][0])
