import argparse
import math
import os
import re
import sys
from pathlib import Path

from letvo import flow

COLUMN = "standby_current_column_na"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def read_column_standby_na(log_text):
    """The deck's own standby current, from its ngspice log."""
    values = re.findall(rf"^\s*{COLUMN}\s*=\s*({NUMBER})(?=\s|$)", log_text, re.MULTILINE)
    if not values:
        raise InputError(f"the log has no {COLUMN}")
    if len(set(values)) > 1:
        raise InputError(f"the log has {len(values)} different values of {COLUMN}")
    value = float(values[0])
    if not math.isfinite(value) or value < 0:
        raise InputError(f"{COLUMN} = {values[0]} is not a current")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letvo.standby_post")
    parser.add_argument("--log", help="the deck's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--flow", default=str(flow.WORK), help="the flow's work folder, with the logic's power reports")
    arguments = parser.parse_args(argv)

    try:
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise InputError("SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        log = Path(log)
        if not log.is_file():
            raise InputError(f"{log}: no such log")
        column = read_column_standby_na(log.read_text(errors="replace"))
        logic = flow.logic_currents(Path(arguments.flow))[1]
    except (InputError, flow.FlowError, OSError) as error:
        print(f"standby_post: {error}", file=sys.stderr)
        return 1

    # the column's own figure is printed by the deck
    print(f"standby_current_logic_na = {logic:.4f}")
    print(f"standby_current_na = {column + logic:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
