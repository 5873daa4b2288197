import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from letvo import measure, model
from letvo.raw import RawFileError, read_transient

ROOT = Path(__file__).resolve().parents[1]
SEARCH_LIBRARY = ROOT / "build" / "search" / "offset_search_cosim.so"
LOGIC_LIBRARY = ROOT / "build" / "cosim" / "letvo_cal_cosim.so"
LOGIC_SUBCIRCUIT = ROOT / "spice" / "letvo_cal.spice"
DECK_TEMPLATE = ROOT / "benches" / "calibration.sp"
BENCH_LOGIC = "letvo_cal_bench"
HOLD_CELL = "code_hold"
PLACEHOLDER = re.compile(r"\$([A-Z][A-Z_]*)")
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

DECK_NAME = "calibration.sp"
RAW_NAME = "calibration.raw"
LOG_NAME = "calibration.log"

MAX_CYCLES = 200
RESOLUTION_MV = 0.1
MSB_RESOLUTION_MV = 0.25
MSB = 1 << (model.TRIM_BITS - 1)
BENCH_CELLS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_and2_1"]
LISTED_CELLS = ["column_ctrl", "precharge", "colmux", "write_driver", "sense_amp", "sr_latch"]

# phases of the bench, in their order
BEFORE, LARGEST, CALIBRATION, AFTER = range(4)
PHASES = ["before trim", "with the largest bit forced", "in calibration", "after calibration"]

# sample points within a cycle, from its rising edge or from the next one
STATE_SAMPLE_NS = 2.5
SPLIT_BEFORE_FALL_NS = 0.2
DECISION_BEFORE_RISE_NS = 0.5

TRIM_BITS = [f"trim_{side}{bit}" for side in "pn" for bit in range(5)]
LOGIC_OUTPUTS = ["cal_busy_l"] + [f"code_{side}{bit}" for side in "pn" for bit in range(5)]
FORCE_MARKS = ["force_p", "force_n"]
SAVED = ["clk", "dout", "rst_n", "en", "cal_busy", "ctrl_busy", "split", "trial", "side"] + FORCE_MARKS + [
    "finished"] + TRIM_BITS + LOGIC_OUTPUTS
VECTORS = [f"v({name})" for name in SAVED]

# ngspice reports these and can still exit with status 0
GMIN_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
SOURCE_STEPPING_DONE = re.compile(r"source stepping completed", re.IGNORECASE)
LOG_FAULTS = re.compile(
    r"error|failed|cannot open|can't open|not found|non-existent|timestep too small|singular matrix"
    r"|convergence|mismatched",
    re.IGNORECASE,
)
STOP_MET = "condition met: stop"
# the deck's trtol for the analog part with code models present and its largest step, and ngspice's stop that sends
# a run back with a shorter largest step, then to trtol 1
FAST_TRTOL = "set xtrtol=5"
TRANSIENT = "tran 100p 2001n 0 1n"
SHORT_STEP = "tran 100p 2001n 0 250p"
TIME_STEP_STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
# ngspice's stop when no operating point is found, and the shunt that the run is repeated with
OPERATING_POINT_FAILED = re.compile(r"timestep too small; initial timepoint", re.IGNORECASE)
SHUNT = "rshunt=1e12"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    start: float
    rst_n: int
    en: int
    cal_busy: int
    ctrl_busy: int
    trial: int
    side: int
    split_mv: float
    decision: int
    code: int
    forced: int = 0
    logic_high: int = 0


@dataclass(frozen=True)
class Trial:
    split_mv: float
    decision: int
    previous: int


@dataclass(frozen=True)
class Search:
    low_mv: float
    high_mv: float

    @property
    def trip_mv(self):
        return (self.low_mv + self.high_mv) / 2


# deck

