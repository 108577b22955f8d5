import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from cases import A_FLAGS, A_RATE, S_PARK, Bench, link_factory, wake_from_idle

SHORT_IDLE_NS = 1000
# a long idle: with the reference on the DAC nothing is held, so its length must not matter
LONG_IDLE_NS = 100000
RATE_REGISTER = {16e9: 16, 8e9: 32}
# time that the trained logic runs at 8 Gb/s before its codes are read
HOLD_NS = 2000


def save(name, values):
    with open(os.path.join(os.environ["LOGIC_OUT"], name), "w") as handle:
        json.dump(values, handle, indent=2)


async def train(dut, rate):
    bench = Bench(dut, link_factory()(rate))
    await bench.start(idle=1)
    await bench.write(A_RATE, RATE_REGISTER[rate])
    await bench.set_idle(0)
    started = get_sim_time("ns")
    done = await bench.train()
    flags = await bench.read(A_FLAGS)
    now = bench.now
    result = {
        "trained": bool(done and now.controls.trained and not now.fault),
        "state": now.state,
        "flags": flags,
        "train_us": (now.time_ns - started) / 1000,
        "trim0": now.controls.trim0,
        "trim180": now.controls.trim180,
        "vga1": now.controls.vga1,
        "vga3": now.controls.vga3,
        "vref": now.controls.vref,
    }
    return bench, result


@cocotb.test()
async def lane_training(dut):
    bench, result = await train(dut, 16e9)
    bench.stop()
    bench.write_trace(os.path.join(os.environ["LOGIC_OUT"], "training_trace.csv"))
    save("training.json", result)
    await Timer(10, "ns")
    assert result["trained"], f"training ended in step {result['state']} with flags 0x{result['flags']:03x}"


@cocotb.test()
async def lane_rate_switch(dut):
    bench, trained = await train(dut, 16e9)
    await bench.write(A_RATE, RATE_REGISTER[8e9])
    bench.link = link_factory()(8e9)
    dut.half_ps.value = round(250 * 16e9 / 8e9)
    await Timer(HOLD_NS, "ns")
    flags = await bench.read(A_FLAGS)
    rate = await bench.read(A_RATE)
    now = bench.now
    result = {
        "trained": bool(trained["trained"] and now.controls.trained and not now.fault),
        "state": now.state,
        "flags": flags,
        "rate_register": rate,
        "trim0": now.controls.trim0,
        "trim180": now.controls.trim180,
        "vga1": now.controls.vga1,
        "vga3": now.controls.vga3,
        "vref": now.controls.vref,
        "trained_16g": trained,
    }
    bench.stop()
    save("rate_switch.json", result)
    await Timer(10, "ns")
    assert result["trained"], f"after the switch to 8 Gb/s in step {result['state']} with flags 0x{flags:03x}"


@cocotb.test()
async def lane_wake(dut):
    results = {}
    for rate in (16e9, 8e9):
        tag = f"{int(rate / 1e9)}g"
        bench, trained = await train(dut, rate)
        results[f"train_us_{tag}"] = trained["train_us"]
        results[f"trained_{tag}"] = trained["trained"]
        if not trained["trained"]:
            bench.stop()
            continue
        for length, idle_ns in (("short", SHORT_IDLE_NS), ("long", LONG_IDLE_NS)):
            released, done = await wake_from_idle(bench, idle_ns)
            now = bench.now
            retrained = bench.visited(S_PARK, released)
            good = done and now.controls.trained and not now.fault and not retrained
            results[f"wake_ns_{tag}_{length}"] = (now.time_ns - released) if good else None
            results[f"wake_detail_{tag}_{length}"] = (
                "trained" if good else f"step {now.state}, fault {now.fault}, retrained {retrained}")
        bench.stop()
        await Timer(10, "ns")
    save("wake.json", results)
