import argparse
import os
import sys
from pathlib import Path

import numpy as np

from letvo import icarus, measure
from letvo.raw import RawFileError, read_transient

SETTLED_FRACTION = 0.05
CYCLE_NS = 10.0
INPUT_SAMPLE_NS = 1.0
OUTPUT_SAMPLE_NS = 9.0
VALID_LOW = 0.3
VALID_HIGH = 0.7
VOTES = 15
SYNC_EDGES = 2
OUTPUTS = ["v(cal_busy_l)"] + [f"v(code_{side}{bit})" for side in "pn" for bit in (4, 3, 2, 1, 0)]
VECTORS = ["v(clk)", "v(rst_n)", "v(vdd_cal)", "v(clk_cal)", "v(dout_cal)", "v(release)", "vhold#branch", *OUTPUTS]
UNKNOWN = -1
FIGURES = ["wake_time_ns", "release_margin_ns", "release_edges", "inrush_ma", "vdd_cal_dip_pct", "compared_cycles",
           "first_step_ones", "first_step_code", "output_mismatches"]

TESTBENCH = """`timescale 1ns/1ps
module letvo_wake_tb;
    localparam integer CYCLES = {cycles};
    localparam logic [0:CYCLES - 1] RESETS = {cycles}'b{resets};
    localparam logic [0:CYCLES - 1] DOUTS = {cycles}'b{douts};

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dout;
    logic       cal_busy;
    logic [4:0] trim_p;
    logic [4:0] trim_n;

    letvo_cal logic_under_test (.clk, .rst_n, .dout, .cal_busy, .trim_p, .trim_n);

    // inputs wait 1 ns, so the first reset is an event that the registers see
    initial begin
        #1;
        rst_n = RESETS[0];
        dout = DOUTS[0];
        #9;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            clk = 1'b1;
            #5 clk = 1'b0;
            if (cycle + 1 < CYCLES) begin
                rst_n = RESETS[cycle + 1];
                dout = DOUTS[cycle + 1];
            end
            #4;
            if ((^{{cal_busy, trim_p, trim_n}}) === 1'bx)
                $display("cycle_%0d = -1", cycle);
            else
                $display("cycle_%0d = %0d", cycle, {{cal_busy, trim_p, trim_n}});
            #1;
        end
        $finish;
    end
endmodule
"""


class InputError(Exception):
    pass


def wake_point(time, vdd_cal, supply, start, until):
    """End of the last excursion of vdd_cal outside 5% of the supply that begins before until.

    The excursion that holds until runs on past it, so a supply still short of the band there settles later.
    """
    time = np.asarray(time, dtype=float)
    vdd_cal = np.asarray(vdd_cal, dtype=float)
    outside = np.abs(vdd_cal - supply) > SETTLED_FRACTION * supply
    window = (time >= start) & (time <= until)
    if not np.any(window & outside):
        raise measure.MeasureError("vdd_cal never leaves the band after rst_n falls, so the switch was already on")
    last = int(np.flatnonzero(window & outside)[-1])
    after = np.flatnonzero(~outside[last:])
    if after.size == 0:
        raise measure.MeasureError("vdd_cal does not settle within 5% of the supply before the run ends")
    inside = last + int(after[0])
    # the crossing lies between the last point outside and the first inside
    edge_value = vdd_cal[inside - 1]
    level = supply * (1 - SETTLED_FRACTION) if edge_value < supply else supply * (1 + SETTLED_FRACTION)
    fraction = (level - edge_value) / (vdd_cal[inside] - edge_value)
    return float(time[inside - 1] + fraction * (time[inside] - time[inside - 1]))


def dip_pct(time, vdd_cal, supply, start):
    """Largest drop of vdd_cal below the supply from start to the end, in percent of the supply."""
    time = np.asarray(time, dtype=float)
    vdd_cal = np.asarray(vdd_cal, dtype=float)
    if not measure.covers(time, start):
        raise measure.MeasureError(f"the dip window starts at {start:.6g} s, outside the run")
    inside = time > start
    levels = np.concatenate((measure.sample(time, vdd_cal, start), vdd_cal[inside]))
    return float((supply - levels.min()) / supply * 100)


