"""Bench runs through signoff sim"""

import math
import re
import subprocess
from pathlib import Path

CONFIG = "signoff/integrator1.toml"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
HEADER = re.compile(r"^\* run at (\w+), ")
PARAMETER = re.compile(r"^\.param (\w+)=(\S+)$", re.MULTILINE)
SUMMARY = re.compile(r"\w+=\S+(, \w+=\S+)*")

# ngspice returns 0 after a failed line in .control, so its messages count too
ERROR_LINE = re.compile(r"\berror\b|no such command", re.IGNORECASE)


class RunError(Exception):
    pass


def simulate(bench, out, corner, at, schematic=False, jobs=1, config=CONFIG):
    """Run one bench at one corner over the --at sweeps, and return its run folders by point."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    command += [f"--at={name}={','.join(str(value) for value in values)}" for name, values in at.items()]
    if schematic:
        command.append("--schematic")
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()

    # Exit 1 also means a missed row, so judge each run by its summary line and its log
    if done.returncode not in (0, 1):
        raise RunError(f"signoff sim {bench} exit {done.returncode}: {output[-400:]}")
    summaries = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if not summaries:
        raise RunError(f"signoff sim {bench} printed no run: {output[-400:]}")
    for line in summaries:
        if not SUMMARY.fullmatch(line.split(": ", 1)[1]):
            raise RunError(f"signoff sim: {line}")
    found = folders(out, bench)
    for folder in found.values():
        log = Path(folder) / "run.log"
        errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)] \
            if log.exists() else [f"{log} is missing"]
        if errors:
            raise RunError(f"{folder}: {errors[0].strip()}")
    return found


def point(folder):
    """Corner and parameters of a run, from the header that signoff writes into its deck."""
    try:
        text = (Path(folder) / "run.sp").read_text()
    except OSError as error:
        raise RunError(f"{folder}: no deck ({error.strerror})") from None
    corner = HEADER.match(text)
    if not corner:
        raise RunError(f"{folder}/run.sp: no '* run at CORNER' line first")
    try:
        values = {name: float(value) for name, value in PARAMETER.findall(text) if name in ("vdd", "units")}
    except ValueError:
        raise RunError(f"{folder}/run.sp: vdd or units is not a number") from None
    if "vdd" not in values:
        raise RunError(f"{folder}/run.sp: no .param vdd")
    return corner[1], values["vdd"], values.get("units")


def folders(out, bench):
    """Run folders of a bench under a signoff sim output folder, keyed by (corner, vdd, units)."""
    base = Path(out) / "spec" / bench
    found = {}
    for folder in sorted(base.glob("*")):
        if folder.is_dir():
            key = point(folder)
            if key in found:
                raise RunError(f"{base}: two runs at {key}")
            found[key] = folder
    if not found:
        raise RunError(f"{base}: no runs of bench {bench}")
    return found


def figures(folder, names):
    """The named figures that a run printed in its log and its post script's log."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for name, value in FIGURE.findall(path.read_text(errors="replace")):
            if name not in names:
                continue
            if name in found:
                raise RunError(f"{folder}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = math.nan
            if not math.isfinite(found[name]):
                raise RunError(f"{folder}/{log}: {name} = {value} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{folder}: no figure {', '.join(missing)}")
    return found
