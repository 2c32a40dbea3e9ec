"""Writes the decimated N-curves beside this file from the tt run of the ncurve bench. Run from the
project's root after `signoff sim CONFIG ncurve --corner tt`, with CONFIG as the first argument
(signoff/wolcellkit.toml unless given)."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/ncurve_tt")
FILES = ("ncurve8.dat", "ncurve6.dat")
STEP = 5


def git(*words: str) -> str:
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("config", nargs="?", default="signoff/wolcellkit.toml")
    parser.add_argument("--uncommitted", action="store_true",
                        help="write from a worktree with uncommitted changes, and say so in the header")
    options = parser.parse_args()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        if not options.uncommitted:
            print("make_fixture: the worktree has uncommitted changes, so the curves would name no commit", file=sys.stderr)
            return 1
        commit += " with uncommitted changes"
    run = Path("build/signoff") / f"{Path(options.config).stem}.sim.ncurve/spec/ncurve/tt"

    for name in FILES:
        table = np.loadtxt(run / name, ndmin=2)[::STEP]
        title = (f"every {STEP}th row of {run / name}, from `signoff sim {options.config} ncurve --corner tt` "
                 f"at commit {commit}; written by {HERE / 'make_fixture.py'}")
        np.savetxt(HERE / name, table, fmt=("%.6f", "%.6e"), header=title)
        print(f"wrote {HERE / name}: {len(table)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
