"""Record of the benches at the crossings outside the locked corners, from `signoff sim` run folders.

python3 -m sikquad.crossings CONFIG OUT RUNS... [--command TEXT]
"""

import argparse
import dataclasses
import datetime
import math
import pathlib
import re
import sys
import tomllib

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
LOGS = ("run.log", "post.log", "command.log")

# figures each bench must print in its nominal run folder, with their counts
EXPECTED = {
    "trim": {"code": 1, "f0_lo_err_pct": 1, "f0_hi_err_pct": 1, "f0_temp_err_pct": 4, "q": 6,
             "f0_temp_lo_cold_pct": 1, "f0_temp_hi_cold_pct": 1, "f0_temp_lo_hot_pct": 1,
             "f0_temp_hi_hot_pct": 1, "corner_lo_err_pct": 1, "corner_hi_err_pct": 1,
             "corner_f0_pct": 2, "q_hi": 1, "ratio_err_pct": 3},
    "thd": {"code": 1, "thd_pct": 2},
    "lpf": {"f0_mid_mhz": 1, "stop_db": 1, "pole_mhz": 1, "stop_min_db": 1,
            "stop_min_mhz_lo": 1, "stop_min_mhz_hi": 1},
    "startup": {"settle_us": 2},
    "stability": {"pm_deg": 2},
    "conveyor": {"rx_ohm": 1, "vds_src_mv": 2},
    "margins": {"shunt_margin_mv": 1, "vds_src_min_mv_c32": 1, "vds_src_min_mv_c63": 1},
    "thd_code0": {"code": 1, "thd_pct": 2},
    "thd_code63": {"code": 1, "thd_pct": 2},
}
CROSSING_BENCHES = ("trim", "thd", "lpf", "startup", "stability", "conveyor", "margins")
CODE_BENCHES = {"thd_code0": 0, "thd_code63": 63}
CODE_CORNERS = ("ss_cold", "ff_hot")

# a fixed-code THD run is held to the rows of the trimmed THD
SAME_ROWS = {"thd_code0": "thd", "thd_code63": "thd"}

# architecture budgets that no row holds
BUDGETS = {("conveyor", "vds_src_mv"): ("I0 source and sink V_DS budget", 100.0, None, "mV"),
           ("margins", "vds_src_min_mv_c63"): ("I0 source and sink V_DS budget at code 63", 100.0, None, "mV"),
           ("margins", "shunt_margin_mv"): ("FVF shunt pairs V_DS - V_DSAT budget", 50.0, None, "mV")}


class CrossingsError(RuntimeError):
    """A run folder, log or figure that is missing or cannot be read."""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: list | None
    temps: list | None
    locked: bool

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def holds(self, value):
        return ((self.low is None or value >= self.low) and (self.high is None or value <= self.high))


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    locked: bool


# CONFIGURATION

def read_config(path, root=pathlib.Path(".")):
    """Corners and rows of a signoff configuration, following its includes."""
    corners, rows = [], []

    def load(file):
        try:
            data = tomllib.loads((root / file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError(f"{file}: {error}") from error
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        locked = str(file).endswith(".limits.toml")
        for corner in data.get("corner", []):
            res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
            corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                  float(corner["temp"]), res if res == cap else f"res {res}, cap {cap}",
                                  locked))
        for spec in data.get("spec", []):
            temps = spec.get("at", {}).get("temp")
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), bool(spec.get("stretch", False)),
                            spec.get("corners"), [temps] if isinstance(temps, (int, float)) else temps,
                            locked))

    load(pathlib.Path(path))
    return corners, rows


# RUN FOLDERS

def _temp_text(temp):
    return f"{temp:g}"


