import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from letvo import measure, model

SPLITS_MV = (60, 30, 15, 10)
SENSE_SPLIT_MV = 30

# the split on the data lines may fall short of the applied one by the settling through 20k
SPLIT_TOLERANCE = 0.1

# t_decision_ns and the times in ps are printed to six digits
PRINT_TOLERANCE_PS = 0.05

# ngspice prints this once the control section has run to its end
CLOSING_NOTE = "Note: Simulation executed from .control section"
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class InputError(Exception):
    pass


def label(split_mv):
    return f"{'p' if split_mv > 0 else 'n'}{abs(split_mv)}"


def figure_names():
    names = []
    for magnitude in SPLITS_MV:
        for sign in (1, -1):
            name = label(sign * magnitude)
            names += [f"split_{name}_mv", f"decision_{name}_ps", f"integration_{name}_ps"]
    return names + ["t_decision_ns"]


def read_figures(text):
    """The deck's figures by name, from a log that ran to the closing note."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip() == CLOSING_NOTE]
    if not ends:
        raise InputError("the log has no closing note from ngspice, so the run did not finish")
    wanted = set(figure_names())
    figures = {}
    for line in lines[:ends[-1]]:
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in wanted:
            continue
        name = match["name"]
        try:
            value = float(match["value"])
        except ValueError:
            raise InputError(f"{name}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{name} is {value}")
        if name in figures:
            raise InputError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in figure_names() if name not in figures]
    if missing:
        raise InputError(f"the log lacks {', '.join(missing)}")
    return figures


def decisions(figures):
    """Signed splits on the data lines in V, decision and integration times in s."""
    split, time, integration = [], [], []
    for magnitude in SPLITS_MV:
        for sign in (1, -1):
            name = label(sign * magnitude)
            measured = figures[f"split_{name}_mv"]
            if measured * sign <= 0 or abs(abs(measured) - magnitude) > SPLIT_TOLERANCE * magnitude:
                raise InputError(f"split_{name}_mv is {measured:g} mV, not the {sign * magnitude:+d} mV "
                                 f"that its name gives")
            decision, integrating = figures[f"decision_{name}_ps"], figures[f"integration_{name}_ps"]
            if not 0 < integrating < decision:
                raise InputError(f"{name}: integration time {integrating:g} ps and decision time "
                                 f"{decision:g} ps are out of order")
            split.append(measured * 1e-3)
            time.append(decision * 1e-12)
            integration.append(integrating * 1e-12)
    return np.array(split), np.array(time), np.array(integration)


def worse_decision_ps(figures):
    """The slower of the two decisions at the sense split, checked against the deck's t_decision_ns."""
    worse = max(figures[f"decision_{label(SENSE_SPLIT_MV)}_ps"], figures[f"decision_{label(-SENSE_SPLIT_MV)}_ps"])
    printed = figures["t_decision_ns"] * 1e3
    if abs(printed - worse) > PRINT_TOLERANCE_PS:
        raise InputError(f"t_decision_ns is {printed:g} ps, but the slower {SENSE_SPLIT_MV} mV decision "
                         f"took {worse:g} ps")
    return worse


def fit(split, time, integration, supply):
    """Model figures from the measured decisions, with V_swing half the supply."""
    t_int = float(np.mean(integration))
    v_swing = supply / 2
    tau, gain, offset = model.fit_decision_time(split, time, t_int, v_swing)
    predicted = model.decision_time(split - offset, t_int, tau, gain, v_swing)
    return {
        "decision_tau_ps": tau * 1e12,
        "decision_gain": gain,
        "decision_offset_mv": offset * 1e3,
        "decision_t_int_ps": t_int * 1e12,
        "model_decision_error_ps": float(np.max(np.abs(predicted - time))) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.decision_post")
    parser.add_argument("--log", help="the deck's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        supply = measure.parse_supply(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise InputError("SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        log = Path(log)
        if not log.is_file():
            raise InputError(f"{log}: no such log")
        figures = read_figures(log.read_text(errors="replace"))
        worse_decision_ps(figures)
        result = fit(*decisions(figures), supply)
    except (InputError, measure.MeasureError, model.ModelError) as error:
        print(f"decision_post: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
