import random

# levels in mV at the slicer input unless named otherwise

PRBS_TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}
LANE_ORDER = {1: 9, 2: 7, 3: 11, 4: 15}

TRIM_STEP = 2.8
DAC_STEP = 2.7
TAP_SWING = 200.0
GAIN = 1.5
# victim cursors at the tap, which leave an inner eye of 30 mV each side
CURSORS = (0.65, 0.2, 0.15)
TRACKING_NS = 25.0
SETTLE_NS = 17.0
NOISE_MV = 1.0

SLICER_OFFSET = (12.0, -9.0)
# each VGA code adds its own offset at the slicer
VGA_OFFSET = {1: 1.5, 3: -1.2}
# crosstalk at the slicer with the VGA off, the code that cancels it and the
# part that no code can cancel, which peaks on the same patterns as the rest
CROSSTALK = {1: 30.0, 3: 18.0}
OPTIMUM = {1: 5.0, 3: 4.0}
FLOOR = {1: 4.5, 3: 2.7}


def sequence(order):
    high, tap = PRBS_TAPS[order]
    register = (1 << order) - 1
    bits = []
    for _ in range((1 << order) - 1):
        feedback = ((register >> (high - 1)) ^ (register >> (tap - 1))) & 1
        bits.append(feedback)
        register = ((register << 1) | feedback) & ((1 << order) - 1)
    return bits


class ToyLink:
    def __init__(self, rate=16e9, seed=1):
        self.rate = rate
        self.time_ns = 0.0
        self.partner_delay_ns = 0.0
        self.ignored_partner_bits = 0
        self.swap_neighbours = False
        self.coupling_scale = {1: 1.0, 3: 1.0}

        self.random = random.Random(seed)
        self.patterns = {lane: sequence(order) for lane, order in LANE_ORDER.items()}
        self.position = {lane: 0 for lane in LANE_ORDER}
        self.history = {lane: [1, 1, 1, 1] for lane in LANE_ORDER}
        self.requested = (0, 0)
        self.pending = []
        self.applied = (0, 0)
        self.tracking = [0.0, 0.0]
        self.last_word = 0
        self.pd_fell_ns = None

    @property
    def ui_ns(self):
        return 1e9 / self.rate

    def trim_level(self, code):
        return (code - 64) * TRIM_STEP

    def adder_residual(self, lane, code):
        scale = self.coupling_scale[lane]
        full = CROSSTALK[lane] * scale + FLOOR[lane]
        left = CROSSTALK[lane] * abs(scale - code / OPTIMUM[lane]) + FLOOR[lane]
        return left / full

    # partner
    def _partner(self, controls):
        request = (controls.partner_prbs, controls.trained)
        if request != self.requested:
            self.requested = request
            self.pending.append((self.time_ns + self.partner_delay_ns, request))
        while self.pending and self.pending[0][0] <= self.time_ns:
            self.applied = self.pending.pop(0)[1]

    def _lane_modes(self):
        prbs, trained = self.applied
        prbs &= ~self.ignored_partner_bits
        if self.swap_neighbours:
            prbs = (prbs & 0b1010) | ((prbs & 1) << 2) | ((prbs >> 2) & 1)
        modes = {}
        for lane in LANE_ORDER:
            if lane == 2:
                modes[lane] = "payload" if trained else ("prbs" if prbs >> 1 & 1 else "parked")
            else:
                modes[lane] = "prbs" if trained or prbs >> (lane - 1) & 1 else "parked"
        return modes

    def _next_bit(self, lane, mode):
        if mode == "parked":
            bit = 1
        elif mode == "payload":
            bit = self.random.getrandbits(1)
        else:
            pattern = self.patterns[lane]
            bit = pattern[self.position[lane] % len(pattern)]
            self.position[lane] += 1
        history = self.history[lane]
        history.insert(0, bit)
        del history[4:]
        return history

    # one clk_2g cycle
    def word(self, controls):
        self._partner(controls)
        start = self.time_ns
        self.time_ns += 8 * self.ui_ns

        if controls.pd:
            self.pd_fell_ns = None
        elif self.pd_fell_ns is None:
            self.pd_fell_ns = start

        modes = self._lane_modes()
        taps = []
        bits = 0
        for index in range(8):
            levels = {lane: [2 * b - 1 for b in self._next_bit(lane, modes[lane])] for lane in LANE_ORDER}
            victim = levels[2]
            tap = -TAP_SWING / 2 + TAP_SWING / 2 * sum(c * v for c, v in zip(CURSORS, victim))
            taps.append(tap)
            if controls.refsel:
                reference = -DAC_STEP * controls.vref
            else:
                reference = self.tracking[1]
            signal = GAIN * (tap - reference)

            for lane, code in ((1, controls.vga1), (3, controls.vga3)):
                source = levels[lane]
                slope = (source[0] - source[1]) / 2
                late = (source[2] - source[3]) / 2
                scale = self.coupling_scale[lane]
                signal += CROSSTALK[lane] * (scale - code / OPTIMUM[lane]) * slope
                signal += FLOOR[lane] * late
                signal += VGA_OFFSET[lane] * code

            phase = index % 2
            trim = controls.trim0 if phase == 0 else controls.trim180
            signal += SLICER_OFFSET[phase] + self.random.gauss(0.0, NOISE_MV)
            bits |= int(signal > self.trim_level(trim)) << index

        step = 8 * self.ui_ns / TRACKING_NS
        self.tracking[0] += (sum(taps) / 8 - self.tracking[0]) * step
        self.tracking[1] += (self.tracking[0] - self.tracking[1]) * step

        if not controls.clk_en:
            return self.last_word
        if controls.pd or start - self.pd_fell_ns < SETTLE_NS:
            bits = self.random.getrandbits(8)
        self.last_word = bits
        return bits


def make_toy(rate=16e9):
    return ToyLink(rate)


class DeadLink(ToyLink):
    def word(self, controls):
        super().word(controls)
        return 0


class BrokenLink(ToyLink):
    def word(self, controls):
        raise ValueError("no lane")


def make_dead(rate=16e9):
    return DeadLink(rate)


def make_broken(rate=16e9):
    return BrokenLink(rate)
