#!/usr/bin/env python3
"""Block benches and the lane bench at the crossed corners, and the tables of the figures they printed.

signoff refuses an --at of rscale or cscale for a deck that does not use them
itself, so the two passives crossings of a block run by hand from a copy of the
bench's signoff run folder at ff or ss, with the rscale and cscale lines of its
run.sp changed. The lane bench is a command that reads them from SIGNOFF_HEADER,
and signoff takes the --at for it.
"""

import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lane.toml"
BENCHES = ("term", "term_longrun", "vrefdac", "sdc", "xtc_ac", "xtc_residual", "ctle", "slicer", "clkbuf", "dff", "demux", "bias")
LANE = "lane"

# the benches allowed 30 minutes start first
FIRST = ("slicer", "demux")


@dataclass(frozen=True)
class Setting:
    name: str
    title: str
    corner: str
    at: tuple = ()
    passives: float = None


SETTINGS = (
    Setting("ss_cold", "ss devices, 0 C, 0.665 V, passives 1.15", "ss", ("temp=0",)),
    Setting("ff_hot_low", "ff devices, 100 C, 0.665 V, passives 0.85", "ff", ("temp=100", "vdd=0.665")),
    Setting("ff_passives_high", "ff devices, 0 C, 0.735 V, passives 1.15", "ff", passives=1.15),
    Setting("ss_passives_low", "ss devices, 100 C, 0.665 V, passives 0.85", "ss", passives=0.85),
)

NAME = r"[A-Za-z_]\w*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(?:\w+\.)?({NAME})\s*=\s*(.*?)\s*$")
TRAILER = re.compile(rf"(?:\s+{NAME}=\s*{NUMBER})*")
ERROR = re.compile(r"^\s*(?:error\b|fatal\b)(?!\s*=)|simulation\(s\) aborted|timestep too small", re.I)
MEASURE_ERROR = re.compile(r"^\s*error: measure\s+(\w+)", re.I)
MEASURE_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*\bfailed!", re.I)
FIGURE_LIST = re.compile(rf"{NAME}=(?:none|{NUMBER}(?:\.\.{NUMBER})?)(?:, {NAME}=(?:none|{NUMBER}(?:\.\.{NUMBER})?))*(?: and \d+ more)?")


class RunFailed(Exception):
    pass


@dataclass
class Result:
    bench: str
    setting: Setting
    figures: dict = None
    reason: str = None


def read_figures(text, may_fail=()):
    """Every "name = number" line of an ngspice log, by name in the order printed.

    A failed measure that the bench may expect is kept as None."""
    figures = {}
    for line in text.splitlines():
        if failed := MEASURE_FAILED.match(line):
            name = failed[1]
        elif match := FIGURE.match(line):
            name, rest = match[1], match[2]
            if rest.lower() != "failed":
                number = re.match(NUMBER, rest)
                if not number or not TRAILER.fullmatch(rest[number.end():]) or not math.isfinite(float(number[0])):
                    raise RunFailed(f"garbled line: {line.strip()}")
                figures.setdefault(name, []).append(float(number[0]))
                continue
        else:
            continue
        if name.lower() not in may_fail:
            raise RunFailed(f"the measure {name} failed")
        figures.setdefault(name, []).append(None)
    if not any(value is not None for values in figures.values() for value in values):
        raise RunFailed("no line 'name = number' was printed")
    return figures


def read_log(path, may_fail=()):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunFailed(f"no log: {error.strerror}: {path}") from None
    return read_figures(text, may_fail)


def ngspice_errors(text, may_fail=()):
    errors = []
    for line in text.splitlines():
        if measure := MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line):
            if measure[1].lower() not in may_fail:
                errors.append(line.strip())
        elif ERROR.search(line):
            errors.append(line.strip())
    return errors


def summaries_of(output, bench):
    """signoff's one-line summary of each point it ran the bench at, with the point's label."""
    lines = [line for line in output.splitlines() if line.startswith(bench + " ") and ": " in line]
    return [tuple(line[len(bench) + 1:].split(": ", 1)) for line in lines]


def summary_of(output, bench):
    """signoff's one-line summary of the bench's run: its figures, or why the run failed."""
    summaries = summaries_of(output, bench)
    if len(summaries) != 1:
        raise RunFailed(f"signoff printed {len(summaries)} summary lines for {bench}: {last_line(output)}")
    return summaries[0][1]


