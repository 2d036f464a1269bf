# ------------------------------------------------------------------
# spice.py  ngspice runs with the corner's header and cells
# ------------------------------------------------------------------
"""Build a deck from the corner header, the cell netlist and a bench body, run it, read its figures.

Under signoff the header and the netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand
they are made here from the locked corner table and circuits/*.spice, in the same form.

Every bench runs each of its decks itself, in a folder of its own, and prints the deck's CPU time.
No deck's outputs are kept for another bench or another run. A run has no limit in seconds: the
decks' own stop times bound it, and signoff's bench time-out ends a bench that runs past them.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
CELLS = ["refrx", "ring", "bias", "div23", "retime", "pfd", "cp", "saff", "outbuf"]
LEVELS = ["divider", "mdll"]
CONDITIONS = {"temp", "vdd", "rfactor", "cfactor", "wire"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
FATAL = re.compile(r"(?i)simulation\(s\) aborted|timestep too small|^\s*error\b(?!\s*=)|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------

def corner_table():
    with open(LIMITS, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["corner"]}


def current_corner():
    """The corner that signoff set in the environment, else $MDLL_CORNER, else tt.

    By hand, $MDLL_AT moves the corner's conditions as signoff's --at does ("temp=-40 vdd=0.665").
    """
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MDLL_CORNER", "tt")
    row = dict(corner_table()[name])
    if "SIGNOFF_VDD" in os.environ and os.environ.get("MDLL_AT"):
        raise ValueError("MDLL_AT is for runs by hand; under signoff use its --at")
    if "SIGNOFF_VDD" in os.environ:
        row["vdd"] = float(os.environ["SIGNOFF_VDD"])
        row["temp"] = float(os.environ["SIGNOFF_TEMP"])
        row["process"] = os.environ["SIGNOFF_PROCESS"]
        row["params"] = {key: float(os.environ.get(f"SIGNOFF_{key.upper()}", value))
                         for key, value in row["params"].items()}
    elif os.environ.get("MDLL_AT"):
        row = moved(row, parse_at(os.environ["MDLL_AT"]))
    return row


def parse_at(text):
    """Conditions from 'name=value' words, with spaces or commas between them."""
    moves = {}
    for word in re.split(r"[\s,]+", text.strip()):
        key, _, value = word.partition("=")
        if key not in CONDITIONS or not re.fullmatch(NUMBER, value):
            raise ValueError(f"condition {word!r} is not one of {sorted(CONDITIONS)} set to a number")
        if key in moves:
            raise ValueError(f"condition {key} set twice in {text!r}")
        moves[key] = float(value)
    return moves


def moved(corner, moves):
    """The corner with some of its conditions moved."""
    row = dict(corner) | {"params": dict(corner["params"])}
    for key, value in moves.items():
        if key in ("temp", "vdd"):
            row[key] = value
        else:
            row["params"][key] = value
    return row


def own_header(corner, at=None):
    """The same lines as signoff's header, for runs by hand."""
    params = dict(corner["params"]) | (at or {})
    temp = params.pop("temp", corner["temp"])
    vdd = params.pop("vdd", corner["vdd"])
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {kit}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def own_netlist():
    return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS
                     if (ROOT / "circuits" / f"{cell}.spice").exists())


def levels():
    """The joining levels, which signoff never lists as cells."""
    return "\n".join(f".include {ROOT / 'circuits' / (name + '.spice')}" for name in LEVELS
                     if (ROOT / "circuits" / f"{name}.spice").exists())


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_folder(name):
    # absolute, since a deck runs in its own folder and includes files of its bench's folder
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / current_corner()["name"])).resolve()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _environment(folder):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        kit = environment.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {kit}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def compose(body, at=None):
    """Header, cells and levels ahead of the bench body. A changed condition needs the own header.

    Entries of at that are no corner condition become .param lines at the end, where they win.
    """
    at = at or {}
    deck_params = {key: value for key, value in at.items() if key not in CONDITIONS}
    at = {key: value for key, value in at.items() if key in CONDITIONS}
    if deck_params:
        lines = body.rstrip().split("\n")
        end = [line for line in lines if line.strip().lower() == ".end"]
        lines = [line for line in lines if line.strip().lower() != ".end"]
        body = "\n".join(lines + [f".param {key}={value}" for key, value in deck_params.items()] + end) + "\n"
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    corner = current_corner()
    if header_path and not at:
        header = f".include {header_path}\n"
    else:
        header = own_header(corner, at)
    netlist = f".include {netlist_path}\n" if netlist_path else own_netlist() + "\n"
    return header + netlist + levels() + "\n" + body


def run(name, body, at=None):
    """Run one deck in its own folder. Returns (figures, log text, folder). Fails on any error."""
    folder = run_folder(name)
    lines = body.split("\n")
    deck = lines[0] + "\n" + compose("\n".join(lines[1:]), at)
    (folder / "deck.sp").write_text(deck)
    return _run_here(name, folder)


def _run_here(name, folder):
    # the CPU time is this ngspice's own: os.times() would also count decks that end meanwhile
    # stdout and stderr go to files of their own, since ngspice's notes on stderr would land
    # in the middle of an echoed line
    log, notes = folder / "run.log", folder / "notes.log"
    with open(log, "w") as handle, open(notes, "w") as note_handle:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=_environment(folder),
                                   stdout=handle, stderr=note_handle)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text() + notes.read_text()
    log.write_text(text)
    notes.unlink()
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_s = {cpu:.1f}", flush=True)
    fatal = [line for line in text.split("\n") if FATAL.search(line) and not FAILED.match(line)]
    if process.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed ({process.returncode}): {fatal[:2]} see {folder}/run.log")
    return figures(text), text, folder


def figures(text):
    """Every 'name = number' line of a log, the last one of each name."""
    values = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def failed_measures(text):
    return [a or b for a, b in (m.groups() for m in map(FAILED.match, text.split("\n")) if m)]


def require(values, names, text, deck):
    """Every named figure must be there and not a failed measure."""
    missing = [name for name in names if name.lower() not in values or name.lower() in failed_measures(text)]
    if missing:
        raise SimulationError(f"{deck}: no figure for {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def main():
    deck = Path(sys.argv[1])
    at = dict(item.split("=") for item in sys.argv[2:])
    at = {key: float(value) for key, value in at.items()}
    values, text, folder = run(deck.stem, deck.read_text(), at or None)
    for key, value in values.items():
        print(f"{key} = {value:g}")
    failed = failed_measures(text)
    if failed:
        print(f"failed measures: {' '.join(failed)}")


if __name__ == "__main__":
    main()
