"""Runs a bench's post script on a folder written by a test, as signoff runs it."""

import os
import subprocess
import sys
from pathlib import Path


def run(script: str, folder: Path, **environment: str) -> subprocess.CompletedProcess:
    environment = os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"} | environment
    return subprocess.run([sys.executable, f"benches/post/{script}.py"], env=environment, capture_output=True, text=True)


def printed(done: subprocess.CompletedProcess) -> dict[str, float]:
    """Every line `name = number` that the script printed."""
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found
