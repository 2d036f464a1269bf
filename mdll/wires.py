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
BENCHES = ("blocks", "loop", "acquire", "mismatch")
CORNERS = ("tt", "ss", "ff")

# the mismatch bench draws its seeds at tt and ss alone, as its rows do
BENCH_CORNERS = {"mismatch": ("tt", "ss")}

# The acquire and mismatch benches print no wall time, so the figure each prints last marks its end.
END_LINES = {"blocks": "bench_wall_s", "loop": "bench_wall_s", "acquire": "acquire_model_gap_cycles",
             "mismatch": "dj_ps"}

# The study's figures, in this order, which each corner's table must hold where the bench runs.
# The lock point, the starts and the other rows of the benches follow in a second table.
STUDY = ["blocks.fmin_ghz", "blocks.fmax_ghz", "blocks.overlap_pct", "blocks.beta", "blocks.one_cycle_map",
         "blocks.rmf_gap_codes", "blocks.retime_lead_n12", "blocks.retime_lead_n20", "blocks.retime_lag_n12",
         "blocks.retime_lag_n20", "blocks.cp_balance_move_ps", "blocks.cp_balance_move_5ghz_ps", "loop.dj_ps",
         "loop.spur_dbc", "loop.subharmonic_dbc", "loop.subharmonic_fref", "blocks.bw_mhz", "blocks.bw_ratio_min_mhz",
         "blocks.bw_ratio_max_mhz", "blocks.residual_worst_pct", "acquire.acquire_handover_cycle",
         "acquire.acquire_model_gap_cycles", "acquire.acquire_pumped_right_way",
         "acquire.acquire_first_injected_in_window", "blocks.lock_us", "blocks.lock_us_ratio_max", "loop.power_mw",
         "mismatch.trim_margin_lsb", "mismatch.dj_ps"]
LEADING = STUDY + [
    "blocks.band_4ghz", "blocks.vctrl_4ghz_v", "loop.band", "loop.vctrl_lock_v", "blocks.rmf_period_ps",
    "loop.rmf_period_ps", "loop.beta", "loop.one_cycle_map", "loop.rmf_gap_codes", "acquire.acquire_n",
    "acquire.acquire_band", "acquire.acquire_residual_pct", "acquire.acquire_worst_error_ps",
    "acquire.acquire_first_injected_error_ps", "acquire.acquire_injected_flags",
    "acquire.acquire_model_handover_cycle", "mismatch.band", "mismatch.vctrl_v", "mismatch.worst_margin_seed",
    "mismatch.worst_dj_seed"]

# figures without a row, shown for the lock point, the spectrum and the starts
PLAIN = {
    "loop.subharmonic_dbc": ("dBc", "largest subharmonic of the edge-time spectrum"),
    "loop.subharmonic_fref": ("", "offset of that subharmonic, share of the reference frequency"),
    "blocks.lock_us_ratio_max": ("us", "longest cold start to lock over N = 12 to 20 (model)"),
    "blocks.band_4ghz": ("", "lock band, blocks bench"),
    "blocks.vctrl_4ghz_v": ("V", "control voltage at lock, blocks bench"),
    "loop.band": ("", "lock band, loop bench"),
    "loop.vctrl_lock_v": ("V", "control voltage at lock, loop bench"),
    "loop.rmf_period_ps": ("ps", "ring period of the ring, mux and flop bench, loop bench's own run"),
    "loop.beta": ("", "realignment factor, loop bench's own run"),
    "loop.one_cycle_map": ("", "one-cycle map, loop bench's own run"),
    "loop.rmf_gap_codes": ("", "flop's flip less the replaced period's zero in trim codes, loop bench's own run"),
    "acquire.acquire_n": ("", "ratio of the worst residual, the acquire bench's start on its fit (model)"),
    "acquire.acquire_band": ("", "band that the search keeps at that ratio (model)"),
    "acquire.acquire_residual_pct": ("%", "residual of that band at the preset (model)"),
    "acquire.acquire_worst_error_ps": ("ps", "largest error of a pumped cycle"),
    "acquire.acquire_first_injected_error_ps": ("ps", "error of the first injected cycle"),
    "acquire.acquire_injected_flags": ("", "flagged cycles among the first four injected cycles"),
    "acquire.acquire_model_handover_cycle": ("", "cycle model's hand-over cycle from the same start (model)"),
    "mismatch.band": ("", "band of the seeds' runs, from the bench's fit (model)"),
    "mismatch.vctrl_v": ("V", "control voltage of the seeds' runs, from the bench's fit (model)"),
    "mismatch.worst_margin_seed": ("", "seed with the least trim margin"),
    "mismatch.worst_dj_seed": ("", "seed with the largest deterministic jitter"),
}