def run_folders(roots, bench, corner, temps=None):
    """The run folders of one bench at one corner: the nominal one, or one for each `at` temperature.

    signoff names them spec/BENCH/CORNER and spec/BENCH/CORNER_temp_T; with no folder for an `at`
    temperature, the nominal folder stands for it.
    """
    names = [corner] if temps is None else [f"{corner}_temp_{_temp_text(t)}" for t in temps]
    found = []
    for name in names:
        hits = [pathlib.Path(r) / "spec" / bench / name for r in roots
                if (pathlib.Path(r) / "spec" / bench / name).is_dir()]
        if len(hits) > 1:
            raise CrossingsError(f"{bench} at {name} was run in more than one folder: {hits}")
        found += hits
    if temps is not None and not found:
        return run_folders(roots, bench, corner)
    if temps is None and not found:
        # rows with one `at` temperature run the bench only there (spec/BENCH/CORNER_temp_T)
        found = [f for r in roots for f in sorted((pathlib.Path(r) / "spec" / bench).glob(f"{corner}_temp_*"))
                 if f.is_dir()]
        if len(found) > 1:
            raise CrossingsError(f"{bench} at {corner} ran at more than one temperature: {found}")
    if len(found) != len(names):
        raise CrossingsError(f"no run of {bench} at {corner}" + (f" at {temps} C" if temps else ""))
    return found


def read_figures(folder, expected):
    """Figures printed in a run folder's logs, as name -> list of values.

    Every expected figure must be there, exactly as often as expected, and a line that prints an
    expected name with no number is an error.
    """
    folder = pathlib.Path(folder)
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise CrossingsError(f"{folder}: no log")
    found = {}
    for log in logs:
        for number, line in enumerate(log.read_text().splitlines(), 1):
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                if name in expected:
                    raise CrossingsError(f"{log}:{number}: {name} is not a number: {text!r}") from None
                continue
            if not math.isfinite(value):
                if name in expected:
                    raise CrossingsError(f"{log}:{number}: {name} = {text}")
                continue
            found.setdefault(name, []).append(value)
    for name, count in expected.items():
        got = len(found.get(name, []))
        if got != count:
            raise CrossingsError(f"{folder}: {name} printed {got} times, expected {count}")
    return found


# TABLE

@dataclasses.dataclass
class Entry:
    case: str
    bench: str
    figure: str
    values: list
    row: str
    limit: str
    status: str
    folder: str
    missed: bool = False


def _rows_for(rows, bench, figure, corner):
    key = f"{SAME_ROWS.get(bench, bench)}.{figure}"
    return [r for r in rows if r.figure == key and (r.corners is None or corner in r.corners)]


def _judge(row, values):
    bad = [v for v in values if not row.holds(v)]
    if not bad:
        return "met", False
    word = "missed (stretch)" if row.stretch else "MISSED"
    return f"{word}: {', '.join(f'{v:g}' for v in bad)}", not row.stretch


def bench_entries(case, corner, bench, roots, rows):
    """Table entries of one bench at one corner, each figure judged against its rows."""
    expected = EXPECTED[bench]
    nominal = run_folders(roots, bench, corner)[0]
    figures = read_figures(nominal, expected)
    if bench in CODE_BENCHES and figures["code"] != [CODE_BENCHES[bench]]:
        raise CrossingsError(f"{nominal}: ran at code {figures['code'][0]:g}, not at code "
                             f"{CODE_BENCHES[bench]}")
    entries = []
    for figure in expected:
        judged = _rows_for(rows, bench, figure, corner)
        if not judged and (bench, figure) in BUDGETS:
            label, low, high, unit = BUDGETS[(bench, figure)]
            budget = Row(label, figure, low, high, unit, False, None, None, False)
            status, missed = _judge(budget, figures[figure])
            entries.append(Entry(case, bench, figure, figures[figure], "budget, no row", budget.limit(),
                                 status, str(nominal), missed))
        elif not judged:
            entries.append(Entry(case, bench, figure, figures[figure], "", "", "no row", str(nominal)))
        for row in judged:
            label = row.name + ("" if row.locked else " (project)")
            if bench in SAME_ROWS:
                label += f" at code {CODE_BENCHES[bench]}"
            for folder in run_folders(roots, bench, corner, row.temps):
                values = figures[figure] if folder == nominal else read_figures(folder, {figure: 1})[figure]
                status, missed = _judge(row, values)
                entries.append(Entry(case, bench, figure, values, label, row.limit(), status,
                                     str(folder), missed))
    return entries


