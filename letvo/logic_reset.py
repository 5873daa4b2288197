import sys

from letvo.icarus import ROOT, BenchError, main as run_command

BENCH = ROOT / "benches" / "letvo_cal_reset_tb.sv"
REQUIRED = ["unknown_outputs", "checked_cycles", "releases", "calibrations", "interrupted", "wrong_codes",
            "wrong_cycles"]


def check(output):
    figures = output.figures
    if figures["checked_cycles"] <= 0:
        raise BenchError("the testbench checked the outputs in no cycle")
    if figures["calibrations"] <= 0:
        raise BenchError("the testbench finished no calibration")
    if figures["releases"] != figures["calibrations"] + figures["interrupted"]:
        raise BenchError(f"releases = {figures['releases']} is not the sum of finished and interrupted calibrations")


def main(argv=None):
    return run_command("logic_reset", BENCH, REQUIRED, check, argv)


if __name__ == "__main__":
    sys.exit(main())
