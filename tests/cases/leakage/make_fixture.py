import argparse
import os
import subprocess
import sys
from pathlib import Path

HERE = Path("tests/cases/leakage")
CORNERS = ("tt", "tt_hot")
STUDY = Path("studies/leakage/offsum.py")
LONE = Path("build/studies/leakage/offsum")


def output(*command: str) -> str:
    return subprocess.run(command, capture_output=True, text=True, check=True).stdout.strip()


def main() -> int:
    parser = argparse.ArgumentParser(description="post.log of the leakage bench and lone_op.dat of the offsum "
                                                 "study at tt and tt_hot, run afresh")
    parser.add_argument("config", nargs="?", default="signoff/wolcellkit.toml")
    config = Path(parser.parse_args().config)

    command = ["signoff", "sim", str(config), "leakage", "--corner", ",".join(CORNERS), "-j", "2"]
    # the row misses at tt_hot, so the status is not used; a missing file fails below
    subprocess.run(command, capture_output=True, text=True)
    run = Path("build/signoff") / f"{config.stem}.sim.leakage" / "spec" / "leakage"
    study = [sys.executable, str(STUDY)] + [str(run / corner) for corner in CORNERS]
    done = subprocess.run(study, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": "src"})
    if done.returncode != 0:
        print(f"make_fixture: {' '.join(study)} failed: {done.stderr.strip()}", file=sys.stderr)
        return 1

    commit = output("git", "rev-parse", "--short", "HEAD")
    dirty = output("git", "status", "--porcelain", "--", "src", "benches", "signoff", "studies/leakage")
    title = (f"# from `{' '.join(command)}` and `{' '.join(study[1:])}` at commit {commit}"
             f"{' plus uncommitted changes' if dirty else ''}; written by {HERE / 'make_fixture.py'}")
    for corner in CORNERS:
        (HERE / corner).mkdir(parents=True, exist_ok=True)
        for source in (run / corner / "post.log", LONE / corner / "lone_op.dat"):
            if not source.is_file():
                print(f"make_fixture: no {source}", file=sys.stderr)
                return 1
            (HERE / corner / source.name).write_text(title + "\n" + source.read_text())
            print(f"wrote {HERE / corner / source.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
