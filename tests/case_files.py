"""Hand-worked case files: numbers with '# key = value' lines holding the expected answers."""

import numpy as np


def read_case(path, ndmin=1):
    expected = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") and "=" in line:
            key, value = line[1:].split("=")
            expected[key.strip()] = value.strip()
    return np.loadtxt(path, comments="#", ndmin=ndmin), expected
