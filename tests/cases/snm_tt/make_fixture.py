"""Writes the decimated snm curves beside this file from the tt run of the snm bench. Run from the
project's root after `signoff sim signoff/wolcellkit.toml snm --corner tt`."""

import subprocess
import sys
from pathlib import Path

import numpy as np

RUN = Path("build/signoff/wolcellkit.sim.snm/spec/snm/tt")
HERE = Path("tests/cases/snm_tt")
FILES = ("hold_q.dat", "hold_qb.dat", "read_q.dat", "read_qb.dat")
STEP = 5


def main() -> int:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    if dirty:
        print("make_fixture: the worktree has uncommitted changes, so the curves would name no commit", file=sys.stderr)
        return 1

    for name in FILES:
        table = np.loadtxt(RUN / name, ndmin=2)[::STEP]
        title = (f"every {STEP}th row of {RUN / name}, from `signoff sim signoff/wolcellkit.toml snm --corner tt` "
                 f"at commit {commit}; written by {HERE / 'make_fixture.py'}")
        np.savetxt(HERE / name, table, fmt="%.6f", header=title)
        print(f"wrote {HERE / name}: {len(table)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
