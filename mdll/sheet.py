# ------------------------------------------------------------------
# sheet.py  datasheet tables from a sign-off run
# ------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "mdll.toml"
OUTPUT = ROOT / "doc" / "datasheet_tables.rst"

F_REF_MHZ = 250
RATIOS = tuple(range(12, 21))
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# ASAP7 fin pitch and contacted gate pitch, the same pitches the netlists' junction areas use
FIN_PITCH_NM = 27
GATE_PITCH_NM = 54
GATE_LENGTH_NM = 20
SITE_UM2 = FIN_PITCH_NM * GATE_PITCH_NM * 1e-6

MODEL_FIGURES = {"blocks.bw_mhz", "blocks.lock_us", "blocks.rj_ps", "blocks.bw_ratio_min_mhz",
                 "blocks.bw_ratio_max_mhz", "blocks.dj_ratio_max_ps", "blocks.lock_us_ratio_max",
                 "acquire.acquire_model_gap_cycles"}
KIND_BY_BENCH = {"blocks": "schematic", "loop": "schematic", "ring_top": "schematic", "mismatch": "model", "logic": "RTL",
                 "flow": "routed", "acquire": "schematic", "window": "schematic",
                 "balance": "schematic"}

# The counter's start and done each pass one register between sequencer and counter, which
# no constant names, so a count window takes its open cycles plus settle, drain and these two.
HANDSHAKE_CYCLES = 2

NAME_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
LOCALPARAM = re.compile(r"localparam\s+logic\s*\[(\d+):0\]\s+(\w+)\s*=\s*\d+'d(\d+)\s*;")


class SheetError(ValueError):
    pass


# ------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    corners: tuple
    stretch: bool
    at: tuple = ()

    def where(self, corner):
        """The corner as the sign-off names it, with the row's own parameters after it."""
        return " ".join([corner, *(f"{key}={value}" for key, value in self.at)])

    def folder(self, corner):
        return "_".join([corner, *(f"{key}_{value}" for key, value in self.at)])

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def kind(self):
        if self.figure in MODEL_FIGURES:
            return "model"
        if self.bench not in KIND_BY_BENCH:
            raise SheetError(f"row {self.name}: unknown bench {self.bench!r}")
        return KIND_BY_BENCH[self.bench]

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        if self.low is not None:
            return f"at least {number(self.low)}"
        return f"at most {number(self.high)}"

    def margin(self, value):
        """Distance to the limit, positive inside it. A two-sided row takes the nearer side."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


def read_rows(config=CONFIG):
    """Corner names and rows, the included limits first and then the configuration's own."""
    config = Path(config)
    if not config.is_file():
        raise SheetError(f"{config}: no such configuration")
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    tables = []
    if "include" in own:
        included = ROOT / own["include"]
        if not included.is_file():
            raise SheetError(f"{config}: included file {own['include']} not found")
        with open(included, "rb") as handle:
            tables.append(tomllib.load(handle))
    tables.append(own)

    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise SheetError(f"{config}: no corners")
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            missing = {"name", "figure", "about"} - set(spec)
            if missing or ("min" not in spec and "max" not in spec):
                raise SheetError(f"{config}: row {spec.get('name', '?')} lacks {sorted(missing) or 'a limit'}")
            unknown = set(spec.get("corners", [])) - set(corners)
            if unknown:
                raise SheetError(f"row {spec['name']}: unknown corners {sorted(unknown)}")
            rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec["about"],
                            spec.get("min"), spec.get("max"), tuple(spec.get("corners", corners)),
                            bool(spec.get("stretch", False)), tuple(sorted(spec.get("at", {}).items()))))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise SheetError(f"{config}: a row name appears twice")
    return corners, rows


