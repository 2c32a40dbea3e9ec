"""Which commit and tools made a study's run, for the tables it writes."""

from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def _output(*command: str) -> str:
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def stamp(study: str, generated: tuple[str, ...] = (), tools: tuple[str, ...] = ("ngspice",)) -> str:
    """'commit abc1234 (ngspice-45)', with 'plus uncommitted changes' when the sources or the study's
    folder differ from the commit. The study's generated tables are left out, or the second
    generator of a run would call the tree dirty."""
    commit = _output("git", "rev-parse", "--short", "HEAD") or "unknown"
    dirty = _output("git", "status", "--porcelain", "--untracked-files=no", "--", "src", "benches", "signoff", study,
                    *(f":(exclude){path}" for path in generated))
    versions = []
    for tool in tools:
        words = _output(tool, "--version").split()
        if tool == "ngspice":
            versions.append(next((word for word in words if word.startswith("ngspice-")), "ngspice"))
        else:
            versions.append(" ".join(words) or tool)
    return f"commit {commit}{' plus uncommitted changes' if dirty else ''} ({', '.join(versions)})"
