import sys

from letvo.icarus import ROOT, BenchError, main as run_command

BENCH = ROOT / "benches" / "letvo_cal_tb.sv"
REQUIRED = ["failures", "cases", "noise_free_cases", "noisy_cases", "steps_with_7_ones", "steps_with_8_ones",
            "steps_of_8_votes", "steps_of_15_votes"]


def check(output):
    figures = output.figures
    if figures["cases"] <= 0:
        raise BenchError("the testbench ran no cases")
    if figures["cases"] != figures["noise_free_cases"] + figures["noisy_cases"]:
        raise BenchError(f"cases = {figures['cases']} is not the sum of noise-free and noisy cases")
    # every failing case is listed, so a count that differs means lost lines
    if figures["failures"] != len(output.misses):
        raise BenchError(f"failures = {figures['failures']}, but {len(output.misses)} failing cases are listed")


def main(argv=None):
    return run_command("logic_bench", BENCH, REQUIRED, check, argv)


if __name__ == "__main__":
    sys.exit(main())
