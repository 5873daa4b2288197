import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "letvo_cal.sv"
MODEL = ROOT / "benches" / "letvo_cal_model.sv"

COMPILE_SECONDS = 120
RUN_SECONDS = 600

FIGURE = re.compile(r"(\w+) = (-?\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
MISS_PREFIX = "fail "


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Output:
    figures: dict
    misses: list


def parse(text, required):
    figures = {}
    misses = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if line.startswith(MISS_PREFIX):
            misses.append(line)
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"output line {number} is not understood: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"output line {number} prints {name} a second time")
        figures[name] = int(value)

    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return Output(figures, misses)


def _run(command, folder, seconds):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} could not be started: {error}") from None


def simulate(name, bench, folder, logic=LOGIC):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    sources = [MODEL, Path(bench), Path(logic)]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source}: no such file")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    build = _run(["iverilog", "-g2012", "-o", str(image), *(str(source.resolve()) for source in sources)],
                 folder, COMPILE_SECONDS)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with status {build.returncode}:\n{build.stderr.strip()}")
    if build.stderr.strip():
        print(build.stderr.strip(), file=sys.stderr)

    run = _run(["vvp", "-n", str(image)], folder, RUN_SECONDS)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with status {run.returncode}:\n{run.stderr.strip()}")
    # vvp reports runtime errors on stderr and can still exit with status 0
    if run.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{run.stderr.strip()}")
    return run.stdout


def main(name, bench, required, check, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m letvo.{name}")
    parser.add_argument("--folder", help="work in this folder instead of $SIGNOFF_DIR")
    parser.add_argument("--logic", default=str(LOGIC), help="calibration logic to simulate")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set and no --folder is given")
        output = parse(simulate(name, bench, folder, arguments.logic), required)
        check(output)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for miss in output.misses:
        print(f"{name}: {miss}", file=sys.stderr)
    for figure, value in output.figures.items():
        print(f"{figure} = {value}")
    return 0
