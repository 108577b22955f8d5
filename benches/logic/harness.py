import json
import os
import sys

from cocotb_tools.runner import get_runner

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RTL = [os.path.join(ROOT, "rtl", name + ".sv")
       for name in ("deser", "prbs7", "offset_cal", "vga_cal", "vref_cal", "seq", "regs", "rx_ctrl")]
TESTBENCH = os.path.join(HERE, "tb_rx_ctrl.sv")


class HarnessError(RuntimeError):
    pass


def link_path(make_link):
    module = make_link.__module__
    name = make_link.__qualname__
    if "<" in name or "." in name:
        raise HarnessError(f"{module}.{name} cannot be imported by the simulator")
    return f"{module}:{name}"


def simulator_environment(make_link, out_dir):
    paths = [HERE] + [os.path.abspath(path) for path in sys.path if path and os.path.isdir(path)]
    return {
        "LOGIC_LINK": link_path(make_link),
        "LOGIC_OUT": os.path.abspath(out_dir),
        "PYTHONPATH": os.pathsep.join(dict.fromkeys(paths)),
    }


def simulate(toplevel, sources, tests, out_dir, environment, module="cases"):
    # the runner hands sys.path to the simulator, which runs in out_dir
    sys.path[:] = [os.path.abspath(path) if path else path for path in sys.path]
    runner = get_runner("icarus")
    build_dir = os.path.join(out_dir, "build_" + toplevel)
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(out_dir, f"build_{toplevel}.log"))
    runner.test(test_module=module, hdl_toplevel=toplevel, testcase=tests, build_dir=build_dir,
                test_dir=out_dir, extra_env=environment, seed=1,
                results_xml=os.path.join(out_dir, f"results_{toplevel}.xml"),
                log_file=os.path.join(out_dir, f"sim_{toplevel}.log"))


def run_cases(make_link, out_dir=None, cases=None):
    """Runs the cases (all when None) and the reset test, and returns the
    figures with a line per case."""
    out_dir = out_dir or os.path.join(ROOT, "build", "logic")
    sys.path.insert(0, HERE)
    import cases as catalogue

    names = list(cases) if cases is not None else list(catalogue.CASES)
    unknown = [name for name in names if name not in catalogue.CASES]
    if unknown:
        raise HarnessError(f"no case named {', '.join(unknown)}")

    os.makedirs(out_dir, exist_ok=True)
    for stale in ("cases.jsonl", "reset.json"):
        if os.path.exists(os.path.join(out_dir, stale)):
            os.remove(os.path.join(out_dir, stale))

    environment = simulator_environment(make_link, out_dir)
    simulate("tb_rx_ctrl", RTL + [TESTBENCH], names, out_dir, environment)
    simulate("rx_ctrl", RTL, ["reset_unknowns"], out_dir, environment)

    results = {}
    log = os.path.join(out_dir, "cases.jsonl")
    if os.path.exists(log):
        with open(log) as handle:
            for line in handle:
                entry = json.loads(line)
                results[entry["case"]] = entry

    lines = []
    figures = {}
    failures = 0
    for name in names:
        entry = results.get(name)
        if entry is None:
            failures += 1
            lines.append(f"{name}: MISS, did not finish")
            continue
        failures += not entry["ok"]
        lines.append(f"{name}: {'pass' if entry['ok'] else 'MISS'}, {entry['detail']}")
        figures.update(entry["figures"])

    reset_file = os.path.join(out_dir, "reset.json")
    if os.path.exists(reset_file):
        with open(reset_file) as handle:
            reset_unknowns = json.load(handle)["reset_unknowns"]
    else:
        reset_unknowns = None
        failures += 1
        lines.append("reset test: MISS, did not finish")

    figures.update({
        "failures": failures,
        "cases": len(names),
        "unreachable_timeouts": figures.get("unreachable_timeouts", 0),
        "reset_unknowns": reset_unknowns,
    })
    return figures, lines


def run_training(make_link, out_dir, tests, extra=None):
    """Runs tests of the training module (lane_training, lane_wake) around make_link, with
    the variables in extra set for the simulator only, and returns what they saved."""
    sys.path.insert(0, HERE)
    os.makedirs(out_dir, exist_ok=True)
    names = {"lane_training": "training.json", "lane_wake": "wake.json", "lane_rate_switch": "rate_switch.json"}
    for test in tests:
        if os.path.exists(os.path.join(out_dir, names[test])):
            os.remove(os.path.join(out_dir, names[test]))
    environment = simulator_environment(make_link, out_dir)
    environment.update(extra or {})
    simulate("tb_rx_ctrl", RTL + [TESTBENCH], tests, out_dir, environment, module="training")
    results = {}
    for test in tests:
        path = os.path.join(out_dir, names[test])
        if not os.path.exists(path):
            raise HarnessError(f"{test} saved no results; see {out_dir}")
        with open(path) as handle:
            results[test] = json.load(handle)
    return results
