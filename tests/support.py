"""Helpers shared by the tests: AC tables as wrdata writes them, figures as the benches print them."""

import numpy as np


def write_ac(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, freq, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found