def collect(corners, rows, roots):
    """Entries of every case, and the reasons of every case that could not be read."""
    locked = [c.name for c in corners if c.locked]
    crossings = [c for c in corners if not c.locked]
    plan = [(c.name, bench) for c in crossings for bench in CROSSING_BENCHES]
    plan += [(name, "trim") for name in CODE_CORNERS if name in locked]
    plan += [(name, bench) for bench in CODE_BENCHES
             for name in [n for n in CODE_CORNERS if n in locked] + [c.name for c in crossings]]
    entries, failures = [], []
    for corner, bench in plan:
        try:
            entries += bench_entries(corner, corner, bench, roots, rows)
        except CrossingsError as error:
            failures.append((corner, bench, str(error)))
    for e in entries:
        if e.bench == "thd_code0" and e.case in untrimmed_corners(corners):
            e.missed = False
            e.status = e.status.replace("MISSED", "over, no trimmed state")
    return entries, failures


def untrimmed_corners(corners):
    """Corners where code 0 is no trimmed state: slow transistors at -40 C."""
    return [c.name for c in corners if c.process == "ss" and c.temp <= -40]


def _values(values):
    return ", ".join(f"{v:g}" for v in values)


def figures_table(entries):
    lines = ["| bench | figure | value | row | limit | status | run folder |",
             "|---|---|---|---|---|---|---|"]
    for e in entries:
        lines.append(f"| {e.bench} | {e.figure} | {_values(e.values)} | {e.row} | {e.limit} | "
                     f"{e.status} | {e.folder} |")
    return "\n".join(lines)


def document(corners, entries, failures, command, config, when):
    crossings = [c for c in corners if not c.locked]
    out = ["# Crossings", "",
           f"Generated by `{command}` on {when:%Y-%m-%d %H:%M} UTC from `signoff sim` runs of "
           f"`{config}`, on the schematic, one nominal run a case with no mismatch samples. Do not "
           "edit: rerun the command.", "",
           "The crossings sit outside the three locked corners (tt, ss_cold, ff_hot). Each runs the "
           "trim, thd, lpf, startup, stability and conveyor benches. The thd bench also runs at the "
           "fixed codes 0 and 63 with 50 uA peak at ss_cold, ff_hot and every crossing, judged "
           "against the limits of the thd rows, and the trim bench runs at ss_cold and ff_hot for "
           "the code that the production trim chooses there.", "",
           "| case | process | VDD | temperature | resistors and capacitors |", "|---|---|---|---|---|"]
    for c in crossings:
        out.append(f"| {c.name} | {c.process} | {c.vdd:g} V | {c.temp:g} C | {c.passives} |")

    out += ["", "## Misses", ""]
    missed = [e for e in entries if e.missed]
    if missed:
        out += [f"- {e.case}, {e.bench}: row {e.row}, {e.figure} = {_values(e.values)} "
                f"({e.limit})" for e in missed]
    else:
        out.append("No row is missed in the cases that were read.")
    untrimmed = [e for e in entries if e.status.startswith("over, no trimmed state")]
    if untrimmed:
        out += ["", "Over the limit at code 0 where code 0 is no trimmed state (ss, -40 C): " +
                "; ".join(f"{e.case} row {e.row}, {e.figure} = {_values(e.values)}" for e in untrimmed) + "."]
    stretch = [e for e in entries if e.status.startswith("missed (stretch)")]
    if stretch:
        out += ["", "Stretch rows missed (they gate nothing): " +
                "; ".join(f"{e.case} {e.bench} {_values(e.values)}" for e in stretch) + "."]

    if failures:
        out += ["", "## Not read", "",
                "These runs are missing or unreadable, so their figures are failures, not passes:", ""]
        out += [f"- {corner}, {bench}: {reason}" for corner, bench, reason in failures]

    cases = list(dict.fromkeys(e.case for e in entries))
    for case in cases:
        out += ["", f"## {case}", "", figures_table([e for e in entries if e.case == case])]
        if case in untrimmed_corners(corners) and any(e.case == case and e.bench == "thd_code0"
                                                      for e in entries):
            trimmed = [t for t in entries if t.case == case and t.bench == "trim" and t.figure == "code"]
            chosen = f" (the production trim chose code {_values(trimmed[0].values)})" if trimmed else ""
            out += ["", f"Code 0 at ss and -40 C is no trimmed state{chosen}: its THD is recorded "
                    "and listed apart from the misses."]
    return "\n".join(out) + "\n"


