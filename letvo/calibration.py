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
FORCED_LOGIC = "letvo_cal_forced"
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

DECK_NAME = "calibration.sp"
RAW_NAME = "calibration.raw"
LOG_NAME = "calibration.log"

CYCLE_NS = 10.0
FIRST_RISE_NS = 1.0
MAX_CYCLES = 200
RESOLUTION_MV = 0.1
MSB_RESOLUTION_MV = 0.25
MSB = 1 << (model.TRIM_BITS - 1)
SPLIT_STEP_MV = 1 / 16
SPLIT_BITS = 12
BENCH_CELLS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_and2_1"]
LISTED_CELLS = ["column_ctrl", "precharge", "colmux", "write_driver", "sense_amp", "sr_latch"]

# sample points within a cycle, from its rising edge or from the next one
STATE_SAMPLE_NS = 2.5
SPLIT_BEFORE_FALL_NS = 0.2
DECISION_BEFORE_RISE_NS = 0.5

TRIM_BITS = [f"trim_{side}{bit}" for side in "pn" for bit in range(5)]
SPLIT_NODES = [f"split{bit}" for bit in range(SPLIT_BITS)]
FORCE_MARKS = ["force_p", "force_n"]
SAVED = ["clk", "dout", "rst_n", "en", "cal_busy", "ctrl_busy", "split", "trial", "side"] + FORCE_MARKS + [
    "finished"] + TRIM_BITS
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
# the deck's trtol for the analog part with code models present, and ngspice's stop that sends a run back to trtol 1
FAST_TRTOL = "set xtrtol=5"
TIME_STEP_STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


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

def _bus(prefix, names):
    return " ".join(f"{prefix}{name}" for name in names)


