import dataclasses
import importlib
import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.link import Controls

# seq states
S_SETTLE = 1
S_PARK = 2
S_OFFSET = 3
S_VGA1_WAIT = 4
S_VGA1 = 5
S_VGA3_WAIT = 6
S_VGA3 = 7
S_PARK2 = 8
S_OFFSET2 = 9
S_VREF_WAIT = 10
S_VREF = 11
S_CHECK = 12
S_TRAINED = 13
S_IDLE = 14
S_WAKE_SETTLE = 15
S_WAKE_LISTEN = 16
S_WAKE_CHECK = 17
S_FAULT = 18

ENGINE_STATES = (S_OFFSET, S_VGA1, S_VGA3, S_OFFSET2, S_VREF)
CALIBRATION_STATES = (S_OFFSET, S_VGA1_WAIT, S_VGA1, S_VGA3_WAIT, S_VGA3, S_PARK2, S_OFFSET2)

# registers
A_CTRL = 0
A_STATUS = 1
A_FLAGS = 2
A_RATE = 3
A_TAU = 4
A_TARGET = 9
A_CODES0 = 14
A_CODES1 = 15
RESET_VALUES = {0: 1, 3: 16, 4: 66, 5: 50, 6: 48, 7: 40, 8: 20, 9: 32, 10: 12, 11: 128, 12: 37, 13: 16}

A_TIMEOUT = 13
F_ABSENT1 = 1 << 0
F_TIMEOUT1 = 1 << 1
F_WATCHDOG = 1 << 9

TAU_NS = RESET_VALUES[A_TAU]
SETTLE_NS = RESET_VALUES[5]
WAKE_LIMIT_NS = 200
TRAIN_LIMIT_NS = 40000
IDLE_NS = 1000
SHORT_IDLE_NS = 20
PAYLOAD_NS = 2000
CODE_FIELDS = ("trim0", "trim180", "vga1", "vga3", "vref")


@dataclass(frozen=True)
class Snapshot:
    time_ns: float
    state: int
    fault: int
    controls: Controls

    def codes(self):
        return tuple(getattr(self.controls, name) for name in CODE_FIELDS)


def decode(raw, time_ns):
    fields = {}
    for name, width in reversed((("state", 5), ("fault", 1), ("pd", 1), ("clk_en", 1), ("refsel", 1),
                                 ("ctle_cal", 1), ("vref", 6), ("vga1", 3), ("vga3", 3), ("trim0", 7),
                                 ("trim180", 7), ("partner_prbs", 4), ("trained", 1))):
        fields[name] = raw & ((1 << width) - 1)
        raw >>= width
    state = fields.pop("state")
    fault = fields.pop("fault")
    return Snapshot(time_ns, state, fault, Controls(**fields))


def link_factory():
    module, name = os.environ["LOGIC_LINK"].split(":")
    return getattr(importlib.import_module(module), name)