def fill_deck(template, header, netlist, extra_cells, logic, root):
    """The bench's deck with its include files and the project's root in place of the $NAME fields.

    The kit cells' include line is dropped when the netlist file holds them all.
    """
    if extra_cells is None:
        template, dropped = re.subn(r"(?im)^\.include\s+\$BENCH_CELLS\s*\n", "", template)
        if dropped != 1:
            raise BenchError("the deck has no single include line of $BENCH_CELLS")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "BENCH_CELLS": extra_cells,
              "LOGIC_MODEL": logic, "ROOT": root}
    missing = [name for name, value in values.items() if value is not None and f"${name}" not in template]
    if missing:
        raise BenchError(f"the deck has no ${missing[0]}")
    unknown = sorted(set(PLACEHOLDER.findall(template)) - {name for name, value in values.items() if value is not None})
    if unknown:
        raise BenchError(f"the deck has an unknown field ${unknown[0]}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_subcircuits(kit_text, names):
    """The kit's definitions of the named cells; each must be found."""
    found = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*", kit_text):
        name = match.group(1).lower()
        if name in names and name not in found:
            found[name] = match.group(0).strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"kit cell library has no {', '.join(missing)}")
    return "\n\n".join(found[name] for name in names) + "\n"


def _statement(lines, start):
    """Index one past the last line of the statement that begins at start (its + lines)."""
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    return end


def bench_logic(text):
    """The logic's subcircuit with the bench's gates between its outputs and its output bridges.

    Three more ports: force_p_d and force_n_d, digital nodes from the bench's search, and awake,
    code hold's cal_busy. Either force clears every bit but that side's largest, which it sets;
    with both low the logic's own code passes. Once awake falls every output goes to zero, as
    those of the switched-off logic would, so that only the latches hold the code.
    """
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+letvo_cal\s", line)]
    bridges = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*aout\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.ends\b", line)]
    if len(heads) != 1 or len(bridges) != 1 or len(ends) != 1:
        raise BenchError("the logic's subcircuit has no single .subckt letvo_cal, aout bridge and .ends")

    head_end = _statement(lines, heads[0])
    lines[heads[0]] = re.sub(r"(?i)letvo_cal", BENCH_LOGIC, lines[heads[0]], count=1)
    lines[head_end - 1] += " force_p_d force_n_d awake"

    bridge_end = _statement(lines, bridges[0])
    inputs = " ".join(lines[bridges[0]:bridge_end])
    inputs = inputs[inputs.index("["):inputs.index("]") + 1]
    renamed = 0
    for index in range(bridges[0], bridge_end):
        lines[index], count = re.subn(r"\b(trim_[pn][0-4]|cal_busy)_d\b", r"\1_o", lines[index])
        renamed += count
    if renamed != 11 or "trim_p0_d" not in inputs or "cal_busy_d" not in inputs:
        raise BenchError(f"the logic's output bridge names {renamed} of its 11 outputs")

    gates = [
        "* bench override: the largest bit alone on one side while the search asks for it",
        "ahold [force_p_d force_n_d] hold_d bench_nor",
    ]
    for side in "pn":
        for bit in range(5):
            gates.append(f"akeep_{side}{bit} [trim_{side}{bit}_d hold_d] trim_{side}{bit}_k bench_and")
        gates.append(f"aforce_{side}4 [trim_{side}4_k force_{side}_d] trim_{side}4_f bench_or")
    gates += [
        "* outputs to zero once awake has fallen",
        "* The real outputs fall only after the switch has opened, a few gate delays after awake, and then with",
        "* vdd_cal over microseconds. Zeroed 50 ps after cal_busy, a held node dipped by a third of the supply at tt",
        "* while the latches closed, so the outputs fall 2 ns after cal_busy, a cycle ahead of the first read.",
        "aawake [awake] [awake_d] bench_awake",
        ".model bench_awake adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
        "+ rise_delay=10p fall_delay=2n",
        "aoff_busy [cal_busy_d awake_d] cal_busy_o bench_and",
    ]
    for side in "pn":
        for bit in range(5):
            kept = f"trim_{side}{bit}_f" if bit == model.TRIM_BITS - 1 else f"trim_{side}{bit}_k"
            gates.append(f"aoff_{side}{bit} [{kept} awake_d] trim_{side}{bit}_o bench_and")
    for name, kind in (("bench_nor", "d_nor"), ("bench_and", "d_and"), ("bench_or", "d_or")):
        gates.append(f".model {name} {kind} rise_delay=10p fall_delay=10p input_load=1f")
    lines[ends[0]:ends[0]] = gates
    lines[ends[0] + len(gates)] = re.sub(r"(?i)letvo_cal\b", BENCH_LOGIC, lines[ends[0] + len(gates)])
    return "\n".join(lines)


