"""Writes the decimated N-curves beside this file from the tt run of the ncurve bench. Run from the
project's root after `signoff sim CONFIG ncurve`, at every corner or with --corner tt, with CONFIG as
the first argument (signoff/wolcellkit.toml unless given)."""

import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/ncurve_tt")
FILES = ("ncurve8_q.dat", "ncurve8_qb.dat", "ncurve6_q.dat", "ncurve6_qb.dat", "ncurve8cut_q.dat", "ncurve8cut_qb.dat")
STEP = 5

# the sources that the run reads; changes elsewhere in the tree leave the curves alone
INPUTS = ("benches/ncurve.sp", "benches/post/ncurve.py", "src/wolcellkit/measure/ncurve.py",
          "src/wolcellkit/measure/environment.py", "signoff")


def command(*words: str) -> str:
    return subprocess.run(list(words), capture_output=True, text=True, check=True).stdout.strip()


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("config", nargs="?", default="signoff/wolcellkit.toml")
    parser.add_argument("--commit", default="HEAD", help="the commit that the run was made from")
    parser.add_argument("--uncommitted", action="store_true",
                        help="write from a worktree with uncommitted changes, and say so in the header")
    options = parser.parse_args()

    commit = command("git", "rev-parse", "--short", options.commit)
    if command("git", "diff", "--name-only", commit, "--", *INPUTS):
        if not options.uncommitted:
            print(f"make_fixture: the bench's sources differ from commit {commit}, so the curves would name no commit",
                  file=sys.stderr)
            return 1
        commit += " with uncommitted changes"
    version = command("signoff", "--version")
    run = Path("build/signoff") / f"{Path(options.config).stem}.sim.ncurve/spec/ncurve/tt"

    for name in FILES:
        table = np.loadtxt(run / name, ndmin=2)[::STEP]
        day = datetime.fromtimestamp((run / name).stat().st_mtime, timezone.utc).date()
        title = (f"every {STEP}th row of {run / name}, the tt run of `signoff sim {options.config} ncurve` "
                 f"at commit {commit}, {day} ({version}); written by {HERE / 'make_fixture.py'}")
        np.savetxt(HERE / name, table, fmt=("%.6f", "%.6e"), header=title)
        print(f"wrote {HERE / name}: {len(table)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