class Bench:
    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.raw = None
        self.now = None
        self.trace = []
        self.waiters = []
        self.corrupt = None
        self.corrupted = 0
        self.running = False

    async def start(self, idle=0):
        dut = self.dut
        dut.half_ps.value = round(250 * 16e9 / self.link.rate)
        dut.rst_n.value = 0
        dut.din.value = 0
        dut.idle.value = idle
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        await Timer(4, "ns")
        await RisingEdge(dut.clk_1g)
        dut.rst_n.value = 1
        self.released_ns = get_sim_time("ns")
        self.running = True
        cocotb.start_soon(self._drive())
        await RisingEdge(dut.clk_1g)

    def stop(self):
        self.running = False

    async def _drive(self):
        edge = RisingEdge(self.dut.clk_free)
        monitor = self.dut.monitor
        din = self.dut.din
        while self.running:
            await edge
            raw = monitor.value.to_unsigned()
            if raw != self.raw:
                self.raw = raw
                self.now = decode(raw, get_sim_time("ns"))
                self.trace.append(self.now)
            word = self.link.word(self.now.controls)
            if self.corrupt is not None and self.corrupt(self.now):
                word ^= 0x01
                self.corrupted += 1
            din.value = word
            if self.waiters:
                self._check_waiters()

    def _check_waiters(self):
        time_ns = get_sim_time("ns")
        for waiter in list(self.waiters):
            predicate, deadline, event, result = waiter
            if predicate(self.now):
                result.append(True)
            elif time_ns >= deadline:
                result.append(False)
            else:
                continue
            self.waiters.remove(waiter)
            event.set()

    async def wait_until(self, predicate, limit_ns):
        if predicate(self.now):
            return True
        event = Event()
        result = []
        self.waiters.append((predicate, get_sim_time("ns") + limit_ns, event, result))
        await event.wait()
        return result[0]

    async def wait_ns(self, time_ns):
        await Timer(round(time_ns * 1000), "ps")

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_1g)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_1g)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_1g)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_1g)
        await ReadOnly()
        value = dut.reg_rdata.value.to_unsigned()
        await RisingEdge(dut.clk_1g)
        return value

    async def set_idle(self, level):
        await RisingEdge(self.dut.clk_1g)
        self.dut.idle.value = level

    async def train(self, limit_ns=TRAIN_LIMIT_NS):
        return await self.wait_until(lambda s: s.controls.trained or s.state == S_FAULT, limit_ns)

    def since(self, time_ns):
        return [s for s in self.trace if s.time_ns >= time_ns]

    def visited(self, state, after_ns=0.0):
        return any(s.state == state for s in self.since(after_ns))

    def entries(self, after_ns=0.0):
        found = []
        previous = None
        for snapshot in self.since(after_ns):
            if snapshot.state != previous:
                found.append(snapshot)
                previous = snapshot.state
        return found

    def write_trace(self, path):
        with open(path, "w") as handle:
            handle.write("time_ns,state,fault," + ",".join(Controls.__dataclass_fields__) + "\n")
            for s in self.trace:
                values = [getattr(s.controls, name) for name in Controls.__dataclass_fields__]
                handle.write(f"{s.time_ns:.1f},{s.state},{s.fault}," + ",".join(map(str, values)) + "\n")


# checks shared by cases
def check_training(bench, start_ns):
    problems = []
    entries = bench.entries(start_ns)
    states = [s.state for s in entries]
    for state in (S_PARK, S_OFFSET, S_VGA1, S_VGA3, S_OFFSET2, S_VREF, S_CHECK):
        if state not in states:
            problems.append(f"step {state} did not run")

    for s in bench.since(start_ns):
        if s.state in CALIBRATION_STATES and s.controls.refsel:
            problems.append(f"refsel high in step {s.state} at {s.time_ns:.0f} ns")
            break
    for s in bench.since(start_ns):
        if s.state in (S_VGA1, S_VGA3) and not s.controls.ctle_cal:
            problems.append(f"ctle_cal low in step {s.state}")
            break

    # every change of partner_prbs is followed by four time constants before a step measures
    changes = []
    previous = None
    for s in bench.since(start_ns):
        if s.controls.partner_prbs != previous:
            changes.append(s.time_ns)
            previous = s.controls.partner_prbs
    engines = [s.time_ns for s in entries if s.state in ENGINE_STATES]
    for changed in changes:
        later = [t for t in engines if t >= changed]
        if later and later[0] - changed < 4 * TAU_NS - 2:
            problems.append(f"step started {later[0] - changed:.0f} ns after partner_prbs changed")
    return problems


def codes_close(first, second):
    return all(abs(a - b) <= 1 for a, b in zip(first, second))


def format_codes(codes):
    return "trims {} {}, vga {} {}, vref {}".format(*codes)


def optimum_code(link, lane):
    residuals = [link.adder_residual(lane, code) for code in range(8)]
    best = min(range(8), key=lambda code: residuals[code])
    return best, residuals


BASELINE = {}


async def baseline_codes(dut):
    if "codes" not in BASELINE:
        bench = Bench(dut, link_factory()(16e9))
        await bench.start()
        await bench.train()
        bench.stop()
        BASELINE["codes"] = bench.now.codes() if bench.now.controls.trained else None
        await Timer(10, "ns")
    return BASELINE["codes"]


async def wake_from_idle(bench, idle_ns=IDLE_NS):
    await bench.set_idle(1)
    await bench.wait_ns(idle_ns)
    await bench.set_idle(0)
    released = get_sim_time("ns")
    done = await bench.wait_until(lambda s: s.controls.trained or s.state == S_FAULT, TRAIN_LIMIT_NS)
    return released, done