# DRAWING CHECKS

DRAWING_TOLERANCE_PCT = 1.0


def drawing_checks(schematic, extracted, c_run, rc_run, corner="tt"):
    """Untrimmed f0 of the schematic against the extraction, and Rx of the "rc" extraction against
    the "c" one, each as (first, second, percent difference of the second)."""
    def one(root, bench, figure):
        return read_figures(run_folders([root], bench, corner)[0], {figure: 1})[figure][0]

    checks = {}
    for name, (a, b, bench, figure) in {
            "f0": (schematic, extracted, "lpf", "f0_mid_mhz"),
            "rx": (c_run, rc_run, "conveyor", "rx_ohm")}.items():
        first, second = one(a, bench, figure), one(b, bench, figure)
        if first <= 0 or second <= 0:
            raise CrossingsError(f"{bench} {figure} is not positive: {first}, {second}")
        checks[name] = (first, second, 100.0 * (second / first - 1.0))
    return checks


def drawing_section(checks, tolerance=DRAWING_TOLERANCE_PCT):
    f_s, f_x, f_diff = checks["f0"]
    r_c, r_rc, r_diff = checks["rx"]

    def verdict(diff):
        return "within" if abs(diff) <= tolerance else "OUTSIDE"

    return "\n".join([
        "## Drawing against schematic", "",
        f"Both at tt, code 32. The sign-off extracts capacitance only; the \"rc\" run is a check, not a "
        f"sign-off. The limit for each is {tolerance:g}%.", "",
        "| check | first | second | difference | verdict |", "|---|---|---|---|---|",
        f"| untrimmed f0 (lpf f0_mid_mhz), schematic then extraction | {f_s:g} MHz | {f_x:g} MHz | "
        f"{f_diff:+.2f}% | {verdict(f_diff)} |",
        f"| cccii Rx (conveyor rx_ohm), \"c\" then \"rc\" extraction | {r_c:g} Ohm | {r_rc:g} Ohm | "
        f"{r_diff:+.2f}% | {verdict(r_diff)} |", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sikquad.crossings")
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders")
    parser.add_argument("--command", default="python3 -m sikquad.crossings")
    parser.add_argument("--sweep", help="signoff sim --out folder of the THD sweep")
    parser.add_argument("--drawing", nargs=4, metavar=("SCHEMATIC", "EXTRACTED", "C", "RC"),
                        help="signoff sim --out folders of lpf (schematic, extracted) and conveyor (c, rc)")
    args = parser.parse_args(argv)
    try:
        corners, rows = read_config(args.config)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    entries, failures = collect(corners, rows, args.runs)
    when = datetime.datetime.now(datetime.timezone.utc)
    text = document(corners, entries, failures, args.command, args.config, when)
    extra, extra_failures = [], []
    if args.drawing:
        try:
            extra.append(drawing_section(drawing_checks(*args.drawing)))
        except CrossingsError as error:
            extra_failures.append(("tt", "drawing checks", str(error)))
    if args.sweep:
        from . import thd_sweep
        limit = min((r.high for r in rows if r.figure == "thd.thd_pct" and not r.stretch and r.high is not None),
                    default=None)
        try:
            if limit is None:
                raise CrossingsError("no thd row with an upper limit in the configuration")
            extra.append(thd_sweep.section(thd_sweep.read_results([args.sweep], thd_sweep.cases()), limit))
        except CrossingsError as error:
            extra_failures.append(("sweep", "thd", str(error)))
    if extra:
        text = text.rstrip("\n") + "\n\n" + "\n".join(extra)
    if extra_failures:
        text += ("\n## Not read: sweep and drawing checks\n\nThese are failures, not passes:\n\n" +
                 "".join(f"- {corner}, {bench}: {reason}\n" for corner, bench, reason in extra_failures))
    failures += extra_failures
    pathlib.Path(args.out).write_text(text)
    for corner, bench, reason in failures:
        print(f"crossings: {corner} {bench}: {reason}", file=sys.stderr)
    missed = sum(e.missed for e in entries)
    print(f"{args.out}: {len(entries)} figures, {missed} missing a row, {len(failures)} runs not read")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