def last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run_folder(out, bench):
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.sp"))
    if len(folders) != 1:
        raise RunFailed(f"{len(folders)} run folders under {out / 'spec' / bench}")
    return folders[0]


def signoff(bench, corner, at, out):
    """One signoff run, with its command and output kept beside the run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for value in at:
        command += ["--at", value]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".log").write_text(" ".join(command) + "\n" + done.stdout)
    return done.returncode, done.stdout


def signoff_sim(bench, setting, out):
    """One signoff run; the folder of its deck and log."""
    code, output = signoff(bench, setting.corner, setting.at, out)
    unmeasured = check_signoff(bench, code, output)
    return run_folder(out, bench), unmeasured


def check_exit(code, output):
    # exit 1 also stands for a row that was missed, which is not this table's business
    if code not in (0, 1):
        raise RunFailed(f"signoff exited {code}: {last_line(output)}")


def check_rows(code, output):
    """The rows signoff found no figure for, once exit 1 is shown to stand for a row."""
    if code == 1 and not re.search(r"^row \S+, (?!met\b)", output, re.M):
        raise RunFailed(f"signoff exited 1 with every row met: {last_line(output)}")
    return re.findall(r"^row (\S+), not measured: (.*?)(?:; see \S+)?$", output, re.M)


def check_signoff(bench, code, output):
    """Raise unless signoff ran the bench and read its figures; the rows it found no figure for."""
    check_exit(code, output)
    summary = summary_of(output, bench)
    if not FIGURE_LIST.fullmatch(summary):
        raise RunFailed(f"signoff: {summary}")
    return check_rows(code, output)


def some(names, count=3):
    names = list(names)
    if len(names) <= count:
        return ", ".join(names)
    return ", ".join(names[:count]) + f" and {len(names) - count} more"


def set_passives(deck, scale):
    counts = {}

    def replace(match):
        counts[match[1]] = counts.get(match[1], 0) + 1
        return f".param {match[1]}={scale}"

    text = re.sub(r"(?im)^\.param\s+(rscale|cscale)\s*=\s*\S+[ \t]*$", replace, deck)
    if set(counts) != {"rscale", "cscale"}:
        raise RunFailed(f"run.sp sets {sorted(counts) or 'neither rscale nor cscale'}, not both")
    return text


def hand_run(source, folder, scale, may_fail):
    """ngspice by hand on a copy of a signoff run folder, with its passives scaled."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder, symlinks=True)
    for old in ("run.log", "run.log.cmd"):
        (folder / old).unlink(missing_ok=True)
    deck = folder / "run.sp"
    deck.write_text(set_passives(deck.read_text(), scale))
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")

    # ngspice's warnings go to stderr unbuffered, and would split a block-buffered figure line
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if errors := ngspice_errors(text, may_fail):
        raise RunFailed(f"ngspice: {errors[0]}")
    if done.returncode:
        raise RunFailed(f"ngspice exited {done.returncode}")
    return folder


def may_fail_of(bench):
    with open(ROOT / CONFIG, "rb") as handle:
        entries = tomllib.load(handle)["bench"]
    entry = next((entry for entry in entries if entry["name"] == bench), None)
    if entry is None:
        raise RunFailed(f"{CONFIG} has no bench {bench}")
    return tuple(name.lower() for name in entry.get("may_fail", ()))


def run_one(bench, setting, run):
    place = run / bench / setting.name
    try:
        may_fail = may_fail_of(bench)
        try:
            folder, unmeasured = signoff_sim(bench, setting, place / "signoff")
        except RunFailed as error:
            if setting.passives is None:
                raise
            raise RunFailed(f"the {setting.corner} run to copy: {error}") from None

        # the copied deck answers for itself, whatever its source run missed
        if setting.passives is not None:
            folder, unmeasured = hand_run(folder, place / "passives", setting.passives, may_fail), []
        result = Result(bench, setting, figures=read_log(folder / "run.log", may_fail))
        if unmeasured:
            result.reason = f"signoff measured no {some(row for row, _ in unmeasured)}: {unmeasured[0][1]}"
        return result
    except RunFailed as error:
        return Result(bench, setting, reason=str(error))
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        return Result(bench, setting, reason=f"{type(error).__name__}: {error}")