def deck_text(header, netlist, extra_cells, logic, library):
    split_msb_first = [f"split{bit}" for bit in reversed(range(SPLIT_BITS))]
    weights = " + ".join(f"{2**bit}*v(split{bit})" for bit in range(SPLIT_BITS - 1))
    sign_weight = 2 ** (SPLIT_BITS - 1)
    marks = split_msb_first + ["trial", "side", "force_p", "force_n", "finished"]
    trims = " ".join(TRIM_BITS)
    includes = [header, netlist] + ([extra_cells] if extra_cells else []) + [logic]
    t_stop = FIRST_RISE_NS + MAX_CYCLES * CYCLE_NS
    lines = [
        "Letvo calibration: offset before trim, calibration and offset after trim on one mismatch sample",
        *[f".include {path}" for path in includes],
        ".options method=gear reltol=1e-4",
        "",
        "* supplies: the read path alone on vcolumn, the bench drivers on vbench",
        "vcolumn vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* clock and inputs through kit drivers",
        f"vclk_src clk_src 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n 100p 100p 4.9n {CYCLE_NS}n)",
        "xclk_drv clk clk_src vbench 0 sg13g2_buf_2",
        "vlo lo_src 0 0",
        "xwe_drv we lo_src vbench 0 sg13g2_buf_1",
        "xdin_drv din lo_src vbench 0 sg13g2_buf_1",
        "xsel_drv sel lo_src vbench 0 sg13g2_buf_1",
        "xrst_n_drv rst_n rst_n_src vbench 0 sg13g2_buf_1",
        "xen_drv en en_src vbench 0 sg13g2_buf_1",
        "",
        "* offset search, which samples dout at each rising clk edge",
        "asearch_in [cal_busy dout clk] [cal_busy_d dout_d clk_d] search_in",
        ".model search_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
        "+ rise_delay=10p fall_delay=10p",
        "asearch [cal_busy_d dout_d clk_d]",
        f"+ [{_bus('', [name + '_d' for name in split_msb_first])}",
        "+ rst_n_d en_d trial_d side_d force_p_d force_n_d finished_d] search",
        "* Each d_cosim instance needs its own irreversible place; two on the default crash ngspice.",
        f'.model search d_cosim simulation="{library}" delay=100p irreversible=2',
        "asearch_drive [rst_n_d en_d] [rst_n_src en_src] search_drive",
        ".model search_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}",
        "+ input_load=1f t_rise=100p t_fall=100p",
        f"asearch_marks [{_bus('', [name + '_d' for name in marks])}]",
        f"+ [{' '.join(marks)}] search_marks",
        ".model search_marks dac_bridge out_low=0 out_high=1 out_undef=0.5",
        "+ input_load=1f t_rise=100p t_fall=100p",
        "",
        "* split source, ideal on the bench side, in steps of 1/16 mV",
        "* One bitline stays at the precharge level and the other is lowered, each through 20k.",
        f"bsplit split 0 v={SPLIT_STEP_MV * 1e-3:.4e}*({weights} - {sign_weight}*v(split{SPLIT_BITS - 1}))",
        "bbl bl_src 0 v={vdd} - max(-v(split), 0)",
        "bblb blb_src 0 v={vdd} - max(v(split), 0)",
        "rsplit_p bl_src bl_a 20k",
        "rsplit_n blb_src blb_a 20k",
        "",
        "* read path as in the column, column b idle",
        "* The bitcells are left out, because no word line rises in this bench.",
        "* The logic holds cal_busy high in reset, which would keep the precharge on against the split.",
        "* The control block sees it masked by rst_n, so reads at code zero give the offset before trim.",
        "xbusy_mask ctrl_busy cal_busy rst_n vbench 0 sg13g2_and2_1",
        "xctrl clk en we sel ctrl_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl",
        "xpre_a bl_a blb_a pre_n vdd precharge",
        "xpre_b bl_b blb_b pre_n vdd precharge",
        "xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux",
        "xwrite dl dlb din wen wen_n vdd 0 write_driver",
        f"xsense dl dlb sae outp outn {trims} vdd 0 sense_amp",
        "xlatch outp outn q vdd 0 sr_latch",
        "xdout dout q vdd 0 sg13g2_buf_1",
        f"xcal clk rst_n dout cal_busy {trims} vdd 0 force_p_d force_n_d {FORCED_LOGIC}",
        "",
        "* wire loads of the column",
        "xw_bl_a bl_a 0 cparasitic c=8f",
        "xw_blb_a blb_a 0 cparasitic c=8f",
        "xw_bl_b bl_b 0 cparasitic c=8f",
        "xw_blb_b blb_b 0 cparasitic c=8f",
        "xw_dl dl 0 cparasitic c=5f",
        "xw_dlb dlb 0 cparasitic c=5f",
        "xw_sae sae 0 cparasitic c=2f",
        "xw_pre pre_n 0 cparasitic c=3f",
        "",
        "* next stages",
        "xdout_load dout_next dout vbench 0 sg13g2_inv_1",
        "xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1",
        ".ic v(q)=0 v(xlatch.qb)={vdd}",
        "",
        ".control",
        f"save {' '.join(SAVED)}",
        "* With code models present ngspice cuts trtol to 1, about seven times the time points that the analog part needs.",
        "* xtrtol 5, reltol 3e-4 and a largest step of 1 ns, against trtol 1, reltol 1e-4 and 100 ps, gave the same",
        "* code and offsets within 0.0625 mV on one sample at tt, ss_cold and ff_hot, in 40% of the CPU time. At",
        "* xtrtol 7, 4 of 20 samples at sf_cold stopped with a time step too small in a slow decision.",
        FAST_TRTOL,
        "option reltol=3e-4",
        "stop when v(finished) > 0.5",
        f"tran 100p {t_stop:g}n 0 1n",
        f"write {RAW_NAME} {' '.join(SAVED)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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


def forced_logic(text):
    """The logic's subcircuit with an override of the largest bit between its code and its output bridges.

    The bench's search drives force_p_d and force_n_d, digital nodes, as two more ports. Either
    one clears every bit but that side's largest, which it sets. With both low the logic's own
    code passes unchanged.
    """
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+letvo_cal\s", line)]
    bridges = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*aout\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.ends\b", line)]
    if len(heads) != 1 or len(bridges) != 1 or len(ends) != 1:
        raise BenchError("the logic's subcircuit has no single .subckt letvo_cal, aout bridge and .ends")

    head_end = _statement(lines, heads[0])
    lines[heads[0]] = re.sub(r"(?i)letvo_cal", FORCED_LOGIC, lines[heads[0]], count=1)
    lines[head_end - 1] += " force_p_d force_n_d"

    bridge_end = _statement(lines, bridges[0])
    inputs = " ".join(lines[bridges[0]:bridge_end])
    inputs = inputs[inputs.index("["):inputs.index("]") + 1]
    renamed = 0
    for index in range(bridges[0], bridge_end):
        lines[index], count = re.subn(r"\btrim_([pn][0-4])_d\b", r"trim_\1_o", lines[index])
        renamed += count
    if renamed != 10 or "trim_p0_d" not in inputs:
        raise BenchError(f"the logic's output bridge names {renamed} of its 10 trim bits")

    gates = [
        "* bench override: the largest bit alone on one side while the search asks for it",
        "ahold [force_p_d force_n_d] hold_d force_nor",
    ]
    for side in "pn":
        for bit in range(5):
            if bit < model.TRIM_BITS - 1:
                gates.append(f"akeep_{side}{bit} [trim_{side}{bit}_d hold_d] trim_{side}{bit}_o force_and")
                continue
            gates.append(f"akeep_{side}{bit} [trim_{side}{bit}_d hold_d] trim_{side}{bit}_k force_and")
            gates.append(f"aforce_{side}{bit} [trim_{side}{bit}_k force_{side}_d] trim_{side}{bit}_o force_or")
    for name, kind in (("force_nor", "d_nor"), ("force_and", "d_and"), ("force_or", "d_or")):
        gates.append(f".model {name} {kind} rise_delay=10p fall_delay=10p input_load=1f")
    lines[ends[0]:ends[0]] = gates
    lines[ends[0] + len(gates)] = re.sub(r"(?i)letvo_cal\b", FORCED_LOGIC, lines[ends[0] + len(gates)])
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
    _require_library(SEARCH_LIBRARY, [ROOT / "benches" / "offset_search.sv",
                                      ROOT / "benches" / "offset_search_cosim.v"])
    _require_library(LOGIC_LIBRARY, [ROOT / "rtl" / "letvo_cal.sv", ROOT / "rtl" / "letvo_cal_cosim.v"])

    extra = bench_cells(folder, [name for name in BENCH_CELLS if name not in defined], pdk_root)

    logic = folder / "letvo_cal.spice"
    logic.write_text(forced_logic(LOGIC_SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))))
    deck = folder / DECK_NAME
    deck.write_text(deck_text(header.resolve(), netlist.resolve(), extra, logic, SEARCH_LIBRARY))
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


