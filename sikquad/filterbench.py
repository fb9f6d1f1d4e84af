"""Decks of the whole filter on its bench fixture, for the command benches."""

import dataclasses
import os
import pathlib

import numpy as np

from . import spice
from .design import SIGNAL_PEAK, THD_FREQUENCY

ROOT = pathlib.Path(__file__).resolve().parent.parent


@dataclasses.dataclass
class Setup:
    """Where a command bench finds its models and cells, and where it works."""
    header: str
    netlist: str
    workdir: pathlib.Path
    vdd: float
    temp: float
    root: pathlib.Path = ROOT

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise spice.SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   workdir=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))


def bit_levels(code):
    if not (0 <= code <= 63) or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0..63")
    return [(code >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def _deck(setup, code, high_range, temp, stimulus, control, check_op=True):
    # Bits and RANGE are driven by DC sources at a rail so that every deck of one sample has the
    # same devices in the same order: the mismatch draw then repeats from deck to deck.
    bits = bit_levels(code)
    lines = [
        "sikquad filter on its bench fixture",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.root}/ip/sikquad_core.spice",
        f".include {setup.root}/benches/fixture.spice",
        ".option klu",
        f".temp {temp}",
        f"vdd VDD 0 {setup.vdd}",
        f"vrange RANGE 0 {setup.vdd if high_range else 0}",
    ]
    for name, level in zip(("T5", "T4", "T3", "T2", "T1", "T0"), bits):
        lines.append(f"v{name.lower()} {name} 0 {setup.vdd if level else 0}")
    lines += [
        # the top level from its parts, with an ammeter between the buffer and VCM
        "xbias VDD 0 VBN VBP bias",
        "xtrim VDD 0 VBN VBP T0 T1 T2 T3 T4 T5 P1 N1 P2 N2 P3 N3 trim_mirror",
        "xref VDD 0 REF vref_div",
        "xvcm VDD 0 VBN REF VBUF VBUF vcm_amp",
        "vvcm VBUF VCM 0",
        "xcore VDD 0 IN IOUT OUT VCM RANGE VBN VBP P1 N1 P2 N2 P3 N3 sikquad_core",
        stimulus,
        "xsource IN VCM 0 source_impedance",
        "vmeas IOUT OUT 0",
        "xadc OUT VCM adc_capacitor",
        ".control",
        *(["op", "let idd_op = -i(vdd)", 'echo "idd_op = $&idd_op"'] if check_op else []),
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class Case:
    """One state of the filter for an AC run: trim code, range, temperature and supply (None: the
    corner's)."""
    tag: str
    code: int
    high_range: bool
    temp: float
    vdd: float = None


CASE_MARK = "case = "


def _case_control(case, vdd, start, stop, per_decade, check_op=True):
    """The control lines that set a case's sources and temperature, print its supply current at the
    operating point (check_op) and write its AC response to TAG.txt."""
    lines = [f'echo "{CASE_MARK}{case.tag}"', f"alter vdd dc = {vdd}",
             f"alter vrange dc = {vdd if case.high_range else 0}"]
    for name, level in zip(("T5", "T4", "T3", "T2", "T1", "T0"), bit_levels(case.code)):
        lines.append(f"alter v{name.lower()} dc = {vdd if level else 0}")
    lines.append(f"option temp = {case.temp}")
    if check_op:
        lines += ["op", "let idd_op = -i(vdd)", 'echo "idd_op = $&idd_op"']
    lines += [
        f"ac dec {per_decade} {start} {stop}",
        f"wrdata {case.tag}.txt real(i(vmeas)) imag(i(vmeas))",
    ]
    return lines


def split_cases(output, tags):
    """ngspice's output of a batched deck cut at each case's mark: {tag: its part}. A mark missing,
    repeated or out of order fails."""
    parts, current = {}, None
    for line in output.splitlines():
        if line.startswith(CASE_MARK):
            current = line[len(CASE_MARK):].strip()
            if current in parts:
                raise spice.SpiceError(f"case {current} ran twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    if list(parts) != list(tags):
        raise spice.SpiceError(f"cases ran as {list(parts)}, expected {list(tags)}")
    return {tag: "\n".join(lines) for tag, lines in parts.items()}


def _check_passes(freq, gain, tag, least=0.5):
    # The filter's gain at the sweep's lowest frequency is k (about 0.95): a bias left in its
    # zero-current state leaves Rx open and the gain near zero.
    if freq.size == 0 or not np.isfinite(gain[0]) or abs(gain[0]) < least:
        low = abs(gain[0]) if freq.size else float("nan")
        raise spice.SpiceError(f"{tag}: gain {low:.3g} at the sweep's start, under {least}: "
                               "the bias did not start")


def ac_responses(setup, cases, name=None, start=1e4, stop=3e8, per_decade=40):
    """I_out / I_in of the whole filter in each case, all in one ngspice run (the models are read
    once): {tag: (frequency, complex gain)}. Every case sets every source and the temperature
    itself and is checked for its temperature; the first case's supply current at its operating
    point and every case's gain at the sweep's start show a started bias (the AC analysis solves
    its own operating point, so the others skip a separate one)."""
    cases = list(cases)
    tags = [c.tag for c in cases]
    if not cases or len(set(tags)) != len(tags):
        raise spice.SpiceError(f"cases must be given, each tag once: {tags}")
    control = []
    for index, case in enumerate(cases):
        control += _case_control(case, setup.vdd if case.vdd is None else case.vdd, start, stop,
                                 per_decade, check_op=index == 0)
    first = cases[0]
    deck = _deck(dataclasses.replace(setup, vdd=setup.vdd if first.vdd is None else first.vdd),
                 first.code, first.high_range, first.temp, "iin VCM IN dc 0 ac 1", control,
                 check_op=False)
    output = spice.run(deck, setup.workdir, name or "_".join(tags))
    responses = {}
    for index, (case, part) in enumerate(zip(cases, split_cases(output, tags).values())):
        _check_temperature(part, case.temp, case.tag)
        if index == 0:
            _check_operating_point(part, case.tag)
        freq, (gain,) = spice.complex_columns(spice.read_table(setup.workdir / f"{case.tag}.txt", 4), 1)
        _check_passes(freq, gain, case.tag)
        responses[case.tag] = (freq, gain)
    return responses


def ac_response(setup, tag, code, high_range, temp, start=1e4, stop=3e8, per_decade=40):
    """I_out / I_in of the whole filter: frequency and complex gain."""
    return ac_responses(setup, [Case(tag, code, high_range, temp)], tag, start, stop, per_decade)[tag]


def sine_response(setup, tag, code, high_range, temp, amplitude=SIGNAL_PEAK,
                  frequency=THD_FREQUENCY, periods=2):
    """Output current and the buffer's output current into VCM for a sine input current:
    time, i_out and i_vcm."""
    period = 1.0 / frequency
    step = period / 400
    control = [
        f"tran {step} {periods * period} 0 {step}",
        f"wrdata {tag}.txt i(vmeas) i(vvcm)",
    ]
    # the sine starts at zero, so the source never steps
    stimulus = f"iin VCM IN sin(0 {amplitude} {frequency} 0 0 0)"
    deck = _deck(setup, code, high_range, temp, stimulus, control)
    output = spice.run(deck, setup.workdir, tag)
    _check_temperature(output, temp, tag)
    _check_operating_point(output, tag)
    table = spice.read_table(setup.workdir / f"{tag}.txt", 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise spice.SpiceError(f"{tag}: time columns disagree")
    return table[:, 0], table[:, 1], table[:, 3]


def _check_operating_point(output, tag, least=0.3e-3):
    # A self-biased block left in its zero-current state still gives a "valid" operating point.
    for line in output.splitlines():
        if line.startswith("idd_op = "):
            idd = float(line.split("=", 1)[1])
            if idd < least:
                raise spice.SpiceError(f"{tag}: supply current {idd * 1e3:.3f} mA at the operating "
                                       "point: the bias did not start")
            return idd
    raise spice.SpiceError(f"{tag}: no operating point was printed")


def _check_temperature(output, temp, tag):
    used = spice.temperatures_used(output)
    if not used or any(abs(t - temp) > 1e-6 for t in used):
        raise spice.SpiceError(f"{tag}: ngspice ran at {used}, not at {temp} C")