def listed_netlist(header, netlist):
    """Subcircuits that the netlist file defines, once both files exist and every listed block is among them.

    The netlist file holds the kit cells of the listed blocks only.
    """
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"{what} file {path} is missing")
    defined = subcircuit_names(Path(netlist).read_text())
    missing = [name for name in LISTED_CELLS if name not in defined]
    if missing:
        raise BenchError(f"netlist file {netlist} has no {', '.join(missing)}")
    return defined


def bench_cells(folder, needed, pdk_root):
    """The kit cells that a bench needs beyond the netlist file, written into folder; None when there are none."""
    if not needed:
        return None
    kit = Path(pdk_root) / KIT_CELLS
    if not kit.is_file():
        raise BenchError(f"{kit} is missing")
    extra = folder / "bench_cells.spice"
    extra.write_text(kit_subcircuits(kit.read_text(), needed))
    return extra


def _require_library(library, sources):
    if not library.is_file():
        raise BenchError(f"{library} is missing (make cosim search)")
    built = library.stat().st_mtime
    stale = [source for source in sources if source.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{library} is older than {stale[0]} (make cosim search)")


def prepare(folder, header, netlist, pdk_root):
    """Write the deck and its own include files into folder."""
    header = Path(header)
    netlist = Path(netlist)
    defined = listed_netlist(header, netlist)
    if HOLD_CELL not in defined:
        raise BenchError(f"netlist file {netlist} has no {HOLD_CELL}")
    _require_library(SEARCH_LIBRARY, [ROOT / "benches" / "offset_search.sv",
                                      ROOT / "benches" / "offset_search_cosim.v"])
    _require_library(LOGIC_LIBRARY, [ROOT / "rtl" / "letvo_cal.sv", ROOT / "rtl" / "letvo_cal_cosim.v"])

    extra = bench_cells(folder, [name for name in BENCH_CELLS if name not in defined], pdk_root)

    logic = folder / "letvo_cal.spice"
    logic.write_text(bench_logic(LOGIC_SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))))
    deck = folder / DECK_NAME
    deck.write_text(fill_deck(DECK_TEMPLATE.read_text(), header.resolve(), netlist.resolve(), extra, logic, ROOT))
    return deck


def log_faults(text):
    faults = []
    stopped = False
    gmin_failures = []
    for line in text.splitlines():
        # the stop condition pauses the transient, and with code models present
        # ngspice words that pause as a convergence failure on the next line
        if stopped and line.startswith("doAnalyses:"):
            stopped = False
            continue
        stopped = STOP_MET in line

        # a failed gmin stepping is harmless once source stepping finds the operating point
        if GMIN_FAILED.search(line):
            gmin_failures.append(line.strip())
            continue
        if SOURCE_STEPPING_DONE.search(line):
            gmin_failures = []
            continue

        if not stopped and LOG_FAULTS.search(line):
            faults.append(line.strip())
    return gmin_failures + faults


def slow_deck(text):
    """The deck without its xtrtol line, so that ngspice keeps trtol at 1 for the rerun."""
    lines = text.split("\n")
    kept = [line for line in lines if line.strip() != FAST_TRTOL]
    if len(kept) != len(lines) - 1:
        raise BenchError(f"the deck has no single '{FAST_TRTOL}' line to drop")
    return "\n".join(kept)