def simulate(folder):
    """Run the deck in folder; returns the CPU seconds that ngspice took.

    A run that stops with a time step too small at xtrtol is run once more with
    trtol 1, ngspice's own setting with code models (doc/failures/calibration_timestep.rst).
    """
    status, log, seconds = _run(folder)
    stop = time_step_stop(log) if status != 0 else None
    if stop is not None:
        (folder / LOG_NAME).rename(folder / ("xtrtol_" + LOG_NAME))
        deck = folder / DECK_NAME
        deck.write_text(slow_deck(deck.read_text()))
        print(f"calibration: ngspice stopped with a time step too small at {stop * 1e9:.2f} ns after "
              f"{seconds:.1f} s of CPU; run again with trtol 1", file=sys.stderr)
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


def analyse(raw_path, supply):
    try:
        time, vectors = read_transient(raw_path, VECTORS)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    if not 0.5 < float(vectors["v(finished)"][-1]):
        raise BenchError(f"the searches did not finish within {MAX_CYCLES} cycles")
    cycles = read_cycles(time, vectors, supply)

    before = [cycle for cycle in cycles if not cycle.rst_n and cycle.en]
    after = [cycle for cycle in cycles if cycle.rst_n and cycle.en and not cycle.forced]
    largest = [cycle for cycle in cycles if cycle.rst_n and cycle.en and cycle.forced]
    if not before or not after or not largest:
        raise BenchError("no read cycles before calibration, after it or with the largest bit alone")
    if any(cycle.forced for cycle in cycles if not (cycle.rst_n and cycle.en)):
        raise BenchError("the largest bit is forced outside the reads after calibration")
    if any(cycle.ctrl_busy for cycle in before + after + largest) or any(cycle.cal_busy for cycle in after + largest):
        raise BenchError("cal_busy is high in a read cycle of the search")
    if constant_code(before, "before calibration") != 0:
        raise BenchError("trim code is not zero before calibration")
    code = constant_code(after, "after calibration")
    largest_code = constant_code(largest, "with the largest bit forced")
    if abs(largest_code) != MSB:
        raise BenchError(f"the forced code is {largest_code}, not the largest bit alone")

    # before trim the trip point is approached after a 0 only; after calibration from both sides
    reads = [cycle for cycle in cycles if cycle.en]
    found = trials_of(reads, lambda cycle: not cycle.rst_n)
    if found[1]:
        raise BenchError("the search before trim has trials after a 1; it approaches after a 0 only")
    offset_before = bracket(found[0], 0).trip_mv
    found = trials_of(reads, lambda cycle: cycle.rst_n and not cycle.forced)
    offset_after, hysteresis_after = offsets({side: bracket(found[side], side).trip_mv for side in (0, 1)})
    check_sign(offset_before, hysteresis_after, code)
    found = trials_of(reads, lambda cycle: cycle.forced)
    if found[1]:
        raise BenchError("the search at the largest bit has trials after a 1; it approaches after a 0 only")
    offset_largest = bracket(found[0], 0, MSB_RESOLUTION_MV).trip_mv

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
