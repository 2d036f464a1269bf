# ------------------------------------------------------------------
# logic.py  logic bench, cocotb cases and the reset test
# ------------------------------------------------------------------
"""python3 -m mdll.logic [case ...]
python3 -m mdll.logic --lock-time FIT.json
python3 -m mdll.logic --calibrate FIT.json [N]

Builds rtl/ in Icarus, runs each cocotb case in its own simulator process (MDLL_JOBS at a time,
2 by default) and the reset test, and prints each case's result, then failures, unknown_outputs
and the CPU time. A simulation that cannot run ends it with a non-zero exit.

--lock-time runs the cold start at every N from 12 to 20 on the given fit in place of fits/ and
prints the lock time at each ratio and the worst, as the blocks bench does with its own fit.
--calibrate runs one cold start on the given fit and prints the band and code that the logic
locks with.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mdll import model

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
JOBS = int(os.environ.get("MDLL_JOBS", "2"))
# Cases end on cycle counts. No case has a limit in seconds: signoff's bench time-out ends a
# simulator that hangs.
TOP = "mdll_logic"
LOCK_RATIOS = model.RATIOS
RATIO_LOW, RATIO_HIGH = 8, 31
# checks that decide whether a cold start calibrated
LOCK_CHECKS = ("locks within 6 us", "stays locked while tracking")


@dataclass
class Case:
    name: str
    corner: str
    n: int
    kind: str = "lock"        # lock, far, count, fail, loss, ratio, rail, drift, cut, upset
    scale: float = 1.0        # ring period multiplier, from the release on in the far cases
    offset: float = 0.0       # flop's own offset in place of the fit's (s)
    flip: float = None        # flop's flip in place of the fit's (s)
    balance: float = 0.0      # pump balance at the middle code this many codes from the flip
    drift: float = 0.0        # balance drift after lock, codes a cycle
    band: int = -1            # band override for the count cases
    ratio: float = 1.0        # divout frequency over the reference's in the count cases
    disturb: str = ""         # held, stopped, step or stop, after lock
    sign: str = "settled"     # settled, near the capture edge, or noisy
    ring_band: int = -1       # band whose ring runs from the release on in the far cases
    period: int = 3           # acquisition's re-release period, written before enable when not 3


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
    Case("flip_offset_plus", "tt", 16, flip=3e-12, offset=2e-12),
    Case("flip_offset_minus", "tt", 16, flip=3e-12, offset=-2e-12),
    Case("balance_off_15", "tt", 16, kind="rail", balance=15.5),
    Case("balance_off_14", "tt", 16, kind="rail", balance=14.5),
    Case("drift_past_end", "tt", 16, kind="drift", drift=1 / 256),
    Case("far_slow_ss", "ss", 12, kind="far", scale=1.08),
    Case("far_fast_ff", "ff", 12, kind="far", scale=1 / 1.08),
    # the fits' own worst residuals of each sign beyond the rated ratios' cold starts
    Case("cold_tt_n18", "tt", 18),
    Case("cold_tt_n19", "tt", 19),
    Case("cold_ss_n19", "ss", 19),
    Case("cold_ff_n13", "ff", 13),
    Case("cold_ff_n18", "ff", 18),
    # the ff search ends on band 15 at N = 12 and 13, and the ring runs as band 14 from the release
    Case("band_14_ff_n12", "ff", 12, kind="far", ring_band=14),
    Case("band_14_ff_n13", "ff", 13, kind="far", ring_band=14),
    Case("acquire_cut_short", "ff", 12, kind="cut"),
    Case("acquire_period_4", "ff", 12, period=4),
    Case("reference_step", "tt", 16, kind="upset", disturb="step"),
    Case("reference_stop", "tt", 16, kind="upset", disturb="stop"),
]


def find(name):
    for case in CASES:
        if case.name == name:
            return case
    # a cold start at any accepted ratio, for calibration
    match = re.fullmatch(r"cold_(tt|ss|ff)_n(\d+)", name)
    if match and RATIO_LOW <= int(match[2]) <= RATIO_HIGH:
        return Case(name, match[1], int(match[2]))
    raise KeyError(f"no logic case '{name}'")


# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------

class BenchError(RuntimeError):
    pass


class LockError(RuntimeError):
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
    log = folder / "build.log"
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1fs"), always=True,
                     log_file=log)
    except (SystemExit, RuntimeError, subprocess.SubprocessError, OSError) as error:
        text = log.read_text(errors="replace")[-3000:] if log.exists() else ""
        raise BenchError(f"the logic does not build ({error})\n{text}") from error


def run_case(case, folder, fit=None):
    """One case in its own simulator process; its result file, or an error if it did not run.
    fit is a fit file used in place of fits/."""
    result = folder / f"{case.name}.json"
    command = [sys.executable, "-m", "mdll.logic", "--one", case.name, str(folder)]
    log = folder / f"{case.name}.log"
    environment = {name: value for name, value in os.environ.items() if name != "MDLL_FIT"}
    if fit:
        environment["MDLL_FIT"] = str(fit)
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env=environment)
        returncode = process.wait()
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
    environment = {"MDLL_CASE": name, "MDLL_RESULT": str(folder / f"{name}.json")}
    if "MDLL_FIT" in os.environ:
        environment["MDLL_FIT"] = os.environ["MDLL_FIT"]
    runner.test(test_module="test_logic", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder,
                test_dir=folder / name, extra_env=environment)


def run_cases(cases, folder, fit=None):
    """The cases, JOBS at a time, in a built folder: each result, None where it did not run, and
    the errors."""
    errors = []

    def attempt(case):
        try:
            return run_case(case, folder, fit)
        except (BenchError, OSError, ValueError) as error:
            errors.append(str(error))
            return None

    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(attempt, cases)), errors


def reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_tb.sv"),
                               *map(str, RTL)], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", ran.stdout, re.M))
    wanted = ("reset_samples", "reset_value_errors", "unknown_outputs", "illegal_state_errors")
    if ran.returncode or any(name not in figures for name in wanted):
        raise BenchError(f"reset test did not finish (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return {name: int(figures[name]) for name in wanted}, ran.stdout


# ------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def lock_cycles(result):
    """Cycles from enable to lock in a cold case's result. LockError unless the case locked,
    held lock while tracking and passed its other checks. Lock past 6 us is still counted,
    because the lock-time row judges it."""
    missed = [check for check in result["checks"] if not check["ok"] and check["name"] != "locks within 6 us"]
    if "lock_cycles" not in result["figures"]:
        detail = next((check["detail"] for check in result["checks"] if check["name"] == "locks within 6 us"),
                      "no lock check")
        raise LockError(f"{result['case']} did not lock ({detail})")
    if missed:
        raise LockError(f"{result['case']} missed " + "; ".join(f"{check['name']} ({check['detail']})"
                                                              for check in missed))
    return result["figures"]["lock_cycles"]


def lock_summary(cycles):
    """Lock time in us at each ratio, then the worst, from cycles by ratio."""
    figures = {f"lock_us_n{n}": count * model.T_REF * 1e6 for n, count in sorted(cycles.items())}
    if not figures:
        raise LockError("no ratio ran")
    figures["lock_us"] = max(figures.values())
    return figures


def run_on_fit(fit, cases, note):
    """The cases through the RTL against the model on the given fit, in a scratch folder.
    BenchError when a simulation cannot run."""
    tools()
    with tempfile.TemporaryDirectory(prefix="mdll-fit-") as scratch:
        folder = Path(scratch)
        path = folder / f"fit_{fit.corner}.json"
        model.save_fit(fit, path, note)
        build(folder)
        results, errors = run_cases(cases, folder, path)
    if errors:
        raise BenchError("\n".join(errors))
    return results


def lock_figures(fit, ratios=LOCK_RATIOS):
    """Cold start at each ratio through the RTL against the model on the given fit: lock_us_nN,
    lock_us and cpu_lock_s. LockError for a ratio that does not lock, BenchError for a simulation
    that cannot run."""
    locked, misses, cpu = cold_starts(fit, ratios)
    if misses:
        raise LockError("; ".join(misses.values()))
    figures = lock_summary({n: cycles for n, (cycles, _, _) in locked.items()})
    figures["cpu_lock_s"] = cpu
    return figures


def cold_starts(fit, ratios=model.RATIOS):
    """Cold start at each ratio through the RTL against the model on the given fit.

    Returns {N: (lock cycles, band, code)} for the ratios that locked and held lock, {N: reason}
    for the others, and the CPU time. LockError when the fit's corner has no cold case,
    BenchError when a simulation cannot run."""
    started = cpu_seconds()
    try:
        cases = [find(f"cold_{fit.corner}_n{n}") for n in ratios]
    except KeyError as error:
        raise LockError(f"no cold-start case for the fit's corner: {error}") from error
    results = run_on_fit(fit, cases, f"lock time at {fit.corner}, every ratio")
    locked, misses = {}, {}
    for n, result in zip(ratios, results):
        try:
            cycles = lock_cycles(result)
            locked[n] = (cycles, int(result["figures"]["band"]), int(result["figures"]["trim"]))
        except LockError as error:
            misses[n] = str(error)
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{result.get('case', n)} left no band or trim ({error})") from error
    return locked, misses, cpu_seconds() - started


def ratio_lock_figures(cycles, ratios=model.RATIOS, rated=model.RATIOS):
    """lock_us_nN at each ratio that locked, from cycles by ratio. lock_us, the worst of the rated
    ratios (every ratio by default), and lock_us_ratio_max, the worst of every ratio, are left out
    unless every ratio they cover locked."""
    unknown = sorted(set(cycles) - set(ratios))
    if unknown:
        raise ValueError(f"lock cycles for ratios {unknown} outside {list(ratios)}")
    if any(not isinstance(count, int) or count <= 0 for count in cycles.values()):
        raise ValueError(f"lock cycles {cycles} are not whole positive counts")
    figures = {f"lock_us_n{n}": cycles[n] * model.T_REF * 1e6 for n in ratios if n in cycles}
    if all(n in cycles for n in rated):
        figures["lock_us"] = max(figures[f"lock_us_n{n}"] for n in rated)
    if all(n in cycles for n in ratios):
        figures["lock_us_ratio_max"] = max(figures[f"lock_us_n{n}"] for n in ratios)
    return figures


def calibrate(fit, n=16):
    """Cold start at ratio n through the RTL against the model on the given fit.

    Returns band and code (the trim code at lock, after both trim passes), code_straight,
    code_swapped, code_tracked (the code after 768 cycles of tracking), lock_cycles, lock_us, misses
    (the case's other failed checks, as text) and cpu_s. LockError when the logic flags a
    calibration failure, does not lock, or drops lock while tracking; BenchError when the
    simulation cannot run."""
    started = cpu_seconds()
    try:
        case = find(f"cold_{fit.corner}_n{n}")
    except KeyError as error:
        raise LockError(f"no cold start at N = {n} for the fit's corner: {error}") from error
    results = run_on_fit(fit, [case], f"calibration at {fit.corner}, N = {n}")
    return calibration(results[0], cpu_seconds() - started)


def calibration(result, cpu):
    """calibrate's answer from one cold case's result."""
    figures = result["figures"]
    failed = {check["name"]: check["detail"] for check in result["checks"] if not check["ok"]}
    if figures.get("failed"):
        raise LockError(f"{result['case']} flagged a calibration failure (state {figures.get('state')}, "
                        f"trim {figures.get('held_trim')})")
    if "lock_cycles" not in figures or "locks within 6 us" in failed:
        raise LockError(f"{result['case']} did not lock ({failed.get('locks within 6 us', 'no lock check')})")
    if "stays locked while tracking" in failed:
        raise LockError(f"{result['case']} dropped lock while tracking ({failed['stays locked while tracking']})")
    missing = [name for name in ("band", "trim", "straight", "swapped", "trim_tracked") if figures.get(name) is None]
    if missing:
        raise BenchError(f"{result['case']} left out {', '.join(missing)}")
    return {
        "band": int(figures["band"]),
        "code": int(figures["trim"]),
        "code_straight": int(figures["straight"]),
        "code_swapped": int(figures["swapped"]),
        "code_tracked": int(figures["trim_tracked"]),
        "lock_cycles": int(figures["lock_cycles"]),
        "lock_us": figures["lock_cycles"] * model.T_REF * 1e6,
        "misses": [f"{name} ({detail})" for name, detail in failed.items() if name not in LOCK_CHECKS],
        "cpu_s": cpu,
    }


def calibrate_command(arguments):
    try:
        fit = model.load_fit(arguments[0])
        n = int(arguments[1]) if len(arguments) > 1 else 16
        figures = calibrate(fit, n)
    except (LockError, BenchError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"Error: no calibration from {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "misses":
            for miss in value:
                print(f"missed: {miss}")
        else:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def lock_time(path):
    try:
        figures = lock_figures(model.load_fit(path))
    except (LockError, BenchError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"Error: no lock time from {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["--one"]:
        one(*arguments[1:3])
        return 0
    if arguments[:1] == ["--lock-time"]:
        if len(arguments) != 2:
            print("usage: python3 -m mdll.logic --lock-time FIT.json", file=sys.stderr)
            return 2
        return lock_time(arguments[1])
    if arguments[:1] == ["--calibrate"]:
        if len(arguments) not in (2, 3):
            print("usage: python3 -m mdll.logic --calibrate FIT.json [N]", file=sys.stderr)
            return 2
        return calibrate_command(arguments[1:])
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

    with tempfile.TemporaryDirectory(prefix="mdll-logic-") as scratch:
        folder = Path(scratch)
        try:
            build(folder)
        except BenchError as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
        results, errors = run_cases(cases, folder)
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
        illegal_passed = reset["illegal_state_errors"] == 0
        failures += (not reset_passed) + (not illegal_passed)
        print(f"{'reset':<20} {'pass' if reset_passed else 'FAIL'}  {reset['reset_samples']} samples, "
              f"{reset['reset_value_errors']} wrong reset values")
        print(f"{'illegal_state':<20} {'pass' if illegal_passed else 'FAIL'}  states 12 to 15 with lock set, "
              f"{reset['illegal_state_errors']} errors")
        for line in reset_log.splitlines():
            if line.startswith(("unknown output", "reset values", "illegal state")):
                print(f"    {line}")
    for error in errors:
        print(f"Error: {error}", file=sys.stderr)
    if errors:
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