# cases
async def case_normal(dut, out_dir):
    link = link_factory()(16e9)
    bench = Bench(dut, link)
    await bench.start()
    done = await bench.train()
    bench.stop()
    bench.write_trace(os.path.join(out_dir, "logic_trace.csv"))
    now = bench.now
    if not done or not now.controls.trained or now.fault:
        return False, f"not trained (step {now.state}, fault {now.fault})", {}
    problems = check_training(bench, bench.released_ns)
    for lane, code in ((1, now.controls.vga1), (3, now.controls.vga3)):
        optimum, _ = optimum_code(link, lane)
        if abs(code - optimum) > 1:
            problems.append(f"vga{lane} at {code}, model optimum {optimum}")
    train_us = (now.time_ns - bench.released_ns) / 1000
    BASELINE["codes"] = now.codes()
    detail = f"trained in {train_us:.2f} us, {format_codes(now.codes())}"
    return not problems, "; ".join([detail] + problems), {"train_us": round(train_us, 3)}


async def case_unreachable(dut, out_dir):
    link = link_factory()(16e9)
    optimum, _ = optimum_code(link, 1)
    scale = 16 / max(optimum, 1)
    link.coupling_scale = dict(link.coupling_scale)
    link.coupling_scale[1] = scale
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    flags = await bench.read(A_FLAGS)
    bench.stop()
    flagged = bool(flags & F_TIMEOUT1)
    ok = flagged and bench.now.fault and not bench.now.controls.trained
    detail = f"lane 1 coupling x{scale:.2f} (model optimum code {optimum}), flags 0x{flags:03x}"
    return ok, detail, {"unreachable_timeouts": int(ok)}


async def case_absent(dut, out_dir):
    link = link_factory()(16e9)
    link.ignored_partner_bits = 0b0001
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    flags = await bench.read(A_FLAGS)
    bench.stop()
    ok = bool(flags & F_ABSENT1) and bench.now.fault and not bench.now.controls.trained
    return ok, f"partner ignores lane 1, flags 0x{flags:03x}", {}


async def case_swapped(dut, out_dir):
    reference = await baseline_codes(dut)
    link = link_factory()(16e9)
    link.swap_neighbours = True
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    flags = await bench.read(A_FLAGS)
    bench.stop()
    now = bench.now
    if now.fault:
        return True, f"fault, flags 0x{flags:03x}: vga1 moves no residual while lane 3 toggles", {}
    if now.controls.trained and reference and codes_close(now.codes(), reference):
        return True, f"trained at the unswapped codes, {format_codes(now.codes())}", {}
    return False, f"ended without fault at {format_codes(now.codes())}", {}


IDLE_POINTS = {
    S_SETTLE: 20, S_PARK: 100, S_OFFSET: 150, S_VGA1_WAIT: 100, S_VGA1: 2000,
    S_VGA3_WAIT: 100, S_VGA3: 2000, S_PARK2: 100, S_OFFSET2: 150, S_VREF_WAIT: 100,
    S_VREF: 600, S_CHECK: 60,
}


def idle_case(step):
    async def case(dut, out_dir):
        reference = await baseline_codes(dut)
        bench = Bench(dut, link_factory()(16e9))
        await bench.start()
        if not await bench.wait_until(lambda s: s.state == step, TRAIN_LIMIT_NS):
            bench.stop()
            return False, f"step {step} never reached", {}
        entry = bench.now
        await bench.wait_ns(IDLE_POINTS[step])
        if bench.now.state != step:
            bench.stop()
            return False, f"step {step} ended before idle", {}

        problems = []
        await bench.set_idle(1)
        await bench.wait_ns(20)
        for moment in ("entry", "end"):
            c = bench.now.controls
            if not (c.pd and not c.clk_en and not c.trained and not c.ctle_cal):
                problems.append(f"idle controls wrong at {moment}")
            if c.partner_prbs != 0b1101:
                problems.append(f"partner_prbs {c.partner_prbs:04b} in idle")
            if bench.now.codes() != entry.codes():
                problems.append(f"idle kept {format_codes(bench.now.codes())}, "
                                f"step began at {format_codes(entry.codes())}")
            if moment == "entry":
                await bench.wait_ns(IDLE_NS - 20)
        await bench.set_idle(0)
        woke = get_sim_time("ns")
        await bench.train()
        bench.stop()

        now = bench.now
        if not now.controls.trained:
            problems.append(f"not trained after wake (step {now.state})")
        parked = [s for s in bench.entries(woke) if s.state == S_PARK]
        if not parked:
            problems.append("no full retrain after wake")
        else:
            after = [s for s in bench.entries(parked[0].time_ns) if s.state != S_PARK]
            if after and after[0].time_ns - parked[0].time_ns < 4 * TAU_NS - 2:
                problems.append("retrain measured before four time constants")
            problems += check_training(bench, parked[0].time_ns)
        if reference is None:
            problems.append("no uninterrupted reference")
        elif not codes_close(now.codes(), reference):
            problems.append(f"codes {format_codes(now.codes())} against {format_codes(reference)}")
        return not problems, "; ".join(problems) or f"retrained to {format_codes(now.codes())}", {}

    return case


