import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from letvo import routed_netlist

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "letvo_cal" / "base"
SOURCES = [ROOT / "rtl" / "letvo_cal.sv", FLOW / "config.mk", FLOW / "constraint.sdc",
           FLOW / "make_tracks.tcl", FLOW / "fastroute.tcl", FLOW / "pre_cts.tcl"]
LIBERTY_DIR = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_SPICE = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Liberty corners and their supplies in V
LIBERTY = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
    "typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.20),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32),
}
SLACK_CORNERS = ("slow", "fast")
READ_CORNER = "typ"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_MINUTES = 5
FLOW_MINUTES = 30


class FlowError(Exception):
    pass


def results(work=WORK):
    return Path(work) / "results" / STAGE


def reports(work=WORK):
    return Path(work) / "reports" / STAGE


def logs(work=WORK):
    return Path(work) / "logs" / STAGE


def routed_files(work=WORK):
    return {
        "netlist": results(work) / "6_final.v",
        "spef": results(work) / "6_final.spef",
        "drc": reports(work) / "5_route_drc.rpt",
        "route_metrics": logs(work) / "5_2_route.json",
        "final_metrics": logs(work) / "6_report.json",
    }


def transistor_netlist(work=WORK):
    return Path(work) / "letvo_cal_routed.spice"


def power_report(corner, work=WORK):
    return Path(work) / f"power_{corner}.rpt"


def check_fresh(paths, sources=None):
    """Every path exists and is no older than any source."""
    sources = SOURCES if sources is None else sources
    newest = max(Path(source).stat().st_mtime for source in sources)
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FlowError(f"{path}: missing; run python3 -m letvo.flow run")
        if path.stat().st_mtime < newest:
            raise FlowError(f"{path}: older than the RTL or the flow's configuration; run python3 -m letvo.flow run")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


# route violations

def read_route_violations(metrics_text, drc_text):
    """Detailed route DRC violations from the flow's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    key = "detailedroute__route__drc_errors"
    count = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics: no count under {key}")

    markers = 0
    lines = drc_text.splitlines()
    for index, line in enumerate(lines):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
            if index + 2 >= len(lines) or not lines[index + 2].strip().startswith("bbox"):
                raise FlowError(f"DRC report line {index + 1}: violation without its box")
        elif not line.startswith(("\t", " ")):
            raise FlowError(f"DRC report line {index + 1}: unexpected {line!r}")
    if markers != count:
        raise FlowError(f"DRC report lists {markers} violations, the route metrics {count}")
    return count


# slack

def read_slack(text):
    """(setup, hold) worst slack in ns from the report of slack.tcl."""
    sections = {}
    current = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("liberty "):
            continue
        if ended:
            raise FlowError(f"slack report: {line!r} after its end")
        if line in ("setup", "hold"):
            if line in sections:
                raise FlowError(f"slack report: two {line} sections")
            current = line
            sections[current] = None
            continue
        if line == "end":
            ended = True
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match or current is None:
            raise FlowError(f"slack report: unexpected {line!r}")
        expected = "max" if current == "setup" else "min"
        if match.group(1) != expected or sections[current] is not None:
            raise FlowError(f"slack report: {line!r} in the {current} section")
        sections[current] = _number(match.group(2), f"{current} slack")
    if not ended:
        raise FlowError("slack report: truncated, no end line")
    for name in ("setup", "hold"):
        if sections.get(name) is None:
            raise FlowError(f"slack report: no {name} slack")
    return sections["setup"], sections["hold"]


def worst_slack(text):
    return min(read_slack(text))


def run_sta(script, environment, timeout=STA_MINUTES * 60):
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        run = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **environment), capture_output=True,
                             text=True, timeout=timeout, check=False)
    except FileNotFoundError:
        raise FlowError("sta is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{script.name} timed out") from None
    if run.returncode != 0:
        raise FlowError(f"{script.name} failed ({run.returncode}): {run.stderr.strip() or run.stdout[-2000:]}")
    return run.stdout


def liberty_path(corner):
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR / LIBERTY[corner][0]
    if not path.is_file():
        raise FlowError(f"{path}: no such Liberty file")
    return path


def sta_environment(corner, work=WORK):
    files = routed_files(work)
    return {"LETVO_LIBERTY": str(liberty_path(corner)), "LETVO_NETLIST": str(files["netlist"]),
            "LETVO_SPEF": str(files["spef"]), "LETVO_SDC": str(FLOW / "constraint.sdc"),
            "LETVO_SUPPLY": f"{LIBERTY[corner][1]:g}"}


# power

def read_power(text):
    """Supply and the design's total power by kind, in V and W, from the report of power.tcl."""
    supply = None
    total = None
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "supply_v" and len(fields) == 2:
            supply = _number(fields[1], "supply")
        elif fields[0] == "Total" and len(fields) in (5, 6):
            total = [_number(field, "total power") for field in fields[1:5]]
        elif fields[0] == "end" and len(fields) == 1:
            ended = True
    if not ended:
        raise FlowError("power report: truncated, no end line")
    if supply is None or not 0.5 < supply < 2.0:
        raise FlowError("power report: no supply")
    if total is None:
        raise FlowError("power report: no Total row")
    internal, switching, leakage, whole = total
    if min(total) < 0:
        raise FlowError("power report: negative power")
    if not math.isclose(internal + switching + leakage, whole, rel_tol=1e-3, abs_tol=1e-12):
        raise FlowError("power report: the Total row does not add up")
    return {"supply_v": supply, "internal_w": internal, "switching_w": switching,
            "leakage_w": leakage, "total_w": whole}