def lane_at(setting):
    """The --at options of the lane at a setting, its passives among them."""
    if setting.passives is None:
        return setting.at
    return (*setting.at, f"rscale={setting.passives}", f"cscale={setting.passives}")


def lane_folders(out):
    """The lane's run folders under a signoff output folder, by the point named on the first line of each header."""
    folders = {}
    for header in sorted((out / "spec" / LANE).glob("*/header.spice")):
        with open(header, errors="replace") as handle:
            first = handle.readline()
        if not first.startswith("* ") or not first[2:].strip():
            raise RunFailed(f"a header that names no point: {header}")
        folders[first[2:].strip()] = header.parent
    return folders


def variant_of(label, setting):
    """The bench name of a point: lane, and any setting that signoff added to the crossing's own."""
    own = dict(value.split("=") for value in lane_at(setting))
    corner, *values = label.split()
    given = dict(value.split("=", 1) for value in values if "=" in value)
    for name, value in own.items():
        if corner != setting.corner or name not in given or float(given[name]) != float(value):
            raise RunFailed(f"signoff ran the lane at {label}, not at {setting.corner} {' '.join(lane_at(setting))}")
    return " ".join([LANE, *(value for value in values if value.split("=")[0] not in own)])


def lane_results(setting, code, output, out):
    """A result for each point that signoff ran the lane at."""
    check_exit(code, output)
    summaries = summaries_of(output, LANE)
    if not summaries:
        raise RunFailed(f"signoff printed no summary line for {LANE}: {last_line(output)}")
    names = [variant_of(label, setting) for label, _ in summaries]
    if len(set(names)) != len(names):
        raise RunFailed(f"signoff ran the lane twice at one point: {some(label for label, _ in summaries)}")
    unmeasured = check_rows(code, output)
    folders = lane_folders(out)

    # a row that names no point is held against every point
    def missed_at(label):
        return [(row, why) for row, why in unmeasured
                if f"at {label}, " in why or not any(f"at {other}, " in why for other, _ in summaries)]

    results = []
    for name, (label, summary) in zip(names, summaries):
        result = Result(name, setting)
        try:
            if not FIGURE_LIST.fullmatch(summary):
                raise RunFailed(f"signoff: {summary}")
            if label not in folders:
                raise RunFailed(f"no run folder for {label} under {out / 'spec' / LANE}")
            result.figures = read_log(folders[label] / "command.log")
            if missed := missed_at(label):
                result.reason = f"signoff measured no {some(row for row, _ in missed)}: {missed[0][1]}"
        except RunFailed as error:
            result.reason = str(error)
        results.append(result)
    return results


def run_lane(setting, run):
    out = run / LANE / setting.name / "signoff"
    try:
        code, output = signoff(LANE, setting.corner, lane_at(setting), out)
        return lane_results(setting, code, output, out)
    except RunFailed as error:
        return [Result(LANE, setting, reason=str(error))]
    except OSError as error:
        return [Result(LANE, setting, reason=f"{type(error).__name__}: {error}")]


def check_missing(results):
    """Fail a run that left out a figure which the same bench printed at another setting."""
    for bench in dict.fromkeys(result.bench for result in results):
        ran = [result for result in results if result.bench == bench and result.figures is not None]
        names = list(dict.fromkeys(name for result in ran for name in result.figures))
        for result in ran:
            if missing := [name for name in names if name not in result.figures]:
                reason = f"printed no {some(missing)}, which other settings printed"
                result.reason = f"{result.reason}; {reason}" if result.reason else reason
    return results


def cell(values):
    numbers = [value for value in values if value is not None]
    if not numbers:
        text = "none"
    elif len(set(numbers)) == 1:
        text = f"{numbers[0]:.5g}"
    else:
        text = f"{min(numbers):.5g}..{max(numbers):.5g} of {len(numbers)}"
    if failed := len(values) - len(numbers):
        text += f", {failed} failed"
    return text