# Figures the fit or the model makes beyond the datasheet's model rows. The search's residual is
# the fit's period at the preset on the band that the logic's search keeps.
MODEL_FIGURES = sheet.MODEL_FIGURES | {"blocks.residual_worst_pct", "acquire.acquire_n", "acquire.acquire_band",
                                       "acquire.acquire_residual_pct", "acquire.acquire_model_handover_cycle"}

NO_RUN = "no run"
NOT_REACHED = "not reached"
NO_FIGURE = "no figure"
NO_LIMIT = "none"
NOT_RATED = "not rated"
WIRE_LINE = re.compile(r"^\s*\.param\s+wire\s*=\s*(\S+)\s*$", re.I | re.M)
CORNER_FOLDER = re.compile(r"^(tt|ss|ff)(?:_.*)?$")


def bench_corners(bench):
    return BENCH_CORNERS.get(bench, CORNERS)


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
        end = END_LINES[bench]
        if log.get(end) is None and key not in self.partial:
            raise SheetError(f"{log.path}: no {end} line, so the bench did not run to its end")
        if log.get(end) is not None and key in self.partial:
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
    limit: str
    row: sheet.Row | None
    base: float | str
    study: float | str

    @property
    def kind(self):
        return "model" if self.figure in MODEL_FIGURES else sheet.KIND_BY_BENCH[self.figure.split(".")[0]]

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


def ordered_figures(rows, benches, figures=STUDY):
    order = list(figures) + [figure for figure in LEADING if figure not in figures] + [row.figure for row in rows]
    return [figure for figure in dict.fromkeys(order) if figure.split(".")[0] in benches]


def entries(figure, rows, corner, figures=STUDY):
    """(row, name, unit, description, limit) of each line a figure gives at the corner. A figure of
    the study that no row rates there comes with no limit, described as its rows elsewhere."""
    rated = [row for row in rows if row.figure == figure and corner in row.corners]
    if rated:
        return [(row, row.name, row.unit, row.about, row.limit_text()) for row in rated]
    if figure in PLAIN:
        return [(None, figure, *PLAIN[figure], NO_LIMIT)]
    elsewhere = [row for row in rows if row.figure == figure]
    if figure in figures and elsewhere:
        return [(None, figure, elsewhere[0].unit, elsewhere[0].about, f"{NOT_RATED} at {corner}")]
    return []


def present_benches(benches, corner):
    return [bench for bench in benches if corner in bench_corners(bench)]


def uncovered(rows, corner, benches, figures=STUDY):
    """Figures of the study that neither a row nor a description puts in the corner's table."""
    present = present_benches(benches, corner)
    return [figure for figure in figures
            if figure.split(".")[0] in present and not entries(figure, rows, corner, figures)]