def level_bit(time, values, moment, supply, name):
    level = float(measure.sample(time, values, moment)[0])
    try:
        return measure.to_bit(level, supply, VALID_LOW, VALID_HIGH)
    except measure.UnknownLevelError as error:
        raise measure.MeasureError(f"{name} at {moment * 1e9:.3f} ns: {error}") from None


def output_code(time, vectors, moment, supply):
    """cal_busy_l and the ten code bits as one number, p4 to n0 below cal_busy_l, or UNKNOWN."""
    code = 0
    for name in OUTPUTS:
        level = float(measure.sample(time, vectors[name], moment)[0])
        try:
            code = code << 1 | measure.to_bit(level, supply, VALID_LOW, VALID_HIGH)
        except measure.UnknownLevelError:
            return UNKNOWN
    return code


def signed_code(code):
    p = code >> 5 & 0b11111
    n = code & 0b11111
    return -n if n else p


class Wake:
    """Edges, events and per-cycle levels of one wake run, from the raw file's vectors."""

    def __init__(self, time, vectors, supply):
        self.time = time
        self.vectors = vectors
        self.supply = supply
        half = supply / 2

        self.reset_fall = measure.first_crossing(time, vectors["v(rst_n)"], half, "fall")
        self.reset_rise = measure.first_crossing(time, vectors["v(rst_n)"], half, "rise", after=self.reset_fall)
        self.release = measure.first_crossing(time, vectors["v(release)"], half, "rise", after=self.reset_fall)
        edges = measure.crossings(time, vectors["v(clk_cal)"], half, "rise")
        # the earliest edge is later than its input sample, and the last has its output sample in the run
        usable = (edges - INPUT_SAMPLE_NS * 1e-9 >= time[0]) & (edges + OUTPUT_SAMPLE_NS * 1e-9 <= time[-1])
        self.edges = edges[usable & (edges > self.reset_fall)]
        if self.edges.size == 0:
            raise measure.MeasureError("clk_cal has no rising edge after rst_n falls")
        spacing = np.diff(self.edges) * 1e9
        if np.any(np.abs(spacing - CYCLE_NS) > 0.5):
            raise measure.MeasureError(f"clk_cal edges are not {CYCLE_NS:g} ns apart")
        after_release = np.flatnonzero(self.edges > self.release)
        if after_release.size == 0:
            raise measure.MeasureError("clk_cal has no rising edge after the release")
        self.first_running = int(after_release[0])
        self.wake = wake_point(time, vectors["v(vdd_cal)"], supply, self.reset_fall, self.edges[self.first_running])

    def inputs(self, name):
        """The logic's input just ahead of each edge."""
        return [level_bit(self.time, self.vectors[f"v({name})"], edge - INPUT_SAMPLE_NS * 1e-9, self.supply, name)
                for edge in self.edges]

    def outputs(self):
        return [output_code(self.time, self.vectors, edge + OUTPUT_SAMPLE_NS * 1e-9, self.supply)
                for edge in self.edges]

    def compared(self):
        """Cycles whose outputs are judged: those sampled once vdd_cal has settled or the logic is released."""
        start = min(self.wake, self.release)
        return [index for index, edge in enumerate(self.edges) if edge + OUTPUT_SAMPLE_NS * 1e-9 >= start]

    def release_edges(self):
        """Rising edges of clk from the rise of rst_n to the release, the length of the release counter."""
        return measure.count_edges(self.time, self.vectors["v(clk)"], self.supply / 2, "rise",
                                   after=self.reset_rise, until=self.release)

    def inrush_ma(self):
        """Largest current drawn from the supply while vdd_cal charges."""
        inside = (self.time >= self.reset_fall) & (self.time <= self.wake)
        return float(-self.vectors["vhold#branch"][inside].min() * 1e3)

    def first_step_end(self, douts):
        """Index of the edge at which the first step ends: two edges of synchroniser, then the votes up to the one
        that brings either count to a majority of VOTES."""
        first = self.first_running + SYNC_EDGES
        needed = VOTES // 2 + 1
        ones = zeros = 0
        for index in range(first, min(first + VOTES, len(douts))):
            ones += douts[index] == 1
            zeros += douts[index] == 0
            if max(ones, zeros) == needed:
                return index
        raise measure.MeasureError("the run ends before the first step does")


