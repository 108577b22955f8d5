"""Word-level model of lane 2's decisions, driven once per 2 GHz clock by the logic's bench."""

from dataclasses import dataclass, field, fields

import numpy as np
from scipy.signal import lfilter

from . import lane as lanemodel
from .measure import prbs

SLICERS = 2
LANES = 4
PADS = 3
CODES = 8
TRIM_CODES = 128
DAC_CODES = 64
WORD_BITS = 8

# response grid of the builder
OVERSAMPLE = 32
WINDOW = 40e-9
PRECURSORS = 6
TAPS = 128
# below this frequency the lane-2 path is held flat, because a receiver measured
# with the reference tracking loses its low-frequency gain to the tracking filter
HOLD_BELOW = 50e6
RESIDUAL_BITS = 2048


class LinkError(ValueError):
    pass


@dataclass
class Controls:
    pd: int = 1
    clk_en: int = 0
    refsel: int = 0
    ctle_cal: int = 0
    vref: int = 0
    vga1: int = 0
    vga3: int = 0
    trim0: int = 64
    trim180: int = 64
    partner_prbs: int = 0
    trained: int = 0


@dataclass
class LinkParams:
    """Lane-2 decision parameters at one rate. pulses[cal, pad, code, lane, slicer, tap] is
    the slicer-input response to one symbol (+1 for a one, -1 for a zero, about the
    transmitter's mid level) of each transmitter that reaches the slicer through the
    receiver path of the pad (lanes 1 to 3) at that code of the pad's VGA. Tap j
    multiplies the symbol sent j - precursors bits before the one decided. slopes are
    the time derivatives of the same responses, in V/s. tails[cal, pad, code, lane,
    slicer] hold the rest of each response beyond the last tap, which a held line
    still adds at dc."""
    rate: float
    pulses: np.ndarray
    slopes: np.ndarray
    tails: np.ndarray
    precursors: int
    lf_gain: float
    offsets: np.ndarray
    trim_levels: np.ndarray
    dac_levels: np.ndarray
    tracking_tau: np.ndarray
    tap_mean: float
    tap_parked: float
    noise_rms: float
    jitter_rms: float
    sample_times: np.ndarray
    settle_ns: float
    adder_ratios: np.ndarray
    after_curve: tuple = None
    polarity: int = 1

    def __post_init__(self):
        self.pulses = _array(self.pulses, "pulses")
        self.slopes = _array(self.slopes, "slopes")
        if self.pulses.ndim != 6 or self.pulses.shape[:5] != (2, PADS, CODES, LANES, SLICERS):
            raise LinkError(f"pulses must have shape (2, 3, 8, 4, 2, taps), not {self.pulses.shape}")
        if self.slopes.shape != self.pulses.shape:
            raise LinkError("slopes and pulses differ in shape")
        self.tails = _array(self.tails, "tails", self.pulses.shape[:5])
        if not 0 <= int(self.precursors) < self.pulses.shape[-1]:
            raise LinkError("precursors must lie inside the taps")
        self.precursors = int(self.precursors)
        self.offsets = _array(self.offsets, "offsets", (SLICERS,))
        self.trim_levels = _array(self.trim_levels, "trim_levels", (TRIM_CODES,))
        if np.any(np.diff(self.trim_levels) <= 0):
            raise LinkError("trim_levels must rise with the code")
        self.dac_levels = _array(self.dac_levels, "dac_levels", (DAC_CODES,))
        self.tracking_tau = _array(self.tracking_tau, "tracking_tau", (2,))
        if np.any(self.tracking_tau < 0) or not np.any(self.tracking_tau > 0):
            raise LinkError("tracking_tau holds a negative time constant or none at all")
        self.sample_times = _array(self.sample_times, "sample_times", (SLICERS,))
        self.adder_ratios = _array(self.adder_ratios, "adder_ratios", (2, CODES))
        for name in ("rate", "lf_gain", "tap_mean", "tap_parked", "noise_rms", "jitter_rms", "settle_ns"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
                raise LinkError(f"{name} is not a finite number")
            setattr(self, name, float(value))
        if self.rate <= 0 or self.noise_rms < 0 or self.jitter_rms < 0 or self.settle_ns < 0:
            raise LinkError("rate, noise, jitter and settle time must not be negative")
        if self.polarity not in (1, -1):
            raise LinkError("polarity must be 1 or -1")
        if self.after_curve is not None:
            inputs, outputs = (_array(part, "after_curve") for part in self.after_curve)
            if inputs.ndim != 1 or inputs.shape != outputs.shape or np.any(np.diff(inputs) <= 0):
                raise LinkError("after_curve must be two equal rows with rising inputs")
            self.after_curve = (inputs, outputs)

    @property
    def ui(self):
        return 1.0 / self.rate


def _array(value, name, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinkError(f"{name} is not numeric") from error
    if shape is not None and array.shape != shape:
        raise LinkError(f"{name} must have shape {shape}, not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LinkError(f"{name} holds a value that is not a number")
    return array


def save_params(path, params):
    values = {item.name: getattr(params, item.name) for item in fields(params) if item.name != "after_curve"}
    if params.after_curve is not None:
        values["after_inputs"], values["after_outputs"] = params.after_curve
    np.savez(path, **values)


def load_params(path):
    with np.load(path) as stored:
        values = {key: stored[key] for key in stored.files}
    if "after_inputs" in values:
        values["after_curve"] = (values.pop("after_inputs"), values.pop("after_outputs"))
    required = [item.name for item in fields(LinkParams) if item.name not in ("after_curve", "polarity")]
    missing = [name for name in required if name not in values]
    if missing:
        raise LinkError(f"{path} lacks {', '.join(missing)}")
    values["precursors"] = int(values["precursors"])
    values["polarity"] = int(values.get("polarity", 1))
    for name in ("rate", "lf_gain", "tap_mean", "tap_parked", "noise_rms", "jitter_rms", "settle_ns"):
        if np.ndim(values[name]) != 0:
            raise LinkError(f"{name} must be a single number")
        values[name] = float(values[name])
    return LinkParams(**values)


# transmitter streams

class Stream:
    """A free-running source of symbols (+1 for a one, -1 for a zero), read from any
    position, with the sum of each word from a running sum."""

    def __init__(self, bits, longest):
        symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
        self.period = len(symbols)
        self.symbols = np.tile(symbols, int(np.ceil(longest / self.period)) + 1)
        self.sums = np.concatenate([[0.0], np.cumsum(self.symbols)])

    def read(self, position, words):
        start = position % self.period
        stop = start + words * WORD_BITS
        edges = self.sums[start:stop + 1:WORD_BITS]
        return self.symbols[start:stop], np.diff(edges)


class Payload:
    """Seeded random symbols, drawn in blocks that depend only on their place, so that
    any stretch can be read again."""

    def __init__(self, seed, block=1 << 16):
        self.seed = seed
        self.block = block
        self.blocks = {}

    def _block(self, number):
        if number not in self.blocks:
            if len(self.blocks) > 2:
                self.blocks.clear()
            bits = np.random.default_rng([self.seed, number]).integers(0, 2, self.block)
            self.blocks[number] = 2.0 * bits - 1.0
        return self.blocks[number]

    def read(self, position, words):
        count = words * WORD_BITS
        first, last = position // self.block, (position + count - 1) // self.block
        parts = np.concatenate([self._block(number) for number in range(first, last + 1)])
        start = position - first * self.block
        symbols = parts[start:start + count]
        return symbols, symbols.reshape(words, WORD_BITS).sum(axis=1)


def pulse_kernels(params, controls, coupling_scale):
    """Pulses and slopes (lanes, slicers, taps) and tails (lanes, slicers) at the slicers
    for the codes in controls, each neighbour's crosstalk on lane 2 scaled."""
    cal = 1 if controls.ctle_cal else 0
    first, third = int(controls.vga1), int(controls.vga3)
    if not (0 <= first < CODES and 0 <= third < CODES):
        raise LinkError("VGA code outside 0 to 7")
    result = []
    for table in (params.pulses, params.slopes, params.tails):
        own = 0.5 * (table[cal, 1, first] + table[cal, 1, third])
        scale = np.ones((LANES,) + (1,) * (own.ndim - 1))
        scale[0] = coupling_scale.get(1, 1.0)
        scale[2] = coupling_scale.get(3, 1.0)
        result.append(table[cal, 0, first] + scale * own + table[cal, 2, third])
    return result


class Link:
    """Lane 2's decisions word by word. The symbols of every lane are generated a batch
    of words ahead, and the decisions for as many words as the controls stay the same;
    a change of the partner's state or of the controls discards what lies ahead of it."""

    AHEAD = 64

    def __init__(self, params, seed=1, noisy=True):
        if not isinstance(params, LinkParams):
            raise LinkError("Link needs a LinkParams")
        self.params = params
        self.rate = params.rate
        self.time_ns = 0.0
        self.partner_delay_ns = 0.0
        self.ignored_partner_bits = 0
        self.swap_neighbours = False
        self.coupling_scale = {1: 1.0, 3: 1.0}
        self.noisy = noisy

        self.word_ns = WORD_BITS / params.rate * 1e9
        self.generator = np.random.default_rng(seed)
        self.idle_bits = np.random.default_rng(seed + 1)
        longest = self.AHEAD * WORD_BITS
        self.transmitters = [Stream(prbs(order, (1 << order) - 1), longest) for order in lanemodel.ORDERS]
        self.payload = Payload(seed + 2)

        # partner requests as (time at which the partner applies it, order, state)
        self.requested = (0, 0)
        self.schedule = [(-1.0, 0, (0, 0))]

        # ring of symbols in time order, one column a lane; a parked lane sends
        # ones, which the ring holds ahead of the last word written
        self.taps = params.pulses.shape[-1]
        self.span = self.taps + WORD_BITS - 1
        self.ring = np.ones((8 * self.AHEAD * WORD_BITS + self.span, LANES))
        self.base = self.span
        self.slow_step = float(1 - np.exp(-WORD_BITS / self.taps))
        step = self.word_ns * 1e-9
        self.decay = [float(1 - np.exp(-step / tau)) if tau > 0 else 1.0 for tau in params.tracking_tau]

        # state after the last word written, and one row for every word ahead
        self.count = 0
        self.positions = [0] * (LANES + 1)
        self.slow = [1.0] * LANES
        self.reference = [params.tap_parked] * 2
        self.ahead_before = []
        self.ahead_references = []
        self.ahead_slow = []
        self.wiring_key = None

        self.words = 0
        self.batches = {}

        self.pd_before = 1
        self.settled_at = 0.0
        self.last_word = 0
        self.cache = {}
        self.thresholds = {}
        self.parity = np.arange(WORD_BITS) % 2
        self.weights = 1 << np.arange(WORD_BITS)

    # partner and symbols

    def _applied(self, time):
        found = max((item for item in self.schedule if item[0] <= time + 1e-9), key=lambda item: item[1])
        return found[2]

    def _state(self, time):
        return (self._applied(time), self.ignored_partner_bits, self.swap_neighbours)

    def _sources(self, state):
        (prbs_mask, trained), ignored, swapped = state
        sources = []
        for bit in range(LANES):
            lane = 2 - bit if swapped and bit in (0, 2) else bit
            if (ignored >> bit) & 1:
                continue
            if lane == 1 and trained:
                sources.append((lane, LANES))
            elif (prbs_mask >> bit) & 1 or (trained and lane != 1):
                sources.append((lane, bit))
        return sources

    def _discard(self, first):
        """Forgets the words ahead from index first on."""
        if first >= self.count:
            return
        self.positions, self.slow, self.reference = (list(part) for part in self.ahead_before[first])
        self.ring[self.base + first * WORD_BITS:] = 1.0
        self.count = first
        del self.ahead_before[first:]
        del self.ahead_references[first:]
        del self.ahead_slow[first:]
        for start, decided, _ in self.batches.values():
            del decided[max(0, self.words + first - start):]

    def _generate(self, words):
        if self.base + (self.count + words) * WORD_BITS > self.ring.shape[0]:
            keep = self.base - self.span
            self.ring[:self.ring.shape[0] - keep] = self.ring[keep:].copy()
            self.ring[self.ring.shape[0] - keep:] = 1.0
            self.base -= keep
        params = self.params
        while words > 0:
            # a stretch of words with one partner state
            start = self.time_ns + self.count * self.word_ns
            state = self._state(start)
            length = words
            later = [item[0] for item in self.schedule if item[0] > start + 1e-9]
            if later:
                length = max(1, min(length, int(np.ceil((min(later) - start) / self.word_ns - 1e-9))))

            row = self.base + self.count * WORD_BITS
            means = np.ones((length, LANES))
            positions = np.tile(np.array(self.positions), (length, 1))
            for lane, source in self._sources(state):
                stream = self.payload if source == LANES else self.transmitters[source]
                symbols, sums = stream.read(self.positions[source], length)
                self.ring[row:row + length * WORD_BITS, lane] = symbols
                positions[:, source] += np.arange(length) * WORD_BITS
                self.positions[source] += length * WORD_BITS
                means[:, lane] = sums / WORD_BITS

            # slow means and tracking filter, word by word
            a = self.slow_step
            slow = lfilter([a], [1, a - 1], means, axis=0, zi=[[(1 - a) * value for value in self.slow]])[0]
            taps = params.tap_mean + (params.tap_parked - params.tap_mean) * means[:, 1]
            stages = []
            signal = taps
            for index, decay in enumerate(self.decay):
                signal = lfilter([decay], [1, decay - 1], signal, zi=[(1 - decay) * self.reference[index]])[0]
                stages.append(signal)
            references = np.stack(stages, axis=1)

            before_slow = [tuple(self.slow)] + [tuple(row) for row in slow[:-1].tolist()]
            before_reference = [tuple(self.reference)] + [tuple(row) for row in references[:-1].tolist()]
            self.ahead_before.extend(zip(positions.tolist(), before_slow, before_reference))
            self.ahead_slow.extend(slow.tolist())
            self.ahead_references.extend(references[:, -1].tolist())
            self.slow = slow[-1].tolist()
            self.reference = references[-1].tolist()
            self.count += length
            words -= length

    def _commit(self):
        """Drops the first word ahead, which has just been used."""
        self.base += WORD_BITS
        self.count -= 1
        del self.ahead_before[0]
        del self.ahead_references[0]
        del self.ahead_slow[0]
        self.words += 1
        self.time_ns += self.word_ns

    # decisions

    def _matrix(self, controls):
        key = (int(controls.vga1), int(controls.vga3), 1 if controls.ctle_cal else 0,
               float(self.coupling_scale.get(1, 1.0)), float(self.coupling_scale.get(3, 1.0)))
        if key not in self.cache:
            pulses, slopes, tails = pulse_kernels(self.params, controls, self.coupling_scale)
            matrix = np.zeros((self.span, LANES, 2 * WORD_BITS))
            for bit in range(WORD_BITS):
                rows = self.taps - 1 + bit - np.arange(self.taps)
                matrix[rows, :, bit] = pulses[:, bit % 2, :].T
                matrix[rows, :, WORD_BITS + bit] = slopes[:, bit % 2, :].T
            self.cache[key] = (matrix.reshape(self.span * LANES, 2 * WORD_BITS), tails[:, self.parity])
        return self.cache[key]

    def vref(self, controls, index=0):
        if controls.refsel:
            code = int(controls.vref)
            if not 0 <= code < DAC_CODES:
                raise LinkError("vref code outside 0 to 63")
            return self.params.dac_levels[code]
        return self.ahead_references[index]

    def _levels(self, controls, first, words, noisy):
        """Slicer-input voltages (words, bits) of the words ahead from index first on,
        with jitter when noisy, without noise or offsets."""
        matrix, tails = self._matrix(controls)
        params = self.params
        flat = self.ring.reshape(-1)
        start = (self.base + first * WORD_BITS + WORD_BITS - self.span) * LANES
        windows = np.lib.stride_tricks.as_strided(
            flat[start:], shape=(words, self.span * LANES), strides=(WORD_BITS * LANES * flat.itemsize,
                                                                      flat.itemsize), writeable=False)
        product = windows @ matrix
        values = product[:, :WORD_BITS] + np.array(self.ahead_slow[first:first + words]) @ tails
        if controls.refsel:
            values -= params.lf_gain * (self.vref(controls) - params.tap_mean)
        else:
            references = np.array(self.ahead_references[first:first + words])
            values -= params.lf_gain * (references - params.tap_mean)[:, None]
        if noisy and params.jitter_rms > 0:
            values += product[:, WORD_BITS:] * (params.jitter_rms * self.generator.standard_normal(values.shape))
        if params.after_curve is not None:
            values = np.interp(values, *params.after_curve)
        return values

    def levels(self, controls):
        """Noise-free slicer-input voltages of the eight bits of the next word, without the
        slicer offsets."""
        if self.count == 0:
            self._generate(1)
        return self._levels(controls, 0, 1, noisy=False)[0]

    def _thresholds(self, controls):
        key = (int(controls.trim0), int(controls.trim180))
        if key not in self.thresholds:
            if not (0 <= key[0] < TRIM_CODES and 0 <= key[1] < TRIM_CODES):
                raise LinkError("trim code outside 0 to 127")
            levels = self.params.trim_levels[list(key)] - self.params.offsets
            self.thresholds[key] = levels[self.parity]
        return self.thresholds[key]

    def _decide(self, controls):
        """Decisions for a batch of words ahead, one batch for each recent set of controls,
        which doubles each time that set is met again past its end."""
        key = (int(controls.vga1), int(controls.vga3), 1 if controls.ctle_cal else 0, int(controls.trim0),
               int(controls.trim180), 1 if controls.refsel else 0, int(controls.vref),
               float(self.coupling_scale.get(1, 1.0)), float(self.coupling_scale.get(3, 1.0)))
        batch = self.batches.get(key)
        if batch is None:
            if len(self.batches) >= 8:
                self.batches.clear()
            batch = self.batches[key] = [self.words, [], 1]
        start, decided, words = batch
        if 0 <= self.words - start < len(decided):
            return decided[self.words - start]
        thresholds = self._thresholds(controls)
        if self.count < words:
            self._generate(words - self.count)
        values = self._levels(controls, 0, words, self.noisy)
        if self.noisy and self.params.noise_rms > 0:
            values += self.params.noise_rms * self.generator.standard_normal(values.shape)
        decided = values > thresholds
        if self.params.polarity < 0:
            decided = ~decided
        self.batches[key] = [self.words, (decided @ self.weights).tolist(), min(2 * words, self.AHEAD)]
        return self.batches[key][1][0]

    def word(self, controls):
        request = (int(controls.partner_prbs) & 0xF, 1 if controls.trained else 0)
        if request != self.requested:
            self.requested = request
            applies = self.time_ns + self.partner_delay_ns
            self.schedule = [item for item in self.schedule if item[0] > self.time_ns] + \
                [max((item for item in self.schedule if item[0] <= self.time_ns), key=lambda item: item[1])]
            self.schedule.append((applies, max(item[1] for item in self.schedule) + 1, request))
            self._discard(max(0, int(np.ceil((applies - self.time_ns) / self.word_ns - 1e-9))))
        wiring = (self.ignored_partner_bits, self.swap_neighbours)
        if wiring != self.wiring_key:
            self.wiring_key = wiring
            self._discard(0)
        if self.count == 0:
            self._generate(self.AHEAD)

        start = self.time_ns
        if not controls.pd and self.pd_before:
            self.settled_at = start + self.params.settle_ns
        self.pd_before = 1 if controls.pd else 0

        if not controls.clk_en:
            word = self.last_word
        elif controls.pd or start < self.settled_at:
            word = int(self.idle_bits.integers(0, 256))
        else:
            word = self._decide(controls)
        self.last_word = word
        self._commit()
        return word

    def adder_residual(self, lane, code):
        if lane not in (1, 3) or not 0 <= int(code) < CODES:
            raise LinkError("adder_residual takes lane 1 or 3 and a code 0 to 7")
        return float(self.params.adder_ratios[0 if lane == 1 else 1, int(code)])


# builder from the lane model

def _resample(freqs, grid, values):
    return np.interp(freqs, grid, values.real) + 1j * np.interp(freqs, grid, values.imag)


def _held(freqs, transfer):
    """transfer with its value at HOLD_BELOW carried down to dc."""
    held = transfer.copy()
    low = freqs < HOLD_BELOW
    held[low] = np.interp(HOLD_BELOW, freqs, transfer.real)
    return held


def _convolve(symbols, response, oversample):
    """Waveform on the response's grid for symbols sent one UI apart."""
    impulses = np.zeros(len(symbols) * oversample)
    impulses[::oversample] = symbols
    size = 1 << int(np.ceil(np.log2(len(impulses) + len(response))))
    wave = np.fft.irfft(np.fft.rfft(impulses, size) * np.fft.rfft(response, size), size)
    return wave[:len(impulses)]


@dataclass
class Responses:
    """Responses on a grid of OVERSAMPLE points a UI to one symbol of each transmitter:
    slicer[cal, pad, code, lane, t] and adder[pad, code, lane, t]."""
    rate: float
    step: float
    slicer: np.ndarray
    adder: np.ndarray
    lf_gain: float
    tap_mean: float
    tap_parked: float
    dc_per_symbol: float
    sdc_gains: np.ndarray = field(default_factory=lambda: np.ones(PADS))

    @property
    def ui(self):
        return 1.0 / self.rate

    def combined(self, codes, cal=0, probe="slicer"):
        """Response of each transmitter at the probe with the codes (vga1, vga3): (lanes, t)."""
        table = self.slicer[cal] if probe == "slicer" else self.adder
        first, third = codes
        return table[0, first] + 0.5 * (table[1, first] + table[1, third]) + table[2, third]

    def at(self, response, times):
        """Samples of responses (..., t) at the times, the grid taken as periodic."""
        size = response.shape[-1]
        position = np.asarray(times) / self.step
        lower = np.floor(position).astype(int)
        fraction = position - lower
        return (response[..., lower % size] * (1 - fraction)
                + response[..., (lower + 1) % size] * fraction)

    def slope(self, response):
        return (np.roll(response, -1, axis=-1) - np.roll(response, 1, axis=-1)) / (2 * self.step)

    def tap_times(self, sample_time, precursors=PRECURSORS, taps=TAPS):
        if taps * self.ui > self.slicer.shape[-1] * self.step * (1 + 1e-9):
            raise LinkError("the taps reach past the response grid, which would fold it")
        return sample_time + (np.arange(taps) - precursors) * self.ui

    def best_instant(self, codes, cal=0, precursors=PRECURSORS, taps=TAPS):
        """Sampling instant of the widest peak-distortion eye of lane 2 with the codes."""
        response = self.combined(codes, cal)
        peak = np.argmax(np.abs(response[1])) * self.step
        candidates = peak + (np.arange(OVERSAMPLE) - OVERSAMPLE // 2) * self.step
        best, best_height = None, -np.inf
        for instant in candidates:
            samples = self.at(response, self.tap_times(instant, precursors, taps))
            main = abs(samples[1, precursors])
            height = main - (np.abs(samples).sum() - main)
            if height > best_height:
                best, best_height = instant, height
        return best


def build_responses(model, rate, cal_receiver=None, codes=(4, 4)):
    """Responses of the lane model (channel and measured receiver) at a rate. A second
    receiver measured with the CTLE flat gives the ctle_cal responses; without one,
    ctle_cal changes nothing."""
    corner = model.corner
    ui = 1.0 / rate
    step = ui / OVERSAMPLE
    size = 1 << int(np.ceil(np.log2(WINDOW / step)))
    freqs = np.fft.rfftfreq(size, step)
    receiver = model.receiver
    live = freqs <= receiver.freqs[-1]
    live_freqs = freqs[live]

    times = np.arange(size) * step
    edge = corner.txedge
    symbol = corner.txswing * (np.clip(times / edge, 0, 1) - np.clip((times - ui) / edge, 0, 1))
    spectrum = np.fft.rfft(symbol)[live]
    channel = model.channel_transfer(live_freqs)

    def response(transfer):
        full = np.zeros(size // 2 + 1, dtype=complex)
        full[live] = transfer
        return np.fft.irfft(full, n=size)

    # describing gain of each lane's SDC on its own data
    gains = np.ones(PADS)
    if receiver.sdc is not None and receiver.sdc_curve is not None:
        for pad in range(PADS):
            sdc = _resample(live_freqs, receiver.freqs, receiver.sdc[0][:, pad])
            linear = _convolve(2.0 * prbs(lanemodel.ORDERS[pad], RESIDUAL_BITS) - 1,
                               response(spectrum * channel[:, pad, pad] * sdc), OVERSAMPLE)
            linear = linear[32 * OVERSAMPLE:]
            compressed = lanemodel.LaneModel.compress(linear, receiver.sdc_curve)
            gains[pad] = float(np.dot(compressed, linear) / np.dot(linear, linear))

    receivers = [receiver, cal_receiver if cal_receiver is not None else receiver]
    slicer = np.empty((2, PADS, CODES, LANES, size))
    adder = np.empty((PADS, CODES, LANES, size))
    for probe in ("slicer", "adder"):
        for cal, source in enumerate(receivers if probe == "slicer" else receivers[:1]):
            for code in range(CODES):
                for pad in range(PADS):
                    path = _resample(live_freqs, source.freqs, getattr(source, probe)[code][:, pad])
                    if pad == 1:
                        path = _held(live_freqs, path)
                    for lane in range(LANES):
                        scale = gains[pad] if lane == pad else 1.0
                        wave = scale * response(spectrum * channel[:, pad, lane] * path)
                        if probe == "slicer":
                            slicer[cal, pad, code, lane] = wave
                        else:
                            adder[pad, code, lane] = wave

    # pad 2 sits at vdd when its transmitter is parked (a one held), and the
    # tap halfway between the pad and vdd
    pad_dc = channel[0, 1, :].real.sum() * corner.txswing
    own = _held(live_freqs, 0.5 * (_resample(live_freqs, receiver.freqs, receiver.slicer[codes[0]][:, 1])
                                   + _resample(live_freqs, receiver.freqs, receiver.slicer[codes[1]][:, 1])))
    lf_gain = 2.0 * own[0].real
    tap_mean = corner.vdd - pad_dc / 2
    return Responses(rate, step, slicer, adder, lf_gain, tap_mean, corner.vdd,
                     dc_per_symbol=own[0].real * channel[0, 1, 1].real * corner.txswing, sdc_gains=gains)


def adder_ratios(responses, settle_ui=32):
    """Adder-output peak-to-peak of each neighbour's PRBS at each code of its VGA, every
    other transmitter quiet, against code 0: (neighbours, codes)."""
    ratios = np.empty((2, CODES))
    for row, pad in enumerate((0, 2)):
        symbols = 2.0 * prbs(lanemodel.ORDERS[pad], RESIDUAL_BITS) - 1
        spans = []
        for code in range(CODES):
            codes = (code, 0) if pad == 0 else (0, code)
            wave = _convolve(symbols, responses.combined(codes, probe="adder")[pad], OVERSAMPLE)
            spans.append(np.ptp(wave[settle_ui * OVERSAMPLE:]))
        ratios[row] = np.array(spans) / spans[0]
    return ratios


def build_params(responses, *, trim_levels, dac_levels, tracking_tau, noise_rms, jitter_rms, settle_ns,
                 offsets=(0.0, 0.0), slicer_dc=0.0, sample_times=None, codes=(4, 4), after_curve=None):
    """LinkParams from the responses and the block figures. offsets are the slicers' own
    input-referred offsets. sample_times are the decision instants after the start of
    the bit decided, in s; by default both slicers take the widest eye at the codes."""
    if sample_times is None:
        instant = responses.best_instant(codes)
        sample_times = (instant, instant)
    pulses = np.empty(responses.slicer.shape[:4] + (SLICERS, TAPS))
    slopes = np.empty_like(pulses)
    tails = np.empty(pulses.shape[:5])
    slope_table = responses.slope(responses.slicer)
    period = int(round(responses.slicer.shape[-1] * responses.step * responses.rate))
    for slicer, instant in enumerate(sample_times):
        times = responses.tap_times(instant)
        pulses[..., slicer, :] = responses.at(responses.slicer, times)
        slopes[..., slicer, :] = responses.at(slope_table, times)
        whole = responses.at(responses.slicer, responses.tap_times(instant, taps=period)).sum(axis=-1)
        # a lane's own SDC compresses its data but not its mean level, so the
        # tail restores the mean at the small-signal gain
        for pad in range(PADS):
            whole[:, pad, :, pad] /= responses.sdc_gains[pad]
        tails[..., slicer] = whole - pulses[..., slicer, :].sum(axis=-1)
    polarity = 1 if responses.lf_gain >= 0 else -1
    curve = None
    if after_curve is not None:
        inputs, outputs = (np.asarray(part, dtype=float) for part in after_curve)
        centre = np.argmin(np.abs(inputs))
        gain = np.gradient(outputs, inputs)[centre]
        curve = (inputs * gain, outputs - outputs[centre])
    return LinkParams(
        rate=responses.rate, pulses=pulses, slopes=slopes, tails=tails, precursors=PRECURSORS,
        lf_gain=responses.lf_gain, offsets=np.asarray(offsets, dtype=float) + slicer_dc,
        trim_levels=trim_levels, dac_levels=dac_levels, tracking_tau=tracking_tau,
        tap_mean=responses.tap_mean, tap_parked=responses.tap_parked,
        noise_rms=noise_rms, jitter_rms=jitter_rms, sample_times=np.asarray(sample_times, dtype=float),
        settle_ns=settle_ns, adder_ratios=adder_ratios(responses), after_curve=curve, polarity=polarity)
