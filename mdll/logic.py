# ------------------------------------------------------------------
# logic.py  logic bench, cocotb cases and the reset test
# ------------------------------------------------------------------
"""python3 -m mdll.logic [case ...]

Builds rtl/ in Icarus, runs each cocotb case in its own simulator process (two at a time) and the
reset test, and prints each case's result, then failures, unknown_outputs and the CPU time. A
simulation that cannot run ends it with a non-zero exit.
"""

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
JOBS = 2
# Cases end on cycle counts; this only stops a simulator that hangs.
CASE_SECONDS = 600
TOP = "mdll_logic"


@dataclass
class Case:
    name: str
    corner: str
    n: int
    kind: str = "lock"        # lock, count, fail, loss, ratio
    scale: float = 1.0        # ring period multiplier
    offset: float = 0.0       # flop offset in place of the fit's (s)
    band: int = -1            # band override for the count cases
    ratio: float = 1.0        # divout frequency over the reference's in the count cases
    disturb: str = ""         # held or stopped, after lock
    sign: str = "settled"     # settled, near the capture edge, or noisy


CASES = [Case(f"cold_{corner}_n{n}", corner, n) for corner in ("tt", "ss", "ff") for n in (12, 16, 20)] + [
    Case("count_fast_5", "tt", 16, kind="count", band=5, ratio=1.05),
    Case("count_slow_5", "tt", 16, kind="count", band=5, ratio=0.95),
    Case("count_fast_20", "tt", 16, kind="count", band=5, ratio=1.20),
    Case("count_slow_20", "tt", 16, kind="count", band=5, ratio=0.80),
    Case("end_band_0", "tt", 30),
    Case("end_band_15", "tt", 8, scale=1 / 1.04),
    Case("no_band_fast", "ss", 31, kind="fail"),
    Case("no_band_slow", "ff", 8, kind="fail"),
    Case("held_1pct_off", "tt", 16, kind="loss", disturb="held"),
    Case("ring_stops", "tt", 16, kind="loss", disturb="stopped"),
    Case("ratio_change", "tt", 16, kind="ratio"),
    Case("sign_near_capture", "tt", 16, sign="near"),
    Case("sign_noisy", "ff", 16, sign="noisy"),
    Case("flop_offset_plus", "tt", 16, offset=2.5e-12),
    Case("flop_offset_minus", "ss", 16, offset=-2.3e-12),
]


def find(name):
    for case in CASES:
        if case.name == name:
            return case
    raise KeyError(f"no logic case '{name}'")


# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------

class BenchError(RuntimeError):
    pass


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1fs"), always=True,
                 log_file=folder / "build.log")


def run_case(case, folder):
    """One case in its own simulator process; its result file, or an error if it did not run."""
    result = folder / f"{case.name}.json"
    command = [sys.executable, "-m", "mdll.logic", "--one", case.name, str(folder)]
    log = folder / f"{case.name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=CASE_SECONDS)
        except subprocess.TimeoutExpired as error:
            # the simulator is a grandchild, so end the whole session
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"case {case.name} ran past {CASE_SECONDS} s") from error
    if not result.exists():
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"case {case.name} left no result (exit {returncode}):\n" + "\n".join(tail))
    return json.loads(result.read_text())


def one(name, folder):
    """Child process: one case through the cocotb runner."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    runner = get_runner("icarus")
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
    runner.test(test_module="test_logic", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder,
                test_dir=folder / name, extra_env={"MDLL_CASE": name, "MDLL_RESULT": str(folder / f"{name}.json")})


def reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_tb.sv"),
                               *map(str, RTL)], capture_output=True, text=True, timeout=CASE_SECONDS)
    if compiled.returncode:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=CASE_SECONDS)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", ran.stdout, re.M))
    wanted = ("reset_samples", "reset_value_errors", "unknown_outputs")
    if ran.returncode or any(name not in figures for name in wanted):
        raise BenchError(f"reset test did not finish (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return {name: int(figures[name]) for name in wanted}, ran.stdout


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["--one"]:
        one(*arguments[1:3])
        return 0
    started = time.time()
    errors = []
    results = []
    reset = None
    try:
        cases = [find(name) for name in arguments] if arguments else CASES
        tools()
    except (BenchError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    def attempt(case):
        try:
            return run_case(case, folder)
        except (BenchError, OSError, ValueError) as error:
            errors.append(str(error))
            return None

    with tempfile.TemporaryDirectory(prefix="mdll-logic-") as scratch:
        folder = Path(scratch)
        try:
            build(folder)
        except (SystemExit, RuntimeError, subprocess.SubprocessError, OSError) as error:
            log = folder / "build.log"
            text = log.read_text(errors="replace")[-3000:] if log.exists() else ""
            print(f"Error: the logic does not build ({error})\n{text}", file=sys.stderr)
            return 1
        with ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(attempt, cases))
        try:
            reset, reset_log = reset_test(folder)
        except (BenchError, subprocess.SubprocessError, OSError) as error:
            errors.append(str(error))

    # ------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------
    failures = 0
    for case, result in zip(cases, results):
        if result is None:
            print(f"{case.name:<20} did not run")
            continue
        failures += not result["passed"]
        print(f"{result['case']:<20} {'pass' if result['passed'] else 'FAIL'}  {result['summary']}")
        for check in result["checks"]:
            if not check["ok"]:
                print(f"    failed: {check['name']}  {check['detail']}")
    if reset is None:
        print(f"{'reset':<20} did not run")
    else:
        reset_passed = reset["unknown_outputs"] == 0 and reset["reset_value_errors"] == 0
        failures += not reset_passed
        print(f"{'reset':<20} {'pass' if reset_passed else 'FAIL'}  {reset['reset_samples']} samples, "
              f"{reset['reset_value_errors']} wrong reset values")
        for line in reset_log.splitlines():
            if line.startswith(("unknown output", "reset values")):
                print(f"    {line}")
    for error in errors:
        print(f"Error: {error}", file=sys.stderr)
    if errors:
        return 1

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
