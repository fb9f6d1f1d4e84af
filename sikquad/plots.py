"""Datasheet plot from a `signoff sim ... trim --corner tt --samples 0` run folder (drawn cells extracted).

python3 -m sikquad.plots build/signoff/sikquad.sim.trim doc/response.png
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import spice  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folders = sorted(f for f in (pathlib.Path(argv[1]) / "spec" / "trim").glob("tt*") if "sample" not in f.name)
    if not folders:
        print(f"no tt run of the trim bench in {argv[1]}", file=sys.stderr)
        return 1
    folder = folders[0]
    log = (folder / "command.log").read_text()
    code = int(re.search(r"^code = (\d+)", log, re.MULTILINE).group(1))
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for name, label in ((f"lo_c{code}", "RANGE = 0"), ("hi_27", "RANGE = 1")):
        freq, (gain,) = spice.complex_columns(spice.read_table(folder / f"{name}.txt", 4), 1)
        axis.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
    axis.set_xlim(1e4, 3e8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|I_out / I_in| (dB)")
    axis.set_title(f"Extracted cccii and trim_mirror, tt, 1.8 V, 27 C, trimmed code {code}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