def power_sources():
    return SOURCES + [FLOW / "power.tcl", FLOW / "load.tcl"]


def logic_currents(work=WORK, sources=None):
    """(logic_read_current_ua, logic_standby_current_na) from the power reports of the routed logic."""
    sources = power_sources() if sources is None else sources
    paths = {corner: power_report(corner, work) for corner in LIBERTY}
    check_fresh(paths.values(), sources)
    powers = {}
    for corner, path in paths.items():
        try:
            powers[corner] = read_power(path.read_text())
        except FlowError as error:
            raise FlowError(f"{path}: {error}") from None
        if not math.isclose(powers[corner]["supply_v"], LIBERTY[corner][1]):
            raise FlowError(f"{path}: supply {powers[corner]['supply_v']} V, not {LIBERTY[corner][1]} V")

    read = powers[READ_CORNER]
    read_ua = read["total_w"] / read["supply_v"] * 1e6

    # No Liberty is characterised at 85 C, and the largest leakage of the 1.08 to
    # 1.32 V files (slow at 125 C) is about a tenth of what the kit's transistors
    # leak at ff, 1.32 V, 85 C. It is printed for comparison only; the standby
    # bench simulates the routed logic's transistors at its own corner.
    standby_na = max(power["leakage_w"] / power["supply_v"] for power in powers.values()) * 1e9
    return read_ua, standby_na


# commands

def run_flow(work=WORK):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # make runs from build/flow so that nothing of the flow lands in FLOW_HOME
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        try:
            run = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                 timeout=FLOW_MINUTES * 60, check=False)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow timed out after {FLOW_MINUTES} minutes; see {work / 'flow.log'}") from None
    if run.returncode != 0:
        raise FlowError(f"the flow failed ({run.returncode}); see {work / 'flow.log'}")
    check_fresh(routed_files(work).values())

    for corner in LIBERTY:
        text = run_sta(FLOW / "power.tcl", sta_environment(corner, work))
        read_power(text)
        power_report(corner, work).write_text(text)
    # the routed logic as the kit's transistors, for the standby bench at its own corner
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE
    if not kit.is_file():
        raise FlowError(f"{kit}: no such file")
    try:
        text = routed_netlist.spice_netlist(routed_files(work)["netlist"].read_text(), kit.read_text())
    except routed_netlist.NetlistError as error:
        raise FlowError(f"routed netlist: {error}") from None
    transistor_netlist(work).write_text(text)

    read_ua, standby_na = logic_currents(work)
    print(f"logic_read_current_ua = {read_ua:.4f}")
    print(f"logic_standby_current_na = {standby_na:.4f}")


def figures(work=WORK):
    files = routed_files(work)
    check_fresh(files.values())

    result = {"route_violations": read_route_violations(files["route_metrics"].read_text(),
                                                        files["drc"].read_text())}
    for corner in SLACK_CORNERS:
        text = run_sta(FLOW / "slack.tcl", sta_environment(corner, work))
        if f"liberty {LIBERTY[corner][0]}" not in text:
            raise FlowError(f"slack report of the {corner} corner names another Liberty file")
        setup, hold = read_slack(text)
        result[f"worst_slack_{corner}_ns"] = worst_slack(text)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold

    try:
        metrics = json.loads(files["final_metrics"].read_text())
        result["cells"] = int(metrics["finish__design__instance__count__stdcell"])
        result["cell_area_um2"] = float(metrics["finish__design__instance__area__stdcell"])
        result["core_area_um2"] = float(metrics["finish__design__core__area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{files['final_metrics']}: no cell count or area ({error})") from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.flow")
    parser.add_argument("command", choices=["run", "figures"])
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run_flow(WORK)
        else:
            for name, value in figures(WORK).items():
                print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
