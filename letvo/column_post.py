import argparse
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from letvo import measure
from letvo.raw import RawFileError, read_transient

CYCLE_NS = 10.0
READ_SAMPLE_NS = 9.0
VALID_LOW = 0.3
VALID_HIGH = 0.7
COLUMNS = ["cycle", "start_ns", "op", "sel", "row", "data"]
OPERATIONS = {"reset", "cal", "idle", "write", "read", "standby"}
ACCESSES = {"write", "read"}
SENSE_ENABLE = "v(xcolumn.sae)"
DATA_LINES = ("v(xcolumn.dl)", "v(xcolumn.dlb)")
VECTORS = ["v(clk)", "v(rst_n)", "v(cal_busy)", "v(dout)", "vcolumn#branch", "vswitch#branch", SENSE_ENABLE,
           *DATA_LINES]


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    cycle: int
    start_ns: float
    op: str
    sel: int | None = None
    row: int | None = None
    data: int | None = None


def _integer(text, low, high, what, line):
    try:
        value = int(text)
    except ValueError:
        raise InputError(f"line {line}: {what} {text!r} is not an integer") from None
    if not low <= value <= high:
        raise InputError(f"line {line}: {what} {value} is outside {low} to {high}")
    return value


def read_schedule(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such schedule")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [field.strip() for field in rows[0]] != COLUMNS:
        raise InputError(f"{path}: the header must be {','.join(COLUMNS)}")

    cycles = []
    for line, fields in enumerate(rows[1:], start=2):
        if not fields or all(not field.strip() for field in fields):
            continue
        if len(fields) != len(COLUMNS):
            raise InputError(f"{path} line {line}: {len(fields)} fields, expected {len(COLUMNS)}")
        cycle, start_ns, op, sel, row, data = (field.strip() for field in fields)
        op = op.lower()
        if op not in OPERATIONS:
            raise InputError(f"{path} line {line}: unknown op {op!r}")
        try:
            start = float(start_ns)
        except ValueError:
            raise InputError(f"{path} line {line}: start_ns {start_ns!r} is not a number") from None
        if not start >= 0:
            raise InputError(f"{path} line {line}: start_ns {start_ns!r} is not a time")
        number = _integer(cycle, 0, 10**9, "cycle", line)
        if op in ACCESSES:
            cycles.append(Cycle(number, start, op,
                                _integer(sel, 0, 1, "sel", line),
                                _integer(row, 0, 15, "row", line),
                                _integer(data, 0, 1, "data", line)))
        else:
            if sel or row or data:
                raise InputError(f"{path} line {line}: {op} takes no sel, row or data")
            cycles.append(Cycle(number, start, op))
    if not cycles:
        raise InputError(f"{path}: no cycles")
    return cycles


def bit_errors(time, dout, reads, supply):
    if not reads:
        raise measure.MeasureError("the schedule has no read cycles")
    errors = 0
    for read in reads:
        moment = (read.start_ns + READ_SAMPLE_NS) * 1e-9
        if not measure.covers(time, moment):
            errors += 1
            continue
        level = float(measure.sample(time, dout, moment)[0])
        try:
            bit = measure.to_bit(level, supply, VALID_LOW, VALID_HIGH)
        except measure.UnknownLevelError:
            errors += 1
            continue
        if bit != read.data:
            errors += 1
    return errors


def read_current_ua(time, branch, reads):
    if not reads:
        raise measure.MeasureError("the schedule has no read cycles")
    windows = [(read.start_ns * 1e-9, (read.start_ns + CYCLE_NS) * 1e-9) for read in reads]
    return -measure.windowed_average(time, branch, windows) * 1e6


def read_edges(time, clk, read, supply):
    """The read's falling clock edge and the next rising edge, at which dout is sampled."""
    start = read.start_ns * 1e-9
    fall = measure.first_crossing(time, clk, supply / 2, "fall", after=start)
    if fall >= start + CYCLE_NS * 1e-9:
        raise measure.MeasureError(f"read at {read.start_ns:g} ns: clk does not fall within the cycle")
    edge = measure.first_crossing(time, clk, supply / 2, "rise", after=fall)
    return fall, edge


def split_at_sense_mv(time, clk, sae, dl, dlb, reads, supply):
    """Smallest data-line split at the rise of sense enable, positive when it has the read's sign."""
    if not reads:
        raise measure.MeasureError("the schedule has no read cycles")
    splits = []
    for read in reads:
        fall, edge = read_edges(time, clk, read, supply)
        sense = measure.first_crossing(time, sae, supply / 2, "rise", after=fall)
        if sense > edge:
            raise measure.MeasureError(f"read at {read.start_ns:g} ns: sense enable does not rise before clk does")
        split = float(measure.sample(time, dl, sense)[0] - measure.sample(time, dlb, sense)[0])
        splits.append(split if read.data else -split)
    return min(splits) * 1e3


def dout_margin_ns(time, clk, dout, reads, supply):
    """Smallest time from dout settling at the read's data to the rising edge that samples it.

    dout has settled once it last entered the band of its data (VALID_LOW, VALID_HIGH) after clk fell. A dout
    that is not yet valid at the edge gives a negative margin, up to its first entry into the band.
    """
    if not reads:
        raise measure.MeasureError("the schedule has no read cycles")
    margins = []
    for read in reads:
        fall, edge = read_edges(time, clk, read, supply)
        level, entering = (VALID_HIGH * supply, "rise") if read.data else (VALID_LOW * supply, "fall")
        try:
            level_at_edge = float(measure.sample(time, dout, edge)[0])
            valid = measure.to_bit(level_at_edge, supply, VALID_LOW, VALID_HIGH) == read.data
        except measure.UnknownLevelError:
            valid = False
        if valid:
            settled = measure.last_crossing(time, dout, level, entering, after=fall, until=edge)
            margins.append(edge - (fall if settled is None else settled))
        else:
            margins.append(edge - measure.first_crossing(time, dout, level, entering, after=edge))
    return min(margins) * 1e9


def total(figures, *names):
    missing = [name for name in names if isinstance(figures.get(name, KeyError(name)), Exception)]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not measured")
    return sum(figures[name] for name in names)


def measure_column(raw_path, schedule_path, supply):
    """Figures by name; a figure that can't be measured maps to its error.

    read_current_ua is the column's own current plus what the switched-off calibration logic draws through its
    header, from the deck's copy of the header with vdd_cal collapsed.
    """
    cycles = read_schedule(schedule_path)
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    time, vectors = read_transient(raw_path, VECTORS)

    figures = {}
    steps = [
        ("bit_errors", lambda: bit_errors(time, vectors["v(dout)"], reads, supply)),
        ("cal_cycles", lambda: measure.cal_cycles(time, vectors["v(clk)"], vectors["v(rst_n)"],
                                                  vectors["v(cal_busy)"], supply)),
        ("read_current_column_ua", lambda: read_current_ua(time, vectors["vcolumn#branch"], reads)),
        ("read_current_logic_ua", lambda: read_current_ua(time, vectors["vswitch#branch"], reads)),
        ("read_current_ua", lambda: total(figures, "read_current_column_ua", "read_current_logic_ua")),
        ("split_at_sense_mv", lambda: split_at_sense_mv(time, vectors["v(clk)"], vectors[SENSE_ENABLE],
                                                        *(vectors[name] for name in DATA_LINES), reads, supply)),
        ("dout_margin_ns", lambda: dout_margin_ns(time, vectors["v(clk)"], vectors["v(dout)"], reads, supply)),
    ]
    for name, step in steps:
        try:
            figures[name] = step()
        except measure.MeasureError as error:
            figures[name] = error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.column_post")
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/column.raw)")
    parser.add_argument("--schedule", default="benches/column_schedule.csv")
    parser.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        supply = measure.parse_supply(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
        raw_path = arguments.raw
        if raw_path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise InputError("SIGNOFF_DIR is not set")
            raw_path = Path(os.environ["SIGNOFF_DIR"]) / "column.raw"
        figures = measure_column(raw_path, arguments.schedule, supply)
    except (RawFileError, InputError, measure.MeasureError) as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1

    return 1 if measure.print_figures(figures, "column_post") else 0


if __name__ == "__main__":
    sys.exit(main())
