"""Table of the trimmed part's figures from `signoff sim` run folders at tt.

python3 -m sikquad.table FOLDER...   (each FOLDER is build/signoff/sikquad.sim.BENCH)
"""

import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

ROWS = [
    ("trim", "code", "trim code", ""),
    ("trim", "f0_lo_err_pct", "f0 error, low range, trimmed", "%"),
    ("trim", "f0_hi_err_pct", "f0 error, high range, trimmed", "%"),
    ("trim", "q", "Q, trimmed (lo, hi, then -40/85 C)", ""),
    ("trim", "ratio_err_pct", "range ratio f0_hi / (4 f0_lo) - 1 (codes 16, 48, trimmed)", "%"),
    ("lpf", "f0_mid_mhz", "f0 at code 32, low range", "MHz"),
    ("lpf", "q_mid", "Q at code 32, low range", ""),
    ("lpf", "f3db_mhz", "-3 dB frequency at code 32, low range", "MHz"),
    ("lpf", "stop_db", "attenuation at 10 f0", "dB"),
    ("thd", "code", "trim code used for THD", ""),
    ("thd", "thd_pct", "THD, 50 uA peak, 100 kHz (lo, hi)", "%"),
]

# the trimmed code's pole pair beside its -3 dB frequency, a line a range (trim bench)
RANGE_COLUMNS = [("f0_{}_mhz", "{:.4f}"), ("q_{}", "{:.3f}"), ("corner_{}_mhz", "{:.4f}"),
                 ("corner_{}_err_pct", "{:+.2f}"), ("corner_f0_{}_pct", "{:+.2f}")]
RANGES = [("lo", "low (2.0 MHz)"), ("hi", "high (8.0 MHz)")]


def tt_run(folder, bench):
    runs = sorted(f for f in pathlib.Path(folder).glob(f"spec/{bench}/tt*") if "sample" not in f.name)
    if not runs:
        raise FileNotFoundError(f"no tt run of {bench} in {folder}")
    return runs[0]


def figures(folder, bench):
    run = tt_run(folder, bench)
    # a deck prints into run.log, its post script into post.log, a command bench into command.log
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = run / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


CELL_HEAD = re.compile(r"^\*\s+([A-Za-z_][A-Za-z0-9_]*)(,\s*extracted\b.*)?$")


def netlist_sources(folder, bench):
    """The cells that the tt run simulated, each from its extraction or its schematic, read from
    the run's cells.spice: ({cell: True when extracted}). A cell without its head line fails."""
    path = tt_run(folder, bench) / "cells.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    lines = path.read_text().splitlines()
    sources = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        match = CELL_HEAD.match(lines[index - 1].strip()) if index else None
        if not match or match.group(1) != fields[1]:
            raise ValueError(f"{path}: no head line for cell {fields[1]}")
        sources[fields[1]] = match.group(2) is not None
    if not sources:
        raise ValueError(f"{path} holds no cells")
    return sources


def source_text(sources):
    extracted = sorted(cell for cell, drawn in sources.items() if drawn)
    schematic = sorted(cell for cell, drawn in sources.items() if not drawn)
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} from {'its' if len(extracted) == 1 else 'their'} extraction")
    if schematic:
        parts.append(f"{', '.join(schematic)} from {'its' if len(schematic) == 1 else 'their'} schematic")
    return "; ".join(parts)


def range_table(found):
    """f0, Q and the -3 dB frequency of both ranges at the trimmed code; a missing figure fails."""
    lines = ["| range | f0 (MHz) | Q | -3 dB frequency (MHz) | -3 dB from target (%) | -3 dB over f0 (%) |",
             "|---|---|---|---|---|---|"]
    for name, label in RANGES:
        cells = [form.format(found[key.format(name)][0]) for key, form in RANGE_COLUMNS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    folders = {pathlib.Path(folder).name.rsplit(".", 1)[-1]: folder for folder in argv[1:]}
    print("| figure | value | unit |")
    print("|---|---|---|")
    status = 0
    for bench, name, label, unit in ROWS:
        try:
            values = figures(folders[bench], bench)[name]
            text = ", ".join(f"{v:.4g}" for v in values)
        except (KeyError, FileNotFoundError):
            text, status = "missing", 1
        print(f"| {label} | {text} | {unit} |")
    print()
    try:
        print(range_table(figures(folders["trim"], "trim")))
    except (KeyError, IndexError, FileNotFoundError) as error:
        print(f"the trimmed code's ranges: missing ({error})")
        status = 1
    print()
    notes = {}
    for bench, folder in folders.items():
        try:
            notes.setdefault(source_text(netlist_sources(folder, bench)), []).append(bench)
        except (FileNotFoundError, ValueError) as error:
            notes.setdefault(f"netlists unknown ({error})", []).append(bench)
            status = 1
    for text, benches in notes.items():
        print(f"{', '.join(benches)}: {text}.")
    print("tt (1.8 V, 27 C), from `signoff sim` of each bench.")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
