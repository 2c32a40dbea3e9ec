"""Which commit and tools made a run, for the generated tables."""

from __future__ import annotations

import subprocess

import bench


def _output(*command: str) -> str:
    try:
        return subprocess.run(command, cwd=bench.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def stamp() -> str:
    """'commit abc1234 (ngspice-45)', with 'plus uncommitted changes' when the tree is dirty."""
    commit = _output("git", "rev-parse", "--short", "HEAD") or "unknown"
    # the generated tables are left out, or the second generator of a run would call the tree dirty
    dirty = _output("git", "status", "--porcelain", "--untracked-files=no", "--", "src", "benches", "signoff",
                    "studies/sizing", ":(exclude)studies/sizing/results.md", ":(exclude)studies/sizing/wirings.md")
    version = next((word for word in _output("ngspice", "--version").split() if word.startswith("ngspice-")), "ngspice")
    return f"commit {commit}{' plus uncommitted changes' if dirty else ''} ({version})"