def stretch_beside(rows):
    """Each stretch row straight after the plain row of the same figure."""
    plain = [row for row in rows if not row.stretch]
    stretch = [row for row in rows if row.stretch]
    ordered = []
    for row in plain:
        ordered.append(row)
        ordered += [extra for extra in stretch if extra.figure == row.figure and extra not in ordered]
    ordered += [extra for extra in stretch if extra not in ordered]
    return ordered


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def read_values(path):
    """values.csv as {(row, corner): (value, unit, netlist)}. Anything out of shape is an error."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise SheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise SheetError(f"{path} line {index}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, corner, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path} line {index}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path} line {index}: value {text!r} is not finite")
        if (row, corner) in values:
            raise SheetError(f"{path} line {index}: {row} at {corner} given twice")
        values[(row, corner)] = (value, unit, netlist)
    if not values:
        raise SheetError(f"{path}: no rows")
    return values


class Log:
    """The 'name = value' lines of one bench's command.log. Prose lines are passed over."""

    def __init__(self, path):
        self.path = Path(path)
        self.entries = {}
        for line in self.path.read_text(errors="replace").split("\n"):
            match = NAME_LINE.match(line)
            if match:
                self.entries.setdefault(match.group(1), []).append(match.group(2))

    def get(self, name):
        """The figure, None when never printed. A value that is no number, or two that differ, fail."""
        texts = self.entries.get(name)
        if texts is None:
            return None
        try:
            values = {float(text) for text in texts}
        except ValueError:
            raise SheetError(f"{self.path}: {name} = {texts[0]} is not a number") from None
        if len(values) > 1:
            raise SheetError(f"{self.path}: {name} printed with different values {sorted(values)}")
        value = values.pop()
        if not math.isfinite(value):
            raise SheetError(f"{self.path}: {name} = {texts[0]} is not finite")
        return value

    def names(self):
        return list(self.entries)


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise SheetError(f"{self.folder}: no such run folder")
        self.values = read_values(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        if not report.is_file():
            raise SheetError(f"{report}: no such file")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise SheetError(f"{report}: {error}") from None
        self.logs = {}

    def log(self, bench, corner):
        """The bench's log at the corner, or None. A bench without corners logs under tt. A
        corner with parameters is named as its folder (ss_wire_2)."""
        key = (bench, corner)
        if key not in self.logs:
            candidates = [self.folder / "spec" / bench / corner / "command.log"]
            if corner == "tt":
                candidates.append(self.folder / "spec" / bench / "command.log")
            found = [path for path in candidates if path.is_file()]
            self.logs[key] = Log(found[0]) if found else None
        return self.logs[key]

    def figure(self, bench, name, corner):
        log = self.log(bench, corner)
        return log.get(name) if log else None

    def row_figure(self, row, corner):
        """(value, source, netlist) of a row at a corner, or None. values.csv comes first and the
        bench log fills in where the sign-off kept no value for the row."""
        from_log = self.figure(row.bench, row.figure.split(".", 1)[1], row.folder(corner))
        where = row.where(corner)
        if (row.name, where) in self.values:
            value, unit, netlist = self.values[(row.name, where)]
            if unit != row.unit:
                raise SheetError(f"values.csv: {row.name} in {unit!r}, the row is in {row.unit!r}")
            if from_log is not None and not math.isclose(value, from_log, rel_tol=1e-3, abs_tol=1e-9):
                raise SheetError(f"{row.name} at {corner}: values.csv gives {value}, the log {from_log}")
            return value, "values", netlist
        if from_log is not None:
            return from_log, "log", ""
        return None


# ------------------------------------------------------------------
# Fin counts
# ------------------------------------------------------------------

def read_subcircuits(paths):
    """{name: (devices, instances)} with devices as (nfin, gate sites) and instances as names."""
    circuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().split("\n"):
            text = raw.split("$", 1)[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.startswith("*"):
                lines.append(text)
        current = None
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise SheetError(f"{path}: .subckt {fields[1]} inside {current}")
                current = fields[1].lower()
                if current in circuits:
                    raise SheetError(f"{path}: subcircuit {current} defined twice")
                circuits[current] = ([], [])
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head.startswith("n"):
                circuits[current][0].append(device_size(path, fields))
            elif head.startswith("x"):
                names = [field for field in fields[1:] if "=" not in field]
                circuits[current][1].append(names[-1].lower())
    return circuits


def device_size(path, fields):
    parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    try:
        fins = int(parameters["nfin"])
        length = float(parameters["l"].rstrip("n"))
    except (KeyError, ValueError):
        raise SheetError(f"{path}: device {fields[0]} has no plain nfin= and l= in nm") from None
    sites = length / GATE_LENGTH_NM
    if fins < 1 or sites < 1 or abs(sites - round(sites)) > 1e-6 or not parameters["l"].endswith("n"):
        raise SheetError(f"{path}: device {fields[0]} nfin={fins} l={parameters['l']} does not fit the grid")
    return fins, round(sites)


def block_size(circuits, name, seen=()):
    """(devices, fins, fin-gate sites) of a subcircuit with everything under it."""
    if name not in circuits:
        raise SheetError(f"subcircuit {name} is not defined")
    if name in seen:
        raise SheetError(f"subcircuit {name} instantiates itself")
    devices, instances = circuits[name]
    count = len(devices)
    fins = sum(nfin for nfin, _ in devices)
    sites = sum(nfin * gates for nfin, gates in devices)
    for child in instances:
        more = block_size(circuits, child, seen + (name,))
        count, fins, sites = count + more[0], fins + more[1], sites + more[2]
    return count, fins, sites


def read_top(circuit_folder, top="mdll"):
    circuits = read_subcircuits(sorted(Path(circuit_folder).glob("*.spice")))
    if top not in circuits:
        raise SheetError(f"{circuit_folder}: no subcircuit {top}")
    return circuits


def area_rows(circuit_folder, top="mdll"):
    """One row a block instance of the top, then the total."""
    circuits = read_top(circuit_folder, top)
    rows = []
    for child in circuits[top][1]:
        count, fins, sites = block_size(circuits, child)
        rows.append((child, count, fins, sites * SITE_UM2))
    count, fins, sites = block_size(circuits, top)
    rows.append(("total", count, fins, sites * SITE_UM2))
    return rows


# ------------------------------------------------------------------
# Sequencer lengths
# ------------------------------------------------------------------

def read_localparams(path):
    """{name: (value, width)} of the module's sized localparams."""
    return {name: (int(value), int(top) + 1) for top, name, value in LOCALPARAM.findall(Path(path).read_text())}


def sequence_steps(rtl_folder):
    """(step, cycles, make-up) of a cold start to lock, from the RTL's constants."""
    rtl_folder = Path(rtl_folder)
    sequencer = read_localparams(rtl_folder / "mdll_sequencer.sv")
    counter = read_localparams(rtl_folder / "mdll_counter.sv")
    registers = read_localparams(rtl_folder / "mdll_regs.sv")
    wanted = {"BIAS_LAST", "PRESET_LAST", "RELEASE_LAST", "ACQUIRE_LAST", "VOTE_LAST", "TRACK_LAST", "TOP_BAND",
              "MID_CODE"}
    missing = sorted(wanted - set(sequencer)) + sorted({"SETTLE_LAST", "DRAIN_LAST", "SHORT_LAST",
                                                         "LONG_LAST"} - set(counter))
    missing += sorted({"PERIOD_RESET"} - set(registers))
    if missing:
        raise SheetError(f"{rtl_folder}: constants not found: {', '.join(missing)}")

    overhead = counter["SETTLE_LAST"][0] + 1 + counter["DRAIN_LAST"][0] + 1 + HANDSHAKE_CYCLES
    short = counter["SHORT_LAST"][0] + 1
    long = counter["LONG_LAST"][0] + 1
    band_bits = sequencer["TOP_BAND"][1]
    trim_bits = sequencer["MID_CODE"][1]
    vote = sequencer["VOTE_LAST"][0] + 1
    preset = sequencer["PRESET_LAST"][0] + 1
    release = sequencer["RELEASE_LAST"][0] + 1
    period = registers["PERIOD_RESET"][0]
    acquire_most = sequencer["ACQUIRE_LAST"][0] + 1
    return [
        ("bias start-up", sequencer["BIAS_LAST"][0] + 1, "fixed"),
        ("band search", band_bits * (short + overhead), f"{band_bits} windows of {short} plus {overhead}"),
        ("neighbour count", 2 * (long + overhead), f"2 windows of {long} plus {overhead}"),
        ("phase release", release, f"preset {preset}, wait {release - preset}"),
        ("acquisition", 2 * period, f"at least 2 bursts of {period}, at most {acquire_most}"),
        ("pull-in and lock detection", 2 * (short + overhead), f"at least 2 windows of {short} plus {overhead}"),
        ("offset trim", 2 * trim_bits * vote, f"2 passes of {trim_bits} bits of {vote}"),
    ], sequencer["TRACK_LAST"][0] + 1


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def simple_table(header, rows):
    """An RST simple table. The last column may run past its rule."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]


def section(title, level="="):
    return [title, level * len(title), ""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100) + [""]


def rows_section(run, corners, rows):
    unknown = sorted({name for name, _ in run.values} - {row.name for row in rows})
    if unknown:
        raise SheetError(f"values.csv has rows the configuration lacks: {', '.join(unknown)}")
    wheres = {row.where(corner) for row in rows for corner in row.corners}
    strange = sorted({where for _, where in run.values} - wheres - set(corners))
    if strange:
        raise SheetError(f"values.csv has corners the configuration lacks: {', '.join(strange)}")
    header = ["Row", "Unit", "Limit", *corners, "Least margin", "Kind", "Description"]
    table = []
    from_log = False
    for row in stretch_beside(rows):
        cells, margins = [], []
        kinds = set()
        for corner in corners:
            if corner not in row.corners:
                cells.append("not rated")
                continue
            found = run.row_figure(row, corner)
            if found is None:
                cells.append("no figure")
                continue
            value, source, netlist = found
            cells.append(" ".join([number(value), *(f"({key}={setting})" for key, setting in row.at),
                                   *(["(log)"] if source == "log" else [])]))
            from_log |= source == "log"
            margins.append((row.margin(value), corner))
            kinds.add("extracted" if row.kind == "schematic" and netlist == "extracted" else row.kind)
        least = min(margins, key=lambda pair: (pair[0], corners.index(pair[1]))) if margins else None
        margin = f"{least[0]:+.4g} at {least[1]}" if least else "none"
        name = row.name + (" (stretch)" if row.stretch else "")
        kind = " and ".join(sorted(kinds)) if kinds else row.kind
        table.append([name, row.unit, row.limit_text(), *cells, margin, kind, row.about])

    lines = section("4. Specification rows")
    lines += paragraph(
        "The table gives every row of the specification with its figure at each corner, its limit and",
        "its least margin over the corners that have a figure. A positive margin lies inside the limit.",
        "A stretch row follows the row it tightens and gates nothing. A row that is rated at a corner",
        "but has no figure there says no figure, and a corner the row is not rated at says not rated.",
        "Block and loop figures come from schematic simulation. The loop bandwidth, the lock time, the",
        "random-jitter estimate and the mismatch bench's trim and jitter are model figures, taken from",
        "the model with parameters fitted to the schematic benches at the same corner.")
    if from_log:
        lines += paragraph(
            "A figure marked (log) was printed by its bench but is not in the sign-off's values.csv,",
            "so it is read from the bench's command.log.")
    return lines + simple_table(header, table) + [""] + ratio_table(run, corners)


def ratio_table(run, corners):
    """Bandwidth and DJ by ratio, from the blocks bench at each corner."""
    def cell(name, corner):
        value = run.figure("blocks", name, corner)
        return number(value) if value is not None else "no figure"

    table = [[n, *[cell(f"bw_mhz_n{n}", corner) for corner in corners],
              *[cell(f"dj_ps_n{n}", corner) for corner in corners]] for n in RATIOS]
    lines = paragraph(
        "The rows at every ratio take the worst of the figures below, which the blocks bench gives",
        "for every integer N from 12 to 20 at each corner (model). Each ratio uses the band and trim",
        "code that the logic's cold start ended on, with the bare ring's curve inside the control",
        "window scaled onto the in-situ ring. The DJ is the realignment factor times the",
        "replaced edge's settled error after trim. It leaves out the control voltage's ripple and",
        "any move of the realignment, the zero, the flip and the pump's balance away from the N = 16",
        "lock point, where they are measured.")
    header = ["N", *[f"BW {corner} (MHz)" for corner in corners], *[f"DJ {corner} (ps)" for corner in corners]]
    return lines + simple_table(header, table) + [""]


def area_section(run, circuit_folder):
    table = [[name, count, fins, f"{area:.2f}"] for name, count, fins, area in area_rows(circuit_folder)]
    lines = section("5. Area")
    lines += paragraph(
        "No layout of the analog blocks is drawn, so their area is given by fin count. The footprint",
        f"counts each fin once for each {GATE_LENGTH_NM} nm of gate length, at {FIN_PITCH_NM} nm fin pitch",
        f"by {GATE_PITCH_NM} nm gate pitch ({SITE_UM2:.6f} um2 a site). It leaves out wells, taps,",
        "diffusion breaks and routing, so it is a lower bound and not a layout area. The counts are",
        "summed from the netlists in circuits/ when the table was made.")
    lines += simple_table(["Block", "Devices", "Fins", "Footprint (um2)"], table) + [""]

    area = run.figure("flow", "area_um2", "tt")
    cells = run.figure("flow", "cell_count", "tt")
    if area is None or cells is None:
        lines += paragraph("The logic's area is not in this run, because the flow bench printed no",
                           "area_um2 and cell_count.")
    else:
        lines += paragraph(f"The routed logic takes {number(area)} um2 in {int(cells)} standard cells",
                           "(flow bench, routed).")
    return lines


def power_section(run, blocks):
    log = run.log("blocks", "tt")
    printed = {}
    if log:
        for name in log.names():
            match = re.fullmatch(r"(\w+?)_power_(uw|mw)", name)
            if match:
                block, unit = match.groups()
                printed[block] = log.get(name) * (1000 if unit == "mw" else 1)
    order = [block for block in blocks if block in printed] + sorted(set(printed) - set(blocks))
    table = [[block, number(printed[block]), "block bench"] for block in order]
    total = run.figure("loop", "power_mw", "tt")
    lines = section("6. Power")
    lines += paragraph(
        "The table gives supply power at tt from the schematic benches. Each block bench loads its",
        "block with its next stage at its own operating point, so the block figures need not add up to",
        "the loop figure, which is the whole IP locked at 4.0 GHz with N = 16 and the output buffer's",
        "20 fF load.")
    if total is not None:
        table.append(["whole IP, locked", number(total * 1000), "loop bench"])
    else:
        table.append(["whole IP, locked", "no figure", "loop bench"])
    lines += simple_table(["Block", "Power (uW)", "Source"], table) + [""]
    silent = [block for block in blocks if block not in printed]
    if silent:
        listed = ", ".join(silent[:-1]) + " and " + silent[-1] if len(silent) > 1 else silent[0]
        lines += paragraph(f"The run printed no power of its own for {listed}.")
    return lines


def timing_section(run, corners, rtl_folder):
    steps, track = sequence_steps(rtl_folder)
    cycle_us = 1 / F_REF_MHZ
    lines = section("7. Start-up timing")
    lines += paragraph(
        "The lock time is the cold start from the enable write to lock, simulated by running the",
        "logic's RTL against the model fitted at each corner (model). The table gives it in us at",
        "each ratio N. A ratio or corner without a figure was not measured or did not lock in the run.")
    table = []
    for corner in corners:
        cells = []
        for n in RATIOS:
            value = run.figure("blocks", f"lock_us_n{n}", corner)
            cells.append(number(value) if value is not None else "no figure")
        table.append([corner, *cells])
    lines += simple_table(["Corner", *[str(n) for n in RATIOS]], table) + [""]

    total = sum(cycles for _, cycles, _ in steps)
    lines += paragraph(
        "The sequence steps take the reference cycles below, from the constants of the sequencer and",
        f"the counter at {F_REF_MHZ} MHz. They do not depend on N or corner, except that acquisition",
        "hands over after as many bursts as the start needs and pull-in runs more count windows when",
        "the first two disagree.")
    rows = [[step, cycles, f"{cycles * cycle_us:.3f}", make_up] for step, cycles, make_up in steps]
    rows.append(["total to lock", total, f"{total * cycle_us:.3f}", "at least, from the enable write"])
    rows.append(["tracking step", track, f"{track * cycle_us:.3f}", "one code a step after lock"])
    lines += simple_table(["Step", "Cycles", "Time (us)", "Make-up"], rows) + [""]
    return lines


def tables(run_folder, config=CONFIG, circuit_folder=ROOT / "circuits", rtl_folder=ROOT / "rtl", label=None):
    run = Run(run_folder)
    corners, rows = read_rows(config)
    report = run.report
    name = label or str(Path(run_folder))
    lines = [f".. Generated by mdll/sheet.py from {name}. Do not edit.", "",
             f".. |run| replace:: {name}", ""]
    lines += paragraph(f"The figures in sections 4 to 7 come from {name}",
                       f"(signoff {report.get('version', 'unknown')}, verdict {report.get('verdict', 'unknown')}).")
    lines += rows_section(run, corners, rows)
    lines += area_section(run, circuit_folder)
    lines += power_section(run, read_top(circuit_folder)["mdll"][1])
    lines += timing_section(run, corners, rtl_folder)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.sheet")
    parser.add_argument("run", help="sign-off output folder, for example build/signoff/mdll")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--label", help="name of the run in the tables, by default its folder")
    args = parser.parse_args(argv)
    try:
        text = tables(args.run, args.config, label=args.label)
    except (SheetError, OSError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"sheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
