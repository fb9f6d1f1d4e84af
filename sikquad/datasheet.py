"""Datasheet tables from a whole `signoff run` of signoff/sikquad.toml.

python3 -m sikquad.datasheet SPEC_FOLDER DATASHEET.md [--run TEXT] [--readme README.md]

SPEC_FOLDER is the run's spec/ folder (values.csv, spec/model/CORNER/command.log for the model's
parameters, spec/trim/CORNER_temp_27/command.log for the trimmed part's corner beside its f0). The tables between the datasheet's 'generated' markers are replaced; the rest of the
file is left as it is.
"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sikquad.toml"

# bench: (source of the figure, trim state)
BENCHES = {
    "trim": ("extracted core", "after"),
    "thd": ("extracted core", "after"),
    "lpf": ("extracted core", "before, code 32"),
    "noise": ("extracted core, .noise estimate", "before, code 32"),
    "supply": ("extracted core", "before, code 32"),
    "startup": ("extracted core", "before, code 32"),
    "stability": ("extracted core", "before, code 32"),
    "model": ("model against the extracted core", "before, code 32"),
    "model_trim": ("model against the extracted core", "after"),
    "trim_supply": ("extracted core", "after, code trimmed at 1.80 V"),
    # the on-chip trim search's benches, not built yet (signoff/pending)
    "search": ("not built (signoff/pending)", "-"),
    "search_logic": ("not built (signoff/pending)", "-"),
    "search_flow": ("not built (signoff/pending)", "-"),
}
# rows whose trim state is not their bench's
ROW_TRIM_STATE = {"ratio": "codes 16 and 48, and after"}
CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf_cold_lv_low", "fs_hot_lv")
# rows judged on the mismatch samples alone take their typical figure from the nominal corner row
TYPICAL_FROM = {"f0_trim_lo": "f0_trim_lo_corners", "f0_trim_hi": "f0_trim_hi_corners", "f0_temp": "f0_temp_corners",
                "q": "q_corners", "thd": "thd_corners", "thd_stretch": "thd_corners"}


class DatasheetError(RuntimeError):
    """A run or configuration that cannot be read."""


def rows(config=CONFIG):
    """The configuration's rows, the included locked file's first, in file order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(ROOT / data["include"])
    return found + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} .. {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    """Distance inside the limits, in the row's unit (negative outside)."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def read_values(path):
    """row name -> list of (where, value) from signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable record {record}") from error
            if not math.isfinite(number):
                raise DatasheetError(f"{path}: {record['row']} is not finite")
            values.setdefault(record["row"], []).append((record["where"], number))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def is_typical(where):
    """The tt corner without mismatch, at its own or the row's temperature."""
    return "sample" not in where and (where == "tt" or where.startswith("tt temp="))


def summarise(row, measured):
    """Typical values, the worst value and where, and the status of one row."""
    typical = [value for where, value in measured if is_typical(where)]
    worst_where, worst = min(measured, key=lambda item: margin(row, item[1]))
    met = margin(row, worst) >= 0
    status = "met" if met else ("missed, stretch" if row.get("stretch") else "missed")
    return typical, worst, worst_where, status


def electrical_table(values, specs):
    lines = ["| row | limit | typical (tt) | worst | where worst | source | trim | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in specs:
        bench = row["figure"].split(".", 1)[0]
        source, trim_state = BENCHES.get(bench, ("extracted core", "before"))
        trim_state = ROW_TRIM_STATE.get(row["name"], trim_state)
        about = row.get("about", row["name"])
        if row["name"] not in values:
            lines.append(f"| {row['name']}: {about} | {limit_text(row)} | | | | {source} | {trim_state} | "
                         "not measured in this run |")
            continue
        typical, worst, where, status = summarise(row, values[row["name"]])
        if not typical and TYPICAL_FROM.get(row["name"]) in values:
            typical = [value for where_, value in values[TYPICAL_FROM[row["name"]]] if is_typical(where_)]
        typical_text = ", ".join(f"{v:.4g}" for v in typical)
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | {typical_text} | {worst:.4g} | {where} | "
                     f"{source} | {trim_state} | {status} |")
    return "\n".join(lines)


def results_table(values, specs):
    """The README's shorter table: each row's worst figure, where, and status."""
    lines = ["| row | limit | worst | where worst | source | trim | status |", "|---|---|---|---|---|---|---|"]
    for row in specs:
        bench = row["figure"].split(".", 1)[0]
        source, trim_state = BENCHES.get(bench, ("extracted core", "before"))
        trim_state = ROW_TRIM_STATE.get(row["name"], trim_state)
        if row["name"] not in values:
            lines.append(f"| {row['name']} | {limit_text(row)} | | | {source} | {trim_state} | not measured |")
            continue
        _, worst, where, status = summarise(row, values[row["name"]])
        lines.append(f"| {row['name']} | {limit_text(row)} | {worst:.4g} | {where} | {source} | {trim_state} | {status} |")
    return "\n".join(lines)


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")


def _log_figures(log):
    if not log.is_file():
        raise DatasheetError(f"{log} was not written")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def model_parameters(spec_folder):
    """corner -> {name: value} of the model's parameters, from the model bench's logs."""
    found = {}
    for corner in CORNER_ORDER:
        log = pathlib.Path(spec_folder) / "model" / corner / "command.log"
        figures = {name: values[0] for name, values in _log_figures(log).items()}
        if "rx_exponent_m" not in figures:
            raise DatasheetError(f"{log} holds no model parameters")
        found[corner] = figures
    return found


PARAMETERS = [
    ("rx_dc_ohm_c16", "Rx at 100 kHz, code 16 (Ohm)"),
    ("rx_dc_ohm_c48", "Rx at 100 kHz, code 48 (Ohm)"),
    ("rx_exponent_m", "m of Rx ~ I0^-m"),
]
SET_PARAMETERS = [
    ("rx_ohm", "Rx above the doublet (Ohm)"),
    ("lx_nh", "Lx (nH)"),
    ("alpha0", "alpha0"),
    ("alpha_pole_mhz", "alpha pole (MHz)"),
    ("beta0", "beta0"),
    ("beta_pole_mhz", "beta pole (MHz)"),
    ("ry_dc_kohm", "Ry below the doublet (kOhm)"),
    ("ry_kohm", "Ry above the doublet (kOhm)"),
    ("cy_pf", "Cy (pF)"),
    ("gz_us", "Gz (uS)"),
    ("cz_pf", "Cz (pF)"),
    ("doublet_mhz", "doublet (MHz)"),
    ("r_zx", "Zx share below the doublet"),
    ("r_alpha", "alpha share below the doublet"),
    ("r_beta", "beta share below the doublet"),
]
TAIL_PARAMETERS = [
    ("en_nv_rthz", "e_n white, code 32 (nV/rtHz)"),
    ("en_corner_khz", "e_n 1/f corner (kHz)"),
    ("in_pa_rthz", "i_n white, code 32 (pA/rtHz)"),
    ("in_corner_khz", "i_n 1/f corner (kHz)"),
    ("c1_lo_pf", "C1, RANGE 0 (pF)"),
    ("c1_hi_pf", "C1, RANGE 1 (pF)"),
    ("c2_lo_pf", "C2, RANGE 0 (pF)"),
    ("c2_hi_pf", "C2, RANGE 1 (pF)"),
    ("source_kohm", "source resistance (kOhm)"),
    ("load_ohm", "load resistance (Ohm)"),
]


def parameter_table(parameters):
    corners = [c for c in CORNER_ORDER if c in parameters]
    lines = ["| parameter | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def add(key, label):
        cells = []
        for corner in corners:
            if key not in parameters[corner]:
                raise DatasheetError(f"model parameter {key} missing at {corner}")
            cells.append(f"{parameters[corner][key]:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    for key, label in PARAMETERS:
        add(key, label)
    for code in (16, 48):
        for name, range_label in (("lo", "RANGE 0"), ("hi", "RANGE 1")):
            for key, label in SET_PARAMETERS:
                add(f"{key}_{name}_c{code}", f"{label}, code {code}, {range_label}")
    for key, label in TAIL_PARAMETERS:
        add(key, label)
    return "\n".join(lines)


def prediction_table(spec_folder):
    """The model's f0, -3 dB frequency, Q, trim code and SNR beside the transistors', each corner."""
    lines = ["| corner | f0 RANGE 0, model / transistors (MHz) | f0 RANGE 1 (MHz) | -3 dB RANGE 0 (MHz) | "
             "-3 dB RANGE 1 (MHz) | Q RANGE 0, code 32 | Q RANGE 1, code 32 | trim code at 27 C, model / transistors | "
             "SNR, model / transistors (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNER_ORDER:
        mid = _log_figures(pathlib.Path(spec_folder) / "model" / corner / "command.log")
        trimmed = _log_figures(pathlib.Path(spec_folder) / "model_trim" / f"{corner}_temp_27" / "command.log")
        try:
            cells = [f"{mid[f'f0_model_mhz_{n}'][0]:.4f} / {mid[f'f0_transistors_mhz_{n}'][0]:.4f}" for n in ("lo", "hi")]
            cells += [f"{mid[f'corner_model_mhz_{n}'][0]:.4f} / {mid[f'corner_transistors_mhz_{n}'][0]:.4f}"
                      for n in ("lo", "hi")]
            cells += [f"{mid[f'q_model_{n}'][0]:.3f} / {mid[f'q_transistors_{n}'][0]:.3f}" for n in ("lo", "hi")]
            cells.append(f"{trimmed['code_exact_model'][0]:.2f} / {trimmed['code_exact_transistors'][0]:.2f} "
                         f"({trimmed['code_transistors'][0]:.0f} chosen)")
            cells.append(f"{mid['snr_model_db'][0]:.2f} / {mid['snr_transistors_db'][0]:.2f}")
        except KeyError as error:
            raise DatasheetError(f"{corner}: the model's logs lack {error}") from error
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_table(spec_folder):
    """The trimmed part's -3 dB frequency beside its pole pair's f0 and Q in both ranges, and the
    range ratio, each corner at 27 C, from the trim bench's logs."""
    lines = ["| corner | code | RANGE 0: f0 / -3 dB (MHz) | Q | -3 dB from 2.0 MHz (%) | "
             "RANGE 1: f0 / -3 dB (MHz) | Q | -3 dB from 8.0 MHz (%) | f0_hi / (4 f0_lo) - 1 at 16, 48, trimmed (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNER_ORDER:
        log = _log_figures(pathlib.Path(spec_folder) / "trim" / f"{corner}_temp_27" / "command.log")
        try:
            cells = [f"{log['code'][0]:.0f}"]
            for name in ("lo", "hi"):
                cells += [f"{log[f'f0_{name}_mhz'][0]:.4f} / {log[f'corner_{name}_mhz'][0]:.4f}",
                          f"{log[f'q_{name}'][0]:.3f}", f"{log[f'corner_{name}_err_pct'][0]:+.2f}"]
            cells.append(", ".join(f"{log[f'ratio_{at}_pct'][0]:+.2f}" for at in ("c16", "c48", "trimmed")))
        except (KeyError, IndexError) as error:
            raise DatasheetError(f"{corner}: the trim bench's log lacks {error}") from error
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def psrr_block(path):
    """The supply-rejection table of doc/psrr.md (make psrr) with the sentence that names its run."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    source = [line for line in lines if line.startswith("Generated by")]
    if len(table) < 3 or len(source) != 1:
        raise DatasheetError(f"{path} holds no supply-rejection table with its source")
    return "\n".join(table) + "\n\nCopied from " + path.name + ": " + source[0][0].lower() + source[0][1:]


def replace_block(text, name, block):
    start, end = f"<!-- generated {name}: begin -->", f"<!-- generated {name}: end -->"
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise DatasheetError(f"the datasheet has no '{start}' ... '{end}' markers")
    return pattern.sub(lambda _: f"{start}\n{block}\n{end}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sikquad.datasheet")
    parser.add_argument("spec_folder")
    parser.add_argument("datasheet")
    parser.add_argument("--run", default="", help="the run that made the figures, printed under the tables")
    parser.add_argument("--readme", help="also replace the README's results table")
    parser.add_argument("--psrr", default="doc/psrr.md", help="the supply-rejection table of make psrr")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        spec_folder = pathlib.Path(arguments.spec_folder)
        values = read_values(spec_folder / "values.csv")
        electrical = electrical_table(values, rows())
        parameters = parameter_table(model_parameters(spec_folder))
        note = f"\n\nGenerated by `python3 -m sikquad.datasheet` from {arguments.run}." if arguments.run else ""
        path = pathlib.Path(arguments.datasheet)
        text = replace_block(path.read_text(), "rows", electrical + note)
        text = replace_block(text, "model parameters", parameters + note)
        text = replace_block(text, "model predictions", prediction_table(spec_folder) + note)
        text = replace_block(text, "corner and f0", corner_table(spec_folder) + note)
        text = replace_block(text, "psrr", psrr_block(arguments.psrr))
        path.write_text(text)
        if arguments.readme:
            readme = pathlib.Path(arguments.readme)
            readme.write_text(replace_block(readme.read_text(), "results", results_table(values, rows()) + note))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
