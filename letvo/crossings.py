import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
SIGNOFF_CONFIG = Path("signoff/letvo.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
TABLE_BEGIN = ".. crossing results begin"
TABLE_END = ".. crossing results end"
TIMEOUT_S = 60 * 60

# blocks and the shortest bench that holds each, with the figures shown in the table
BENCHES = [
    ("decision", "precharge, colmux, sense_amp, sr_latch, column_ctrl", ["t_decision_ns"]),
    ("trim", "sense_amp trim banks and their drivers", ["trim_step_mv", "trim_step_max_mv", "trim_range_mv"]),
    ("edges", "column_ctrl", None),
    ("standby", "whole column, leakage", ["standby_current_na"]),
    ("noise", "sense_amp, noise", ["input_noise_mv", "t_int_ps", "dl_mid"]),
    ("column", "bitcell, write_driver, whole column", ["bit_errors", "cal_cycles", "read_current_ua"]),
]

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<body>.*)$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


class CrossingError(Exception):
    pass


@dataclass
class Run:
    bench: str
    crossing: str
    blocks: str
    command: str = ""
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlist: str = ""
    error: str = ""

    @property
    def ran(self):
        return bool(self.figures) and not self.error


def crossings(config=CONFIG):
    with open(config, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no corners")
    return corners


def bench_names(config=SIGNOFF_CONFIG):
    with open(config, "rb") as stream:
        return {bench["name"] for bench in tomllib.load(stream).get("bench", [])}


def parse_output(text, bench, corner):
    figures = {}
    rows = []
    error = ""
    netlist = ""
    seen = False
    for line in text.splitlines():
        line = line.strip()
        row = ROW_LINE.match(line)
        if row:
            rows.append({"name": row["name"], "status": row["status"], "text": row["text"]})
            continue
        if line.startswith("Not a sign-off."):
            netlist = "schematic" if "Schematic of" in line else line
            continue
        match = FIGURE_LINE.match(line)
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        seen = True
        body = match["body"]
        if body.startswith("ngspice:") or "=" not in body:
            error = body
            continue
        for item in body.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise CrossingError(f"{bench} at {corner}: cannot read {item!r}")
            figures[figure["name"]] = figure["value"]
    if not seen:
        error = error or f"{bench} at {corner}: signoff printed no figures"
    return figures, rows, netlist, error


def simulate(bench, corner, blocks, config=CONFIG, out=OUT):
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    run = Run(bench, corner, blocks, command=" ".join(command[:6]))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        run.error = f"timed out after {TIMEOUT_S} s"
        return run
    text = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{bench}.{corner}.log").write_text(text)
    try:
        run.figures, run.rows, run.netlist, run.error = parse_output(text, bench, corner)
    except CrossingError as error:
        run.error = str(error)
    if not run.error and result.returncode not in (0, 1):
        run.error = f"signoff exited with {result.returncode}"
    return run


def figure_text(run, shown):
    names = shown if shown is not None else list(run.figures)
    return ", ".join(f"{name} = {run.figures[name]}" for name in names if name in run.figures)


def row_text(run):
    return "; ".join(f"{row['name']} {row['status']}" for row in run.rows) or "no row"


def cell(text):
    return text.replace("\n", " ")


def render(runs, skipped):
    shown = {bench: figures for bench, _, figures in BENCHES}
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 10 34 28 16",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures",
        "     - Rows",
        "     - Run",
    ]
    for run in runs:
        if run.ran:
            figures, rows = figure_text(run, shown.get(run.bench)), row_text(run)
        else:
            figures, rows = f"no figure: {run.error}", row_text(run)
        lines += [
            f"   * - {run.crossing}",
            f"     - {run.bench}",
            f"     - {cell(figures)}",
            f"     - {cell(rows)}",
            f"     - ``{run.command}``, {run.netlist or 'no netlist reported'}",
        ]
    for bench, reason in skipped:
        lines += [
            "   * - every crossing",
            f"     - {bench}",
            f"     - not run: {reason}",
            "     - no row",
            "     - none",
        ]
    return "\n".join(lines) + "\n"


def write_table(table, doc=DOC):
    text = Path(doc).read_text()
    if TABLE_BEGIN not in text or TABLE_END not in text:
        raise CrossingError(f"{doc}: the markers {TABLE_BEGIN!r} and {TABLE_END!r} are missing")
    head, rest = text.split(TABLE_BEGIN, 1)
    _, tail = rest.split(TABLE_END, 1)
    Path(doc).write_text(f"{head}{TABLE_BEGIN}\n\n{table}\n{TABLE_END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at every crossing")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--render", action="store_true", help="write the table from the last results, run nothing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-doc", action="store_true", help="leave doc/crossings.rst as it is")
    arguments = parser.parse_args(argv)

    names = bench_names()
    corners = [corner["name"] for corner in crossings()]
    chosen = [corner for corner in corners if not arguments.crossing or corner in arguments.crossing]
    plan, skipped = [], []
    for bench, blocks, _ in BENCHES:
        if arguments.render or (arguments.bench and bench not in arguments.bench):
            continue
        if bench not in names:
            skipped.append((bench, f"{SIGNOFF_CONFIG} has no {bench} bench"))
            continue
        plan += [(bench, corner, blocks) for corner in chosen]

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda item: simulate(*item), plan))

    # a partial run keeps the last results of the runs that it left out
    results = OUT / "results.json"
    if (arguments.bench or arguments.crossing or arguments.render) and results.is_file():
        earlier = json.loads(results.read_text())
        done = {(run.bench, run.crossing) for run in runs}
        named = {bench for bench, _ in skipped} | {run.bench for run in runs}
        runs = [Run(**run) for run in earlier["runs"] if (run["bench"], run["crossing"]) not in done] + runs
        skipped += [tuple(item) for item in earlier["skipped"] if item[0] not in named]
    elif arguments.render:
        raise CrossingError(f"{results}: no earlier results to write")
    order = [bench for bench, _, _ in BENCHES] + [run.bench for run in runs]
    places = corners + [run.crossing for run in runs]
    runs.sort(key=lambda run: (order.index(run.bench), places.index(run.crossing)))

    OUT.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps({"runs": [asdict(run) for run in runs], "skipped": skipped}, indent=2))
    table = render(runs, skipped)
    (OUT / "table.rst").write_text(table)
    if not arguments.no_doc:
        write_table(table)

    failed = [run for run in runs if not run.ran]
    for run in runs:
        state = "ran" if run.ran else f"FAILED ({run.error})"
        print(f"{run.bench} {run.crossing}: {state}; {figure_text(run, None)}; {row_text(run)}")
    for bench, reason in skipped:
        print(f"{bench}: not run, {reason}")
    print(f"runs: {len(runs) - len(failed)} ran, {len(failed)} failed; benches not run: {len(skipped)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