def short_step_deck(text):
    """The deck with its transient's largest step cut from 1 ns to 250 ps."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip() == TRANSIENT]
    if len(found) != 1:
        raise BenchError(f"the deck has no single '{TRANSIENT}' line to shorten")
    lines[found[0]] = SHORT_STEP
    return "\n".join(lines)


def time_step_stop(log):
    """Time in s at which ngspice stopped with a time step too small, or None."""
    match = TIME_STEP_STOP.search(log)
    return float(match.group(1)) if match else None


def run_ngspice(folder, deck_name, log_name):
    """Run one deck in batch mode; returns its exit status, its log and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    (folder / log_name).write_text(log)
    return run.returncode, log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def _run(folder):
    return run_ngspice(folder, DECK_NAME, LOG_NAME)


def shunted_deck(text):
    """The deck with a 1 Tohm shunt from every node to ground added to its options."""
    lines = text.split("\n")
    options = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.options\s", line)]
    if len(options) != 1 or SHUNT in lines[options[0]]:
        raise BenchError("the deck has no single .options line without the shunt")
    lines[options[0]] += " " + SHUNT
    return "\n".join(lines)


def simulate(folder):
    """Run the deck in folder; returns the CPU seconds that ngspice took.

    A run that finds no operating point is run once more with a 1 Tohm shunt on every node
    (doc/failures/calibration_operating_point.rst). A run that stops with a time step too small is run
    once more with a largest step of 250 ps, and if that stops too, with trtol 1, ngspice's own setting
    with code models (doc/failures/calibration_timestep.rst).
    """
    status, log, seconds = _run(folder)
    if status != 0 and OPERATING_POINT_FAILED.search(log):
        (folder / LOG_NAME).rename(folder / ("operating_point_" + LOG_NAME))
        deck = folder / DECK_NAME
        deck.write_text(shunted_deck(deck.read_text()))
        print(f"calibration: ngspice found no operating point; run again with {SHUNT}", file=sys.stderr)
        status, log, more = _run(folder)
        seconds += more
    for saved, change, what in (("long_step_", short_step_deck, "a largest step of 250 ps"),
                                ("xtrtol_", slow_deck, "trtol 1")):
        stop = time_step_stop(log) if status != 0 else None
        if stop is None:
            break
        (folder / LOG_NAME).rename(folder / (saved + LOG_NAME))
        deck = folder / DECK_NAME
        deck.write_text(change(deck.read_text()))
        print(f"calibration: ngspice stopped with a time step too small at {stop * 1e9:.2f} ns after "
              f"{seconds:.1f} s of CPU; run again with {what}", file=sys.stderr)
        status, log, more = _run(folder)
        seconds += more
    if status != 0:
        raise BenchError(f"ngspice exited with status {status}, see {folder / LOG_NAME}")
    faults = log_faults(log)
    if faults:
        raise BenchError("ngspice reported: " + "; ".join(faults[:5]))
    return seconds


# waveform to cycles

def _level(time, values, moment, supply):
    return measure.to_bit(float(measure.sample(time, values, moment)[0]), supply)


def decode_code(levels):
    """Signed trim code from the ten trim bits (0 or 1), positive for trim_p."""
    trim_p = sum(levels[f"trim_p{bit}"] << bit for bit in range(5))
    trim_n = sum(levels[f"trim_n{bit}"] << bit for bit in range(5))
    if trim_p and trim_n:
        raise BenchError(f"both trim sides enabled (trim_p {trim_p}, trim_n {trim_n})")
    return trim_p - trim_n


