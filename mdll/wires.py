# ------------------------------------------------------------------
# wires.py  margin moves between two runs' bench logs
# ------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mdll import sheet
from mdll.sheet import SheetError

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "wires_tables.rst"
BENCHES = ("blocks", "loop")
CORNERS = ("tt", "ss", "ff")

# headline figures first, in this order; the other rows of the two benches follow
LEADING = ["blocks.fmin_ghz", "blocks.fmax_ghz", "blocks.overlap_pct", "blocks.beta", "blocks.one_cycle_map",
           "blocks.rmf_gap_codes", "loop.dj_ps", "loop.spur_dbc", "loop.subharmonic_dbc", "loop.subharmonic_fref",
           "blocks.bw_mhz", "blocks.lock_us", "loop.power_mw", "blocks.band_4ghz", "blocks.vctrl_4ghz_v",
           "loop.band", "loop.vctrl_lock_v", "blocks.rmf_period_ps", "loop.rmf_period_ps", "loop.beta",
           "loop.one_cycle_map", "loop.rmf_gap_codes"]

# figures without a row, shown for the lock point and the spectrum
PLAIN = {
    "loop.subharmonic_dbc": ("dBc", "largest subharmonic of the edge-time spectrum"),
    "loop.subharmonic_fref": ("", "offset of that subharmonic, share of the reference frequency"),
    "blocks.band_4ghz": ("", "lock band, blocks bench"),
    "blocks.vctrl_4ghz_v": ("V", "control voltage at lock, blocks bench"),
    "loop.band": ("", "lock band, loop bench"),
    "loop.vctrl_lock_v": ("V", "control voltage at lock, loop bench"),
    "loop.rmf_period_ps": ("ps", "ring period of the ring, mux and flop bench, loop bench's own run"),
    "loop.beta": ("", "realignment factor, loop bench's own run"),
    "loop.one_cycle_map": ("", "one-cycle map, loop bench's own run"),
    "loop.rmf_gap_codes": ("", "flop's flip less the replaced period's zero in trim codes, loop bench's own run"),
}

END_LINE = "bench_wall_s"
NO_RUN = "no run"
NOT_REACHED = "not reached"
NO_FIGURE = "no figure"
WIRE_LINE = re.compile(r"^\s*\.param\s+wire\s*=\s*(\S+)\s*$", re.I | re.M)
CORNER_FOLDER = re.compile(r"^(tt|ss|ff)(?:_.*)?$")


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