async def trained_bench(dut, rate=16e9, rate_register=None):
    bench = Bench(dut, link_factory()(rate))
    await bench.start(idle=1 if rate_register else 0)
    if rate_register:
        await bench.write(A_RATE, rate_register)
        await bench.set_idle(0)
    await bench.train()
    return bench


async def case_idle_wake_check(dut, out_dir):
    bench = await trained_bench(dut)
    if not bench.now.controls.trained:
        bench.stop()
        return False, "not trained", {}
    codes = bench.now.codes()
    trained_at = bench.now.time_ns
    await bench.set_idle(1)
    await bench.wait_ns(IDLE_NS)
    await bench.set_idle(0)
    await bench.wait_until(lambda s: s.state == S_WAKE_CHECK, 500)
    await bench.wait_ns(20)
    released, done = await wake_from_idle(bench)
    bench.stop()
    problems = []
    if not bench.now.controls.trained:
        problems.append("not trained")
    if bench.visited(S_PARK, trained_at):
        problems.append("retrained")
    if bench.now.codes() != codes:
        problems.append("codes moved")
    wake_ns = bench.now.time_ns - released
    return not problems, "; ".join(problems) or f"second wake in {wake_ns:.0f} ns", {}


async def case_partner_late(dut, out_dir):
    bench = await trained_bench(dut)
    if not bench.now.controls.trained:
        bench.stop()
        return False, "not trained", {}
    parts = []
    ok = True
    figures = {}
    for delay in (0, 20, 60):
        bench.link.partner_delay_ns = delay
        released, done = await wake_from_idle(bench)
        wake_ns = bench.now.time_ns - released
        retrained = bench.visited(S_PARK, released)
        good = done and bench.now.controls.trained and not retrained and wake_ns <= WAKE_LIMIT_NS
        ok = ok and good
        parts.append(f"{delay} ns late: wake {wake_ns:.0f} ns" + ("" if not retrained else ", retrained"))
        figures[f"wake_ns_partner_{delay}"] = round(wake_ns, 1)
    bench.stop()
    return ok, "; ".join(parts), figures


async def case_wake_retrain(dut, out_dir):
    reference = await baseline_codes(dut)
    bench = await trained_bench(dut)
    if not bench.now.controls.trained:
        bench.stop()
        return False, "not trained", {}
    # bit errors on every fourth word of the wake check
    count = [0]

    def corrupt(snapshot):
        count[0] += 1
        return snapshot.state == S_WAKE_CHECK and count[0] % 8 == 0

    bench.corrupt = corrupt
    released, done = await wake_from_idle(bench)
    bench.corrupt = None
    if not bench.visited(S_PARK, released) and bench.now.controls.trained:
        bench.stop()
        return False, f"wake passed despite {bench.corrupted} corrupted words", {}
    done = await bench.train()
    bench.stop()
    now = bench.now
    ok = done and now.controls.trained and reference is not None and codes_close(now.codes(), reference)
    retrain_us = (now.time_ns - released) / 1000
    return ok, f"{bench.corrupted} corrupted words, retrained in {retrain_us:.2f} us to {format_codes(now.codes())}", {}


