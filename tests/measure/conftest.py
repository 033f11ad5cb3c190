import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def _uneven_time(start, stop, step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(2 * (stop - start) / step) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def _write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.broadcast_to(values, np.shape(next(iter(columns.values()))))
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack(data), fmt="%15.8e", header=header, comments="")


def _run_cli(bench, folder, **environment):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    folder_option = [] if folder is None else ["--dir", str(folder)]
    result = subprocess.run(
        [sys.executable, "-m", "measure", bench, *folder_option],
        cwd=ROOT,
        env={**clean, **environment},
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture
def uneven_time():
    return _uneven_time


@pytest.fixture
def write_table():
    return _write_table


@pytest.fixture
def run_cli():
    return _run_cli