def read_cycles(time, vectors, supply):
    """One record for each cycle that has a rising edge after it."""
    half = supply / 2
    rises = measure.crossings(time, vectors["v(clk)"], half, "rise")
    falls = measure.crossings(time, vectors["v(clk)"], half, "fall")
    if rises.size < 2:
        raise BenchError("fewer than two rising clk edges")
    cycles = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling clk edges in the cycle from {start * 1e9:.2f} ns")
        state = start + STATE_SAMPLE_NS * 1e-9
        sense = inside[0] - SPLIT_BEFORE_FALL_NS * 1e-9
        try:
            levels = {name: _level(time, vectors[f"v({name})"], sense, supply) for name in TRIM_BITS}
            cycles.append(Cycle(
                start=float(start),
                rst_n=_level(time, vectors["v(rst_n)"], state, supply),
                en=_level(time, vectors["v(en)"], state, supply),
                cal_busy=_level(time, vectors["v(cal_busy)"], state, supply),
                ctrl_busy=_level(time, vectors["v(ctrl_busy)"], state, supply),
                trial=_level(time, vectors["v(trial)"], state, 1.0),
                side=_level(time, vectors["v(side)"], state, 1.0),
                split_mv=float(measure.sample(time, vectors["v(split)"], sense)[0]) * 1e3,
                decision=_level(time, vectors["v(dout)"], end - DECISION_BEFORE_RISE_NS * 1e-9, supply),
                code=decode_code(levels),
                forced=max(_level(time, vectors[f"v({name})"], state, 1.0) for name in FORCE_MARKS),
                logic_high=max(_level(time, vectors[f"v({name})"], state, supply) for name in LOGIC_OUTPUTS),
            ))
        except measure.MeasureError as error:
            raise BenchError(f"cycle from {start * 1e9:.2f} ns: {error}") from None
    return cycles


# searches

def bracket(trials, side, resolution_mv=RESOLUTION_MV):
    """The split interval, in mV, that holds the trip point of one search.

    Every trial must follow a decision equal to side, all splits decided 0 must
    lie below all splits decided 1, and both ends must have been tried.
    """
    if not trials:
        raise BenchError(f"no trials in the search after a {side}")
    for trial in trials:
        if trial.previous != side:
            raise BenchError(f"a trial at {trial.split_mv:.4f} mV follows a {trial.previous}, not a {side}")
    zeros = [trial.split_mv for trial in trials if trial.decision == 0]
    ones = [trial.split_mv for trial in trials if trial.decision == 1]
    if not zeros or not ones:
        decided = "1" if not zeros else "0"
        raise BenchError(f"every trial after a {side} decided {decided}, so the offset is outside the search range")
    low, high = max(zeros), min(ones)
    if not low < high:
        raise BenchError(f"decisions after a {side} are not monotonic: 0 at {low:.4f} mV, 1 at {high:.4f} mV")
    if high - low > resolution_mv + 1e-6:
        raise BenchError(f"search after a {side} ended {high - low:.4f} mV wide, wider than {resolution_mv} mV")
    return Search(low, high)


def trials_of(cycles, keep):
    """Trials of the cycles that keep accepts, split by the forced previous decision."""
    found = {0: [], 1: []}
    for previous, cycle in zip(cycles, cycles[1:]):
        if cycle.trial and keep(cycle):
            found[cycle.side].append(Trial(cycle.split_mv, cycle.decision, previous.decision))
    return found


def constant_code(cycles, what):
    codes = {cycle.code for cycle in cycles}
    if len(codes) != 1:
        raise BenchError(f"trim code changes {what}: {sorted(codes)}")
    return codes.pop()


def cal_cycles(time, vectors, supply):
    """measure.cal_cycles, with cal_busy required high at the first rising clk edge after the release."""
    clk, rst_n, cal_busy = vectors["v(clk)"], vectors["v(rst_n)"], vectors["v(cal_busy)"]
    try:
        release = measure.first_crossing(time, rst_n, supply / 2, "rise")
        first = measure.first_crossing(time, clk, supply / 2, "rise", after=release)
        busy = _level(time, cal_busy, first + STATE_SAMPLE_NS * 1e-9, supply)
        count = measure.cal_cycles(time, clk, rst_n, cal_busy, supply)
    except measure.MeasureError as error:
        raise BenchError(f"calibration not seen: {error}") from None
    # no edge counted means that cal_busy fell before the first edge
    if not busy or count == 0:
        raise BenchError("cal_busy is not high after the first clk edge of calibration")
    return count