async def case_payload(dut, out_dir):
    bench = await trained_bench(dut)
    if not bench.now.controls.trained:
        bench.stop()
        return False, "not trained", {}
    trained_at = bench.now.time_ns
    problems = []
    wakes = []

    # a long idle, then one shorter than the partner's delay, so that payload
    # is still on the line when idle is released
    for idle_ns, delay_ns in ((IDLE_NS, 0), (SHORT_IDLE_NS, 60)):
        payload_from = bench.now.time_ns
        await bench.wait_ns(PAYLOAD_NS)
        for s in bench.since(payload_from):
            if s.state != S_TRAINED or s.controls.partner_prbs != 0b1111:
                problems.append(f"left trained during payload (step {s.state})")
                break
        bench.link.partner_delay_ns = delay_ns
        released, done = await wake_from_idle(bench, idle_ns)
        wake_ns = bench.now.time_ns - released
        wakes.append(f"wake {wake_ns:.0f} ns after {idle_ns} ns of idle")
        if not bench.now.controls.trained or bench.visited(S_PARK, trained_at):
            problems.append(f"retrained after {idle_ns} ns of idle")
        if wake_ns > WAKE_LIMIT_NS:
            problems.append(f"wake {wake_ns:.0f} ns")
    bench.stop()

    for s in bench.since(trained_at):
        if s.controls.partner_prbs & 0b1101 != 0b1101:
            problems.append("neighbours parked by lane 2")
            break
    return not problems, "; ".join(problems or [f"{PAYLOAD_NS} ns of payload"] + wakes), {}


async def case_wake_8g(dut, out_dir):
    bench = await trained_bench(dut, rate=8e9, rate_register=32)
    if not bench.now.controls.trained:
        bench.stop()
        return False, f"not trained at 8 Gb/s (step {bench.now.state})", {}
    trained_at = bench.now.time_ns
    released, done = await wake_from_idle(bench)
    bench.stop()
    entries = bench.entries(released)
    settle = [s for s in entries if s.state == S_WAKE_SETTLE]
    after = [s for s in entries if s.state not in (S_IDLE, S_WAKE_SETTLE)]
    settle_ns = after[0].time_ns - settle[0].time_ns if settle and after else float("nan")
    wake_ns = bench.now.time_ns - released
    problems = []
    if not bench.now.controls.trained or bench.visited(S_PARK, trained_at):
        problems.append("retrained")
    if wake_ns > WAKE_LIMIT_NS:
        problems.append(f"wake {wake_ns:.0f} ns")
    if not SETTLE_NS <= settle_ns <= SETTLE_NS + 4:
        problems.append(f"settle {settle_ns:.0f} ns")
    detail = f"wake {wake_ns:.0f} ns, settle {settle_ns:.0f} ns"
    return not problems, "; ".join([detail] + problems), {"wake_ns_8g": round(wake_ns, 1)}


async def case_model_optimum(dut, out_dir):
    codes = await baseline_codes(dut)
    if codes is None:
        return False, "no trained codes", {}
    link = link_factory()(16e9)
    ok = True
    parts = []
    for lane, code in ((1, codes[2]), (3, codes[3])):
        optimum, residuals = optimum_code(link, lane)
        ok = ok and abs(code - optimum) <= 1
        parts.append(f"lane {lane}: logic {code} ({residuals[code]:.3f}), model {optimum} ({residuals[optimum]:.3f})")
    return ok, "; ".join(parts), {}


async def case_tied_codes(dut, out_dir):
    link = link_factory()(16e9)
    optimum, _ = optimum_code(link, 1)
    centre = min(max(optimum, 2), 6)
    params = link.params
    tables = {name: getattr(params, name).copy() for name in ("pulses", "slopes", "tails")}
    for table in tables.values():
        for code in (centre - 1, centre + 1):
            table[:, :2, code] = table[:, :2, centre]
    link.params = dataclasses.replace(params, **tables)
    bench = Bench(dut, link)
    await bench.start()
    done = await bench.train()
    bench.stop()
    code = bench.now.controls.vga1
    ok = done and bench.now.controls.trained and code == centre
    detail = f"lane 1 codes {centre - 1} to {centre + 1} read alike, logic {code}"
    return ok, detail, {}


# lane 1's off reading grows from 80 to 120 trim steps between ss and ss at 0 C
GAIN_HIGH = 1.5


async def case_gain_high(dut, out_dir):
    reference = await baseline_codes(dut)
    if reference is None:
        return False, "no trained codes", {}
    link = link_factory()(16e9)
    params = link.params
    scaled = {name: getattr(params, name) * GAIN_HIGH for name in ("pulses", "slopes", "tails")}
    link.params = dataclasses.replace(params, lf_gain=params.lf_gain * GAIN_HIGH, **scaled)
    bench = Bench(dut, link)
    await bench.start()
    done = await bench.train()
    flags = await bench.read(A_FLAGS)
    bench.stop()
    now = bench.now
    codes = (now.controls.vga1, now.controls.vga3)
    ok = done and now.controls.trained and not now.fault and codes_close(codes, reference[2:4])
    detail = f"chain gain x{GAIN_HIGH}, flags 0x{flags:03x}, vga {codes[0]} and {codes[1]} against {reference[2]} and {reference[3]}"
    return ok, detail, {}


