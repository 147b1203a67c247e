"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice reports these as warnings and goes on
FAILURES = re.compile(
    r"\berror\b|not a valid|is not available|could not find|no such|singular|timestep too small",
    re.I,
)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(Exception):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise SpiceError(f"kit {kit} is not on this machine")
    return kit


def model_lib() -> Path:
    lib = kit_root() / "libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SpiceError(f"model library not found: {lib}")
    return lib


def header(process: str, temp: float) -> str:
    """Model and temperature lines for a deck."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    return f".lib {model_lib()} {process}\n.temp {temp:g}\n"


def execute(deck: str, workdir: Path, timeout: int = 600) -> str:
    """Run a deck in its own folder and return what it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/combined/spinit", workdir / ".spiceinit")
    (workdir / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=workdir,
            capture_output=True,
            text=True,
            stdin=subprocess.DEVNULL,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {workdir}") from error
    log = result.stdout + result.stderr
    (workdir / "deck.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {workdir}: {first.strip()}")
    return result.stdout


def values(text: str) -> dict[str, float]:
    """Every 'name = value' line of a run's output; a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SpiceError(f"cannot read the value of {line.strip()!r}") from error
    return found


def run(deck: str, workdir: Path, timeout: int = 600) -> dict[str, float]:
    """Run a deck in its own folder and return every 'name = value' it prints."""
    return values(execute(deck, workdir, timeout))


def need(values: dict[str, float], *names: str) -> list[float]:
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]