def logic_final_code(time, vectors, supply):
    """The code that the logic drives at the edge where cal_busy_l falls, the one that makes its code final."""
    falls = measure.crossings(time, vectors["v(cal_busy_l)"], supply / 2, "fall")
    if falls.size != 1:
        raise BenchError(f"cal_busy_l falls {falls.size} times, not once")
    moment = falls[0] + STATE_SAMPLE_NS * 1e-9
    try:
        levels = {name: _level(time, vectors[f"v({name.replace('trim', 'code')})"], moment, supply)
                  for name in TRIM_BITS}
    except measure.MeasureError as error:
        raise BenchError(f"the logic's final code: {error}") from None
    return decode_code(levels)


def offsets(trips):
    """Offset and hysteresis, signed, from the trip points after a 0 and after a 1."""
    return (trips[0] + trips[1]) / 2, trips[0] - trips[1]


def trim_step(offset_before, offset_after, code):
    # mean shift of the trip point per unit of code, signed offsets, so a
    # trim that pushes the wrong way comes out negative
    if code == 0:
        return None
    return (offset_before - offset_after) / code


def check_sign(offset_before, hysteresis, code, margin_mv=1.0):
    """A trim side that disagrees with a clear offset before trim means a swapped sign."""
    if code == 0 or abs(offset_before) <= abs(hysteresis) / 2 + margin_mv:
        return
    if (code > 0) != (offset_before > 0):
        raise BenchError(f"final code {code} has the wrong sign for an offset of {offset_before:.3f} mV")


def phase_of(cycle):
    # once rst_n has risen the latches can close at any edge, so a force there may reach nothing
    if cycle.forced and cycle.rst_n:
        raise BenchError(f"the largest bit is forced after the release of rst_n, in the cycle from "
                         f"{cycle.start * 1e9:.2f} ns")
    if not cycle.en:
        if not cycle.rst_n:
            raise BenchError(f"en is low with rst_n low in the cycle from {cycle.start * 1e9:.2f} ns")
        return CALIBRATION
    if cycle.forced:
        return LARGEST
    return AFTER if cycle.rst_n else BEFORE


def split_phases(cycles):
    """Cycles before trim, with the largest bit forced, in calibration and after it, each phase in one run."""
    phases = [[] for _ in PHASES]
    latest = BEFORE
    for cycle in cycles:
        phase = phase_of(cycle)
        if phase < latest:
            raise BenchError(f"a cycle {PHASES[phase]} at {cycle.start * 1e9:.2f} ns comes after the cycles "
                             f"{PHASES[latest]}")
        latest = phase
        phases[phase].append(cycle)
    missing = [PHASES[phase] for phase, found in enumerate(phases) if not found]
    if missing:
        raise BenchError(f"no cycles {' or '.join(missing)}")
    return phases


def search_trials(cycles, what):
    """Trials of one phase's search, split by the previous decision, which must be of the same phase."""
    if cycles[0].trial:
        raise BenchError(f"the first read {what} is a trial with no decision of its own phase before it")
    return trials_of(cycles, lambda cycle: True)