async def case_watchdog(dut, out_dir):
    bench = Bench(dut, link_factory()(16e9))
    await bench.start(idle=1)
    await bench.write(A_TIMEOUT, 1)
    await bench.set_idle(0)
    await bench.train()
    flags = await bench.read(A_FLAGS)
    bench.stop()
    entries = bench.entries()
    step = entries[-2].state if len(entries) > 1 else None
    ok = bool(flags & F_WATCHDOG) and bench.now.fault and not bench.now.controls.trained
    return ok, f"time-out of 1 us, flags 0x{flags:03x}, stopped after step {step}", {}


async def case_registers(dut, out_dir):
    bench = Bench(dut, link_factory()(16e9))
    await bench.start(idle=1)
    problems = []
    for address, value in RESET_VALUES.items():
        read = await bench.read(address)
        if read != value:
            problems.append(f"register {address} reads {read}, reset {value}")
    await bench.write(A_TARGET, 40)
    if await bench.read(A_TARGET) != 40:
        problems.append("target did not take a write")
    await bench.write(A_TARGET, RESET_VALUES[A_TARGET])
    status = await bench.read(A_STATUS)
    if status & 0x1f != S_IDLE:
        problems.append(f"status 0x{status:04x} in idle")
    codes0 = await bench.read(A_CODES0)
    codes1 = await bench.read(A_CODES1)
    c = bench.now.controls
    if codes0 != c.trim0 | c.trim180 << 8 or codes1 != c.vga1 | c.vga3 << 4 | c.vref << 8:
        problems.append(f"codes read 0x{codes0:04x} 0x{codes1:04x}")
    bench.stop()
    return not problems, "; ".join(problems) or "reset values, write and code read-back", {}


CASES = {
    "normal": case_normal,
    "unreachable": case_unreachable,
    "absent": case_absent,
    "swapped": case_swapped,
    **{f"idle_step_{step}": idle_case(step) for step in IDLE_POINTS},
    "idle_wake_check": case_idle_wake_check,
    "partner_late": case_partner_late,
    "wake_retrain": case_wake_retrain,
    "payload": case_payload,
    "wake_8g": case_wake_8g,
    "model_optimum": case_model_optimum,
    "tied_codes": case_tied_codes,
    "gain_high": case_gain_high,
    "watchdog": case_watchdog,
    "registers": case_registers,
}


def record(out_dir, name, ok, detail, figures):
    with open(os.path.join(out_dir, "cases.jsonl"), "a") as handle:
        handle.write(json.dumps({"case": name, "ok": bool(ok), "detail": detail, "figures": figures}) + "\n")


def make_test(name, function):
    async def test(dut):
        out_dir = os.environ["LOGIC_OUT"]
        try:
            ok, detail, figures = await function(dut, out_dir)
        except Exception as error:
            record(out_dir, name, False, f"crashed: {error!r}", {})
            raise
        record(out_dir, name, ok, detail, figures)
        await Timer(10, "ns")
        assert ok, detail

    test.__name__ = test.__qualname__ = name
    return cocotb.test()(test)


for _name, _function in CASES.items():
    globals()[_name] = make_test(_name, _function)


@cocotb.test()
async def reset_unknowns(dut):
    out_dir = os.environ["LOGIC_OUT"]
    outputs = ["rx_word", "rx_valid", "reg_rdata", "pd", "clk_en", "refsel", "ctle_cal", "vref",
               "vga1", "vga3", "trim0", "trim180", "partner_prbs", "trained", "fault"]
    cocotb.start_soon(Clock(dut.clk_2g, 500, "ps").start())
    cocotb.start_soon(Clock(dut.clk_1g, 1000, "ps").start())
    dut.rst_n.value = 0
    dut.din.value = 0
    dut.idle.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    unknown = 0
    await Timer(5, "ns")
    for stage in range(2):
        await ReadOnly()
        for name in outputs:
            text = str(getattr(dut, name).value).lower()
            unknown += sum(ch in "xzuw-" for ch in text)
        await Timer(1, "ns")
        dut.rst_n.value = 1
        await Timer(20, "ns")
    with open(os.path.join(out_dir, "reset.json"), "w") as handle:
        json.dump({"reset_unknowns": unknown}, handle)
    assert unknown == 0, f"{unknown} unknown output bits"
