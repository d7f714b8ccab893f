"""Writes the small gm/ID tables of tests/cases/tables, which the unit tests read instead of build/tables.

Run from the top of the project with `build/venv/bin/python tests/cases/tables/make_tables.py`.
We sweep VDS from 0 to 0.6 V in 0.1 V steps and keep 0.2, 0.3, 0.4 and 0.6 V. The files are
compressed, which np.load reads the same way, so the two stay near 100 kB each.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

from naspole.devices.sweep import DEVICES, QUANTITIES, Grid, Steps, build, save, table_path

HERE = Path(__file__).resolve().parent
GRID = Grid(vgs=Steps(1.2, 0.025), vds=Steps(0.6, 0.1), vsb=(0.0, 0.2))
KEPT_VDS = (0.2, 0.3, 0.4, 0.6)
LENGTHS = (0.5, 1.0, 2.0)


def main():
    with tempfile.TemporaryDirectory() as folder:
        build(Path(folder), devices=DEVICES, corners=("mos_tt",), temperatures=(27,), lengths=LENGTHS, grid=GRID)
        for device in DEVICES:
            with np.load(table_path(Path(folder), device, "mos_tt", 27)) as swept:
                arrays = {name: swept[name] for name in swept.files}
            kept = [int(np.flatnonzero(np.isclose(arrays["VDS"], vds))[0]) for vds in KEPT_VDS]
            arrays["VDS"] = arrays["VDS"][kept]
            for name in QUANTITIES:
                arrays[name] = arrays[name][:, :, kept, :]
            arrays["note"] = np.array("written by tests/cases/tables/make_tables.py")
            path = table_path(HERE, device, "mos_tt", 27)
            save(path, arrays, compressed=True)
            print(f"wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