def analyse(raw_path, supply):
    try:
        time, vectors = read_transient(raw_path, VECTORS)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    if not 0.5 < float(vectors["v(finished)"][-1]):
        raise BenchError(f"the searches did not finish within {MAX_CYCLES} cycles")
    cycles = read_cycles(time, vectors, supply)
    before, largest, _, after = split_phases(cycles)

    # the latches are open until calibration ends, and hold alone after it
    if any(cycle.ctrl_busy for cycle in before + largest + after):
        raise BenchError("column control sees cal_busy high in a read cycle of the search")
    if not all(cycle.cal_busy for cycle in before + largest):
        raise BenchError("cal_busy is low in reset, so the latches do not pass the code before calibration")
    if any(cycle.cal_busy for cycle in after):
        raise BenchError("cal_busy is high in a read cycle after calibration")
    if any(cycle.logic_high for cycle in after):
        raise BenchError("an output of the logic is high after calibration, so the reads do not show the held code")

    if constant_code(before, "before calibration") != 0:
        raise BenchError("trim code is not zero before calibration")
    largest_code = constant_code(largest, "with the largest bit forced")
    if abs(largest_code) != MSB:
        raise BenchError(f"the forced code is {largest_code}, not the largest bit alone")
    code = constant_code(after, "after calibration")
    final = logic_final_code(time, vectors, supply)
    if final != code:
        raise BenchError(f"the held code {code:+d} is not the logic's final code {final:+d}")

    # before trim and at the largest bit the trip point is approached after a 0 only; after calibration from both
    found = search_trials(before, PHASES[BEFORE])
    if found[1]:
        raise BenchError("the search before trim has trials after a 1; it approaches after a 0 only")
    offset_before = bracket(found[0], 0).trip_mv
    if (largest_code > 0) != (offset_before >= 0):
        raise BenchError(f"the largest bit is forced on the {'p' if largest_code > 0 else 'n'} side for an offset "
                         f"before trim of {offset_before:.4f} mV")
    found = search_trials(largest, PHASES[LARGEST])
    if found[1]:
        raise BenchError("the search at the largest bit has trials after a 1; it approaches after a 0 only")
    offset_largest = bracket(found[0], 0, MSB_RESOLUTION_MV).trip_mv
    found = search_trials(after, PHASES[AFTER])
    offset_after, hysteresis_after = offsets({side: bracket(found[side], side).trip_mv for side in (0, 1)})
    check_sign(offset_before, hysteresis_after, code)

    figures = {}
    figures["offset_before_mv"] = abs(offset_before)
    figures["offset_after_mv"] = abs(offset_after)
    figures["hysteresis_after_mv"] = abs(hysteresis_after)
    step = trim_step(offset_before, offset_after, code)
    if step is not None:
        figures["trim_step_mv"] = step
    figures["final_code"] = code
    figures["cal_cycles"] = cal_cycles(time, vectors, supply)
    figures.update(model_figures(offset_before, offset_after, code, offset_largest, largest_code))
    return figures, {"offset_before": offset_before, "offset_after": offset_after, "offset_largest": offset_largest}


def model_figures(offset_before, offset_after, code, offset_largest, largest_code):
    """The model's noise-free search on this sample's offset before trim and largest bit.

    The model's weights are binary, 2^k units of a 16th of the largest bit's weight, on both sides.
    """
    side = 1 if largest_code > 0 else -1
    unit = side * (offset_before - offset_largest) / MSB
    if not unit > 0:
        raise BenchError(f"the largest bit on the {'p' if side > 0 else 'n'} side moves the offset the wrong way "
                         f"({offset_before:.4f} to {offset_largest:.4f} mV)")
    weights = model.binary_weights(unit)
    model_code = int(model.search(offset_before, weights, weights)[0])
    model_residual = float(model.offset_mv(model_code, offset_before, weights, weights))
    return {
        "model_code_error_steps": abs(model_code - code),
        "model_residual_error_mv": abs(model_residual - offset_after),
        "model_final_code": model_code,
        "model_step_mv": unit,
        "offset_largest_bit_mv": abs(offset_largest),
    }


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def parse_supply(text):
    try:
        return measure.parse_supply(text)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.calibration")
    parser.add_argument("--raw", help="analyse this raw file and simulate nothing")
    arguments = parser.parse_args(argv)

    try:
        supply = parse_supply(environment("SIGNOFF_VDD"))
        if arguments.raw:
            raw_path = Path(arguments.raw)
        else:
            folder = Path(environment("SIGNOFF_DIR")).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            prepare(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                    environment("PDK_ROOT"))
            seconds = simulate(folder)
            print(f"calibration: ngspice took {seconds:.1f} s of CPU time", file=sys.stderr)
            raw_path = folder / RAW_NAME
        figures, signed = analyse(raw_path, supply)
        text = format_figures(figures)
    except BenchError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    if "trim_step_mv" not in figures:
        print("calibration: final code is zero, so trim_step_mv is not defined", file=sys.stderr)
    print(f"calibration: signed offsets {signed['offset_before']:.4f} mV before trim, "
          f"{signed['offset_after']:.4f} mV after", file=sys.stderr)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