def build_table(results, commit, target="crossings"):
    """The text of the table: a row for each figure, a column for each setting."""
    found = {(result.bench, result.setting.name): result for result in results}
    benches = sorted({result.bench for result in results},
                     key=lambda bench: (BENCHES.index(bench) if bench in BENCHES else len(BENCHES), bench))
    header = ["bench", "figure", *(setting.name for setting in SETTINGS)]
    rows, notes = [], []
    for bench in benches:
        ran = [found.get((bench, setting.name)) for setting in SETTINGS]
        marks = []
        for setting, result in zip(SETTINGS, ran):
            if result is None:
                marks.append("not run")
            elif result.reason is None:
                marks.append("ok")
            else:
                notes.append(f"({len(notes) + 1}) {bench}, {setting.name}: {result.reason}")
                marks.append(f"failed ({len(notes)})")
        rows.append([bench, "run", *marks])

        names = list(dict.fromkeys(name for result in ran if result and result.figures is not None for name in result.figures))
        for name in names:
            values = []
            for result in ran:
                if result is None:
                    values.append("not run")
                elif result.figures is None:
                    values.append("failed")
                else:
                    values.append(cell(result.figures[name]) if name in result.figures else "not printed")
            rows.append([bench, name, *values])

    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = [f"# written by make {target} from commit {commit}", ""]
    lines += [f"{setting.name}: {setting.title}" for setting in SETTINGS] + [""]
    for row in [header, ["-" * width for width in widths], *rows]:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    if notes:
        lines += ["", "failed runs:", *notes]
    return "\n".join(lines) + "\n"


def commit_of(table):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise SystemExit(f"crossings: no commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout
    local = [line for line in changed.splitlines() if (ROOT / line[3:]).resolve() != table.resolve()]
    return head.stdout.strip() + " with local changes" * bool(local)


def settings_of(text):
    """The settings named, with commas between them; every setting when none is named."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    known = {setting.name: setting for setting in SETTINGS}
    if unknown := [name for name in names if name not in known]:
        raise ValueError(f"no setting {', '.join(unknown)}; the settings are {', '.join(known)}")
    return [setting for setting in SETTINGS if setting.name in names] if names else list(SETTINGS)


def report(result):
    print(f"{result.bench} {result.setting.name}: {'ok' if result.reason is None else 'failed, ' + result.reason}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/crossings")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--table", default="doc/crossings_blocks.txt")
    parser.add_argument("--lane", action="store_true", help="the lane bench alone, --workers settings at a time")
    parser.add_argument("--settings", default="", help="these settings only, with commas between them; the table then goes to the run folder")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args()
    if args.lane and args.benches:
        parser.error("--lane runs the lane bench alone")
    if unknown := set(args.benches) - set(BENCHES):
        parser.error(f"no crossings for {', '.join(sorted(unknown))}")
    try:
        settings = settings_of(args.settings)
    except ValueError as error:
        parser.error(str(error))
    run = Path(args.run).resolve()

    # a table of some settings only is kept out of doc/
    table = Path(args.table)
    if len(settings) < len(SETTINGS):
        table = run / table.name
    commit = commit_of(table)

    results = []
    if args.lane:
        with concurrent.futures.ThreadPoolExecutor(max(1, args.workers)) as pool:
            futures = [pool.submit(run_lane, setting, run) for setting in settings]
            for future in concurrent.futures.as_completed(futures):
                for result in future.result():
                    report(result)
                    results.append(result)
    else:
        benches = sorted(args.benches or BENCHES, key=lambda bench: bench not in FIRST)
        jobs = [(bench, setting) for bench in benches for setting in settings]
        with concurrent.futures.ThreadPoolExecutor(max(1, args.workers)) as pool:
            futures = [pool.submit(run_one, bench, setting, run) for bench, setting in jobs]
            for future in concurrent.futures.as_completed(futures):
                report(future.result())
                results.append(future.result())
    check_missing(results)

    table.parent.mkdir(parents=True, exist_ok=True)
    table.with_suffix(".tmp").write_text(build_table(results, commit, "crossings_lane" if args.lane else "crossings"))
    table.with_suffix(".tmp").replace(table)

    failed = [result for result in results if result.reason is not None]
    for result in failed:
        print(f"failed: {result.bench} {result.setting.name}: {result.reason}")
    print(f"{len(failed)} of {len(results)} runs failed; table in {table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