def compare(base, study, rows, corner, benches, absent=(), figures=STUDY):
    """Lines of one corner. A bench in absent gives no figures there; any other gap fails, and so
    does a figure of the study that the table would leave out."""
    present = present_benches(benches, corner)
    stray = [row.name for row in rows if row.bench in benches and row.bench not in present and corner in row.corners]
    if stray:
        raise SheetError(f"{corner}: rows {', '.join(stray)} are rated where their bench does not run")
    missing = uncovered(rows, corner, benches, figures)
    if missing:
        raise SheetError(f"{corner}: no row and no description for {', '.join(missing)}")
    lines = []
    for figure in ordered_figures(rows, present, figures):
        bench = figure.split(".")[0]
        for row, name, unit, about, limit in entries(figure, rows, corner, figures):
            base_value = NO_RUN if (bench, corner, "base") in absent else base.figure(figure, corner)
            study_value = NO_RUN if (bench, corner, "study") in absent else study.figure(figure, corner)
            lines.append(Line(figure, name, unit, about, limit, row, base_value, study_value))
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
        table.append([line.name, line.unit, line.limit,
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


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def misses_table(by_corner):
    """Rows outside their limit on either side, pass or fail rows included."""
    header = ["Row", "Corner", "Limit", "Base", "Study", "Base margin", "Study margin"]
    table = []
    for corner, lines in by_corner.items():
        for line in lines:
            margins = line.margins()
            if margins is not None and min(margins) < 0:
                table.append([line.name, corner, line.limit, cell(line.base), cell(line.study),
                              signed(margins[0]), signed(margins[1])])
    return sheet.simple_table(header, table) if table else []


def tables(base, study, rows, corners, benches, first_section, absent=(), count=10, figures=STUDY):
    keys = [(bench, corner) for corner in corners for bench in present_benches(benches, corner)]
    base_wire = base.wire([key for key in keys if (*key, "base") not in absent])
    study_wire = study.wire([key for key in keys if (*key, "study") not in absent])
    lines = [f".. Generated by mdll/wires.py from {base.label} and {study.label}. Do not edit.", ""]
    lines += partial_note(base, study)
    by_corner = {}
    number = first_section
    for corner in corners:
        by_corner[corner] = compare(base, study, rows, corner, benches, absent, figures)
        lines += sheet.section(f"{number}. Margins at {corner}")
        present = present_benches(benches, corner)
        lines += sheet.paragraph(
            f"The tables give each figure of the {listed(present)} benches at {corner}.",
            f"Base is {base.label} at wire = {base_wire:g}, and study is {study.label} at wire = {study_wire:g}.",
            "A margin is the distance to the limit, positive inside it, and the move is the study's margin",
            "less the base's, so a negative move is margin lost. A figure without a row at this corner has",
            "no margin. Kind says whether the figure comes from the schematic or from the model.")
        lines += sheet.paragraph("The first table holds the figures that the study follows.")
        lines += corner_table([line for line in by_corner[corner] if line.figure in figures]) + [""]
        lines += sheet.paragraph("The second table holds the lock point, the starts of the acquire and mismatch",
                                 "benches and the other rows of the benches.")
        lines += corner_table([line for line in by_corner[corner] if line.figure not in figures]) + [""]
        number += 1
    lines += sheet.section(f"{number}. Largest margin moves")
    lines += sheet.paragraph(
        f"The table ranks the {count} rows whose margin moved most against its base value, over the",
        "corners above. Rows whose base margin is zero (pass or fail figures) are left out of the ranking.")
    lines += moves_table(by_corner, count) + [""]
    misses = misses_table(by_corner)
    if misses:
        lines += sheet.paragraph("The table lists every row that lies outside its limit in either run, at",
                                 "the corners above.")
        lines += misses + [""]
    else:
        lines += sheet.paragraph("No row lies outside its limit in either run at the corners above.")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parse_runs(items, option):
    """side:bench/corner items as (bench, corner, side)."""
    runs = set()
    for item in items:
        match = re.fullmatch(r"(base|study):(\w+)/(\w+)", item)
        if not match or match[2] not in BENCHES or match[3] not in bench_corners(match[2]):
            raise SheetError(f"{option} {item!r}: give side:bench/corner of a bench run at that corner, for "
                             "example study:loop/ss")
        runs.add((match[2], match[3], match[1]))
    return runs


def parse_figures(items):
    """side:bench/corner/figure items as ((bench, corner, figure), side)."""
    figures = set()
    for item in items:
        match = re.fullmatch(r"(base|study):(\w+)/(\w+)/(\w+)", item)
        if not match or match[2] not in BENCHES or match[3] not in bench_corners(match[2]):
            raise SheetError(f"--no-figure {item!r}: give side:bench/corner/figure of a bench run at that corner, "
                             "for example study:blocks/ff/lock_us")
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