def rtl_outputs(resets, douts, folder, logic=icarus.LOGIC):
    """The RTL's outputs after each edge, in Icarus, on the same reset and dout sequence."""
    cycles = len(resets)
    text = TESTBENCH.format(cycles=cycles, resets="".join(map(str, resets)), douts="".join(map(str, douts)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "wake_rtl_tb.sv"
    bench.write_text(text)
    figures = icarus.parse(icarus.simulate("wake_rtl", bench, folder, logic),
                           [f"cycle_{cycle}" for cycle in range(cycles)]).figures
    if len(figures) != cycles:
        raise icarus.BenchError(f"the RTL printed {len(figures)} cycles, not {cycles}")
    return [figures[f"cycle_{cycle}"] for cycle in range(cycles)]


def mismatches(transistor, rtl, compared):
    return sum(1 for index in compared if transistor[index] == UNKNOWN or transistor[index] != rtl[index])


def measure_wake(raw_path, supply, folder, logic=icarus.LOGIC):
    """Figures by name; a figure that can't be measured maps to its error."""
    time, vectors = read_transient(raw_path, VECTORS)
    figures = {}
    try:
        wake = Wake(time, vectors, supply)
    except measure.MeasureError as error:
        return {name: error for name in FIGURES}

    def cycles():
        resets = wake.inputs("release")
        douts = wake.inputs("dout_cal")
        transistor = wake.outputs()
        rtl = rtl_outputs(resets, douts, folder, logic)
        compared = wake.compared()
        end = wake.first_step_end(douts)
        if end not in compared:
            raise measure.MeasureError("the first step end falls before vdd_cal settles")
        figures["compared_cycles"] = len(compared)
        figures["first_step_ones"] = sum(douts[wake.first_running + SYNC_EDGES:end + 1])
        if transistor[end] == UNKNOWN:
            figures["first_step_code"] = measure.MeasureError("the code after the first step end is unknown")
        else:
            figures["first_step_code"] = signed_code(transistor[end])
        return mismatches(transistor, rtl, compared)

    steps = [
        ("wake_time_ns", lambda: (wake.wake - wake.reset_fall) * 1e9),
        ("release_margin_ns", lambda: (wake.edges[wake.first_running] - wake.wake) * 1e9),
        ("release_edges", wake.release_edges),
        ("inrush_ma", wake.inrush_ma),
        ("vdd_cal_dip_pct", lambda: dip_pct(time, vectors["v(vdd_cal)"], supply, wake.release)),
        ("output_mismatches", cycles),
    ]
    for name, step in steps:
        try:
            figures[name] = step()
        except (measure.MeasureError, icarus.BenchError) as error:
            figures[name] = error
    for name in FIGURES:
        figures.setdefault(name, measure.MeasureError("the cycles could not be compared"))
    return {name: figures[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.wake_post")
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/wake.raw)")
    parser.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--folder", help="folder for the RTL run (default: $SIGNOFF_DIR)")
    parser.add_argument("--logic", default=str(icarus.LOGIC), help="calibration logic to simulate")
    arguments = parser.parse_args(argv)

    try:
        supply = measure.parse_supply(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set and no --folder is given")
        raw_path = Path(arguments.raw) if arguments.raw else Path(folder) / "wake.raw"
        figures = measure_wake(raw_path, supply, folder, arguments.logic)
    except (RawFileError, InputError, measure.MeasureError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1

    return 1 if measure.print_figures(figures, "wake_post") else 0


if __name__ == "__main__":
    sys.exit(main())