class Side:
    """The bench logs of one side of the comparison, from one or more run folders.

    A folder holds spec/<bench>/<corner>[_<parameter>_<value>]/command.log, as signoff writes it,
    with signoff's header or the decks of a run by hand beside it. Every log must have run to its
    end, and the side must hold one wire setting.
    """

    def __init__(self, folders, label, partial=(), unprinted=()):
        self.label = label
        self.partial = set(partial)
        self.unprinted = set(unprinted)
        self.logs = {}
        self.wires = {}
        for folder in map(Path, folders):
            if not folder.is_dir():
                raise SheetError(f"{folder}: no such run folder")
            for log in sorted(folder.glob("spec/*/*/command.log")):
                bench, corner_folder = log.parent.parent.name, log.parent.name
                match = CORNER_FOLDER.match(corner_folder)
                if bench not in BENCHES or not match:
                    continue
                key = (bench, match[1])
                if key in self.logs:
                    raise SheetError(f"{label}: two logs for {bench} at {match[1]}: {self.logs[key].path} and {log}")
                self.logs[key] = sheet.Log(log)
                self.wires[key] = self.read_wire(log.parent)

    @staticmethod
    def read_wire(folder):
        """The wire setting of signoff's header, or of every deck of a run by hand, which carries
        its header inline."""
        header = folder / "header.spice"
        files = [header] if header.is_file() else sorted(folder.glob("*/deck.sp"))
        if not files:
            raise SheetError(f"{folder}: no header.spice and no decks, so the run's wire setting is unknown")
        values = set()
        for path in files:
            found = WIRE_LINE.findall(path.read_text(errors="replace"))
            if len(found) != 1:
                raise SheetError(f"{path}: {len(found)} wire lines, one expected")
            try:
                values.add(float(found[0]))
            except ValueError:
                raise SheetError(f"{path}: wire = {found[0]} is not a number") from None
        if len(values) != 1:
            raise SheetError(f"{folder}: decks at wire settings {sorted(values)}")
        return values.pop()

    def log(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            raise SheetError(f"{self.label}: no {bench} log at {corner}")
        log = self.logs[key]
        if log.get(END_LINE) is None and key not in self.partial:
            raise SheetError(f"{log.path}: no {END_LINE} line, so the bench did not run to its end")
        if log.get(END_LINE) is not None and key in self.partial:
            raise SheetError(f"{log.path}: the bench ran to its end, so it is no partial run")
        return log

    def figure(self, figure, corner):
        """The figure, or NOT_REACHED where a run named partial stopped before printing it."""
        bench, name = figure.split(".", 1)
        value = self.log(bench, corner).get(name)
        if value is None:
            if (bench, corner) in self.partial:
                return NOT_REACHED
            if (bench, corner, name) in self.unprinted:
                return NO_FIGURE
            raise SheetError(f"{self.log(bench, corner).path}: no figure {name}")
        return value

    def wire(self, keys):
        values = {self.wires[key] for key in keys if key in self.wires}
        if len(values) != 1:
            raise SheetError(f"{self.label}: wire settings {sorted(values)} over the compared logs, one expected")
        return values.pop()


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

@dataclass
class Line:
    figure: str
    name: str
    unit: str
    about: str
    row: sheet.Row | None
    base: float | str
    study: float | str

    @property
    def kind(self):
        return "model" if self.figure in sheet.MODEL_FIGURES else "schematic"

    def margins(self):
        if self.row is None or isinstance(self.base, str) or isinstance(self.study, str):
            return None
        return self.row.margin(self.base), self.row.margin(self.study)

    def move(self):
        margins = self.margins()
        return None if margins is None else margins[1] - margins[0]

    def share(self):
        """The move as a share of the first margin, for margins that are clearly open."""
        margins = self.margins()
        if margins is None or margins[0] <= 0:
            return None
        return (margins[1] - margins[0]) / margins[0]


def select_rows(rows, benches):
    """Plain rows of the benches, neither stretch nor run with their own parameters."""
    return [row for row in rows if row.bench in benches and not row.stretch and not row.at]


def ordered_figures(rows, benches):
    figures = [figure for figure in LEADING if figure.split(".")[0] in benches]
    figures += [row.figure for row in rows if row.figure not in figures]
    return list(dict.fromkeys(figures))


def compare(base, study, rows, corner, benches, absent=()):
    """Lines of one corner. A bench in absent gives no figures there; any other gap fails."""
    lines = []
    for figure in ordered_figures(rows, benches):
        bench = figure.split(".")[0]
        rated = [row for row in rows if row.figure == figure and corner in row.corners]
        if figure in PLAIN:
            entries = [(None, figure.split(".")[1], *PLAIN[figure])]
        else:
            entries = [(row, row.name, row.unit, row.about) for row in rated]
        for row, name, unit, about in entries:
            base_value = NO_RUN if (bench, corner, "base") in absent else base.figure(figure, corner)
            study_value = NO_RUN if (bench, corner, "study") in absent else study.figure(figure, corner)
            lines.append(Line(figure, name, unit, about, row, base_value, study_value))
    return lines


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def cell(value):
    return value if isinstance(value, str) else sheet.number(value)


def signed(value):
    return "" if value is None else f"{value:+.3g}"


def corner_table(lines):
    header = ["Row or figure", "Unit", "Limit", "Base", "Study", "Base margin", "Study margin", "Move", "Kind",
              "Description"]
    table = []
    for line in lines:
        margins = line.margins() or (None, None)
        table.append([line.name, line.unit, line.row.limit_text() if line.row else "none",
                      cell(line.base), cell(line.study), signed(margins[0]), signed(margins[1]),
                      signed(line.move()), line.kind, line.about])
    return sheet.simple_table(header, table)


def moves_table(by_corner, count):
    ranked = [(line, corner) for corner, lines in by_corner.items() for line in lines if line.share() is not None]
    ranked.sort(key=lambda pair: -abs(pair[0].share()))
    header = ["Row", "Corner", "Base margin", "Study margin", "Move", "Share of base margin"]
    table = []
    for line, corner in ranked[:count]:
        base_margin, study_margin = line.margins()
        table.append([line.name, corner, f"{base_margin:+.3g} {line.unit}".rstrip(),
                      f"{study_margin:+.3g} {line.unit}".rstrip(), f"{line.move():+.3g}",
                      f"{100 * line.share():+.1f}%"])
    return sheet.simple_table(header, table)


def tables(base, study, rows, corners, benches, first_section, absent=(), count=10):
    keys = [(bench, corner) for bench in benches for corner in corners]
    base_wire = base.wire([key for key in keys if (*key, "base") not in absent])
    study_wire = study.wire([key for key in keys if (*key, "study") not in absent])
    lines = [f".. Generated by mdll/wires.py from {base.label} and {study.label}. Do not edit.", ""]
    lines += partial_note(base, study)
    by_corner = {}
    number = first_section
    for corner in corners:
        by_corner[corner] = compare(base, study, rows, corner, benches, absent)
        lines += sheet.section(f"{number}. Margins at {corner}")
        lines += sheet.paragraph(
            f"The table gives each figure of the {' and '.join(benches)} benches at {corner}.",
            f"Base is {base.label} at wire = {base_wire:g}, and study is {study.label} at wire = {study_wire:g}.",
            "A margin is the distance to the limit, positive inside it, and the move is the study's margin",
            "less the base's, so a negative move is margin lost.")
        lines += corner_table(by_corner[corner]) + [""]
        number += 1
    lines += sheet.section(f"{number}. Largest margin moves")
    lines += sheet.paragraph(
        f"The table ranks the {count} rows whose margin moved most against its base value, over the",
        "corners above. Rows whose base margin is zero (pass or fail figures) are left out of the ranking.")
    lines += moves_table(by_corner, count) + [""]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parse_runs(items, option):
    """side:bench/corner items as (bench, corner, side)."""
    runs = set()
    for item in items:
        match = re.fullmatch(r"(base|study):(\w+)/(\w+)", item)
        if not match or match[2] not in BENCHES or match[3] not in CORNERS:
            raise SheetError(f"{option} {item!r}: give side:bench/corner, for example study:loop/ss")
        runs.add((match[2], match[3], match[1]))
    return runs


def parse_figures(items):
    """side:bench/corner/figure items as ((bench, corner, figure), side)."""
    figures = set()
    for item in items:
        match = re.fullmatch(r"(base|study):(\w+)/(\w+)/(\w+)", item)
        if not match or match[2] not in BENCHES or match[3] not in CORNERS:
            raise SheetError(f"--no-figure {item!r}: give side:bench/corner/figure, for example study:blocks/ff/lock_us")
        figures.add(((match[2], match[3], match[4]), match[1]))
    return figures


def partial_note(base, study):
    """A sentence naming the runs that stopped before their end, if any."""
    lines = []
    named = [f"{bench} at {corner} of {side.label}" for side in (base, study) for bench, corner in sorted(side.partial)]
    if named:
        lines += sheet.paragraph(
            f"These runs stopped before their end, and their figures are those printed before the stop: {', '.join(named)}.",
            "A figure that such a run never reached reads not reached.")
    unprinted = [f"{name} of {bench} at {corner} of {side.label}" for side in (base, study)
                 for bench, corner, name in sorted(side.unprinted)]
    if unprinted:
        lines += sheet.paragraph(f"These figures were not printed by runs that ended: {', '.join(unprinted)}.",
                                 "They read no figure.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.wires")
    parser.add_argument("--base", nargs="+", required=True, help="signoff output folders of the base run")
    parser.add_argument("--study", nargs="+", required=True, help="signoff output folders of the study run")
    parser.add_argument("--base-label", required=True)
    parser.add_argument("--study-label", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--no-run", action="append", default=[], metavar="SIDE:BENCH/CORNER",
                        help="a bench that was not run or failed; its figures read no run")
    parser.add_argument("--partial", action="append", default=[], metavar="SIDE:BENCH/CORNER",
                        help="a bench that stopped before its end; figures it never printed read not reached")
    parser.add_argument("--no-figure", action="append", default=[], metavar="SIDE:BENCH/CORNER/FIGURE",
                        help="a figure that a finished bench did not print; it reads no figure")
    parser.add_argument("--first-section", type=int, default=1)
    parser.add_argument("--config", default=str(sheet.CONFIG))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        corners = args.corners.split(",")
        benches = args.benches.split(",")
        unknown = sorted(set(corners) - set(CORNERS)) + sorted(set(benches) - set(BENCHES))
        if unknown:
            raise SheetError(f"unknown corners or benches: {', '.join(unknown)}")
        _, rows = sheet.read_rows(args.config)
        partial = parse_runs(args.partial, "--partial")
        unprinted = parse_figures(args.no_figure)
        sides = [Side(folders, label, {(bench, corner) for bench, corner, side in partial if side == name},
                      {key for key, side in unprinted if side == name})
                 for folders, label, name in ((args.base, args.base_label, "base"),
                                              (args.study, args.study_label, "study"))]
        text = tables(*sides, select_rows(rows, benches), corners, benches, args.first_section,
                      parse_runs(args.no_run, "--no-run"))
    except (SheetError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wires: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
