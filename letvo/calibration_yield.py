import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from letvo import model
from letvo.calibration import (BenchError, bench_cells, environment, kit_subcircuits, listed_netlist, parse_supply,
                               run_ngspice, subcircuit_names)

ROOT = Path(__file__).resolve().parents[1]
TRIM_DECK = ROOT / "benches" / "trim.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
HOLD_FILE = ROOT / "spice" / "code_hold.spice"
KIT_MISMATCH = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

PARAMETER_NAME = "parameters"
NOISE_NAME = "noise"

SEED = 7
TRIALS = 10_000
LIMIT_MV = 8.0
VOTE_COUNTS = [1, 3, 5, 7, 9, 11, 13, 15]

# the amplifier's signal nodes; a device with a terminal on one of them can move the offset
SIGNAL_NODES = {"inp", "inn", "x1", "x2", "outp", "outn"}
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# bisection windows and steps in V; a shift of 10 mV in threshold or 5% in current factor moves the trip point by
# a few mV, well inside the window and 0.05 mV resolution
WEIGHT_WINDOW = 0.06
SHIFT_WINDOW = 0.015
RESOLUTION = 5e-5
THRESHOLD_SHIFT = 0.01
FACTOR_SHIFT = 0.05

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:nan|inf|[0-9.eE+-]+))\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    multiplier: float

    @property
    def path(self):
        return f"n.xsense.{self.name.lower()}.nsg13_lv_{self.kind}"

    @property
    def area_um2(self):
        return self.multiplier * self.width * self.length * 1e12

    @property
    def is_capacitor(self):
        return self.drain == self.source


# netlists

def _value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise BenchError(f"{text!r} has an unknown unit")
    return float(match.group(1)) * scale[suffix]


def subcircuit_body(text, name):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\s*\+", " ", match.group(0))


def signal_devices(netlist_text):
    """The sense amplifier's devices with a terminal on a signal node, in netlist order."""
    devices = []
    for line in subcircuit_body(netlist_text, "sense_amp").splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0][0] in "xX":
            continue
        kind = next((DEVICE_MODELS[field.lower()] for field in fields if field.lower() in DEVICE_MODELS), None)
        if kind is None:
            continue
        drain, gate, source = (node.lower() for node in fields[1:4])
        if not SIGNAL_NODES & {drain, gate, source}:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in parameters or "l" not in parameters:
            raise BenchError(f"device {fields[0]} has no w or l")
        devices.append(Device(fields[0], kind, drain, gate, source, _value(parameters["w"]),
                              _value(parameters["l"]), _value(parameters.get("m", "1"))))
    if not any(device.gate in ("inp", "inn") for device in devices):
        raise BenchError("the sense amplifier has no device with its gate on inp or inn")
    return devices


def kit_mismatch(text):
    """Pelgrom coefficients of the kit's lv devices: threshold in V um and current factor in um."""
    coefficients = {}
    for kind in DEVICE_MODELS.values():
        for name in ("delvto", "factuo"):
            match = re.search(rf"(?im)^\s*\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([-+0-9.eE]+)", text)
            if not match:
                raise BenchError(f"the kit's mismatch file has no sg13g2_lv_{kind}_{name}_mm")
            coefficients[(kind, name)] = float(match.group(1))
    return coefficients


def device_sigmas(device, coefficients):
    """Threshold sigma in V and current-factor sigma as a fraction, as the kit draws them for this device."""
    root_area = math.sqrt(device.area_um2)
    return (coefficients[(device.kind, "delvto")] / root_area, coefficients[(device.kind, "factuo")] / root_area)


# decks

def _strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"(?i)\s*\.include\s", line))


def _includes(header, netlist, extra):
    paths = [header, netlist] + ([extra] if extra else [])
    return "\n".join(f".include {path}" for path in paths)


def _code_lines(code):
    lines = []
    for side in "pn":
        magnitude = abs(code) if (side == "p") == (code > 0) else 0
        for bit in range(model.TRIM_BITS):
            level = "$&supply" if (magnitude >> bit) & 1 else "0"
            lines.append(f"alter vt{side}{bit} dc = {level}")
    return lines


def _bisection(name, low, high):
    return [
        f"let low = {low}",
        f"let high = {high}",
        "let moved_low = 0",
        "let moved_high = 0",
        f"while high - low gt {RESOLUTION}",
        "  let split = (low + high) / 2",
        "  let bl = supply - (abs(split) - split) / 2",
        "  let blb = supply - (abs(split) + split) / 2",
        "  alter vbl dc = $&bl",
        "  alter vblb dc = $&blb",
        "  tran 10p 4n 0 100p",
        "  if length(time) lt 2",
        "    destroy all",
        "    tran 10p 4n 0 100p",
        "  end",
        "  let final = length(time) - 1",
        "  let outp_end = v(outp)[final]",
        "  let outn_end = v(outn)[final]",
        "  let one = outp_end gt outn_end",
        "  let open = abs(outp_end - outn_end) lt 0.5 * supply",
        "  set one = $&one",
        "  set open = $&open",
        "  destroy all",
        "  let unresolved = unresolved + $open",
        "  if $one",
        "    let high = split",
        "    let moved_high = 1",
        "  else",
        "    let low = split",
        "    let moved_low = 1",
        "  end",
        "end",
        "if moved_low * moved_high",
        f"  let {name}_mv = (low + high) / 2 * 1e3",
        f"  echo {name}_mv = $&{name}_mv",
        "end",
    ]


def parameter_control(devices):
    # Every operating point here ends in gmin stepping, so the plain iterations that fail first are skipped.
    lines = [".control", "let supply = @vcolumn[dc]", "let unresolved = 0", "option noinit noopiter",
             "save v(outp) v(outn)"]

    # A decision transient stops once one output is above 90% of the supply and the other below 10%, from where the
    # latch never turns back, and is read at its last point. A stop met at the last point of a run stays pending and
    # ends the next run at its start, so that run is made again.
    lines += ["let settled_high = 0.9 * supply", "let settled_low = 0.1 * supply",
              "stop when v(outp) gt $&settled_high when v(outn) lt $&settled_low",
              "stop when v(outn) gt $&settled_high when v(outp) lt $&settled_low"]

    # staircase of single bits
    codes = [0] + [sign * 2**bit for sign in (1, -1) for bit in range(model.TRIM_BITS)]
    for code in codes:
        lines += _code_lines(code)
        name = f"code_{'p' if code >= 0 else 'n'}{abs(code)}"
        lines += _bisection(name, -WEIGHT_WINDOW, WEIGHT_WINDOW)
    lines += _code_lines(0)

    # shifts of each signal device, one at a time, around the trip point at code zero
    for device in devices:
        shifts = [("delvto", THRESHOLD_SHIFT, 0)]
        if not device.is_capacitor:
            shifts.append(("factuo", 1 + FACTOR_SHIFT, 1))
        for parameter, value, nominal in shifts:
            lines.append(f"alter @{device.path}[{parameter}] = {value}")
            lines += _bisection(f"shift_{device.name.lower()}_{parameter}",
                                f"code_p0_mv * 1e-3 - {SHIFT_WINDOW}", f"code_p0_mv * 1e-3 + {SHIFT_WINDOW}")
            lines.append(f"alter @{device.path}[{parameter}] = {nominal}")
    lines += ["echo unresolved_decisions = $&unresolved", "rusage cputime", ".endc", ".end", ""]
    return lines


def parameter_deck(header, netlist, extra, devices):
    text = _strip_includes(TRIM_DECK.read_text())
    circuit = text[:text.index(".control")]
    title, rest = circuit.split("\n", 1)
    return "\n".join([title, _includes(header, netlist, extra), rest] + parameter_control(devices))


def noise_deck(header, netlist, extra):
    title, rest = _strip_includes(NOISE_DECK.read_text()).split("\n", 1)
    return "\n".join([title, _includes(header, netlist, extra), rest, ""])


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {value}")
            figures[match.group(1)] = value
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the {deck} deck printed no {', '.join(missing[:4])}")
    return [figures[name] for name in names]


# parameters

def weights(figures):
    """The model's bit weights of each side in mV, 2^k units of a 16th of the largest bit, and the offset at zero.

    Every single bit must move the offset its own side's way.
    """
    zero = require(figures, ["code_p0_mv"], "parameter")[0]
    side_p = np.array(require(figures, [f"code_p{2**bit}_mv" for bit in range(model.TRIM_BITS)], "parameter"))
    side_n = np.array(require(figures, [f"code_n{2**bit}_mv" for bit in range(model.TRIM_BITS)], "parameter"))
    single_p = zero - side_p
    single_n = side_n - zero
    if np.any(single_p <= 0) or np.any(single_n <= 0):
        raise BenchError(f"a bit moves the offset the wrong way: p {single_p}, n {single_n} mV")
    largest = 2 ** (model.TRIM_BITS - 1)
    return zero, model.binary_weights(single_p[-1] / largest), model.binary_weights(single_n[-1] / largest)


def offset_sigma(figures, devices, coefficients):
    """Sigma of the offset before trim, in mV, from each device's shifts and the kit's sigmas."""
    zero = require(figures, ["code_p0_mv"], "parameter")[0]
    variance = 0.0
    terms = {}
    for device in devices:
        sigma_threshold, sigma_factor = device_sigmas(device, coefficients)
        name = device.name.lower()
        shift = require(figures, [f"shift_{name}_delvto_mv"], "parameter")[0] - zero
        term = (shift / (THRESHOLD_SHIFT * 1e3)) * sigma_threshold * 1e3
        variance += term**2
        terms[f"{name}_delvto"] = term
        if not device.is_capacitor:
            shift = require(figures, [f"shift_{name}_factuo_mv"], "parameter")[0] - zero
            term = shift / FACTOR_SHIFT * sigma_factor
            variance += term**2
            terms[f"{name}_factuo"] = term
    return math.sqrt(variance), terms


def noise_sigma(figures):
    white, corner, band = require(figures, ["white_noise_nv_per_rthz", "flicker_corner_hz", "band_edge_ghz"], "noise")
    return model.input_noise(white * 1e-9, corner, 100.0, band * 1e9) * 1e3


def yields(offset_nominal, sigma_offset, weights_p, weights_n, sigma_noise, seed=SEED, trials=TRIALS):
    """Yield in % and the 99.9th percentile of the residual in mV at each vote count, on one set of offsets."""
    rng = np.random.default_rng(seed)
    offsets = offset_nominal + sigma_offset * rng.standard_normal(trials)
    found = {}
    for votes in VOTE_COUNTS:
        share, _, residual, cycles = model.calibration_yield(offsets, weights_p, weights_n, sigma_noise, LIMIT_MV,
                                                             votes=votes, rng=np.random.default_rng(seed + votes))
        found[votes] = (100 * share, float(np.percentile(np.abs(residual), 99.9)), float(np.mean(cycles)),
                        int(np.max(cycles)))
    return found


# runs

def _run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    status, log, seconds = run_ngspice(folder, f"{name}.sp", f"{name}.log")
    if status != 0:
        raise BenchError(f"ngspice exited with status {status} on {name}.sp, see {folder / (name + '.log')}")
    faults = [line.strip() for line in log.splitlines() if re.search(r"(?i)error|timestep too small|singular", line)]
    if faults:
        raise BenchError(f"ngspice reported on {name}.sp: {faults[0]}")
    print(f"yield: {name}.sp took {seconds:.1f} s of CPU", file=sys.stderr)
    return log


def bench_drivers(folder, drivers, defined, extra):
    """The benches' trim line drivers, taken from spice/code_hold.spice and added to the bench's cells file.

    They are built from code hold's output stages but are no part of code hold itself, so the netlist file, which
    holds what the listed cells use, leaves them out; the stages inside them must be in it.
    """
    try:
        text = kit_subcircuits(HOLD_FILE.read_text(), drivers)
    except BenchError:
        raise BenchError(f"{HOLD_FILE} has no {', '.join(drivers)}") from None
    inside = {name.lower() for name in re.findall(r"(?m)^x\S+\s.*?\s(\w+)\s*$", text)} - {"sg13_lv_nmos", "sg13_lv_pmos"}
    missing = sorted(inside - defined - subcircuit_names(text))
    if missing:
        raise BenchError(f"the netlist file has no {', '.join(missing)} (code_hold)")
    path = folder / "bench_cells.spice"
    path.write_text((extra.read_text() if extra else "") + text)
    return path


def prepare(folder, header, netlist, pdk_root):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    defined = listed_netlist(header, netlist)
    decks = _strip_includes(TRIM_DECK.read_text()) + _strip_includes(NOISE_DECK.read_text())
    used = {name.lower() for name in re.findall(r"(?m)^x\S+\s.*?\s(sg13g2_\w+)\s*$", decks)}
    extra = bench_cells(folder, sorted(used - defined), pdk_root)
    drivers = sorted({name.lower() for name in re.findall(r"(?m)^x\S+\s.*?\s(trim_driver_\w+)\s*$", decks)} - defined)
    if drivers:
        extra = bench_drivers(folder, drivers, defined, extra)
    mismatch = Path(pdk_root) / KIT_MISMATCH
    if not mismatch.is_file():
        raise BenchError(f"{mismatch} is missing")
    return header, netlist, extra, signal_devices(netlist.read_text()), kit_mismatch(mismatch.read_text())


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m letvo.calibration_yield").parse_args(argv)
    try:
        parse_supply(environment("SIGNOFF_VDD"))
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, extra, devices, coefficients = prepare(
            folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("PDK_ROOT"))

        parameters = parse_figures(_run(folder, PARAMETER_NAME, parameter_deck(header, netlist, extra, devices)))
        # a trial within a few uV of the trip point can still be regenerating at the sample time; its sign is taken
        # as it stands, and the count is printed
        unresolved = int(require(parameters, ["unresolved_decisions"], "parameter")[0])
        noise = parse_figures(_run(folder, NOISE_NAME, noise_deck(header, netlist, extra)))

        offset_nominal, weights_p, weights_n = weights(parameters)
        sigma_offset, terms = offset_sigma(parameters, devices, coefficients)
        sigma_noise = noise_sigma(noise)
        found = yields(offset_nominal, sigma_offset, weights_p, weights_n, sigma_noise)
    except BenchError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    largest = sorted(terms.items(), key=lambda item: -abs(item[1]))[:4]
    print("yield: largest offset terms " + ", ".join(f"{name} {value:.3f} mV" for name, value in largest),
          file=sys.stderr)
    figures = {
        "yield_pct": found[model.VOTES][0],
        "yield_one_vote_pct": found[1][0],
        "residual_999_mv": found[model.VOTES][1],
        "residual_999_one_vote_mv": found[1][1],
        "logic_cycles_mean": found[model.VOTES][2],
        "logic_cycles_max": found[model.VOTES][3],
        **{f"yield_votes_{votes}_pct": found[votes][0] for votes in VOTE_COUNTS},
        **{f"residual_999_votes_{votes}_mv": found[votes][1] for votes in VOTE_COUNTS},
        "offset_nominal_mv": abs(offset_nominal),
        "offset_sigma_mv": sigma_offset,
        "noise_sigma_mv": sigma_noise,
        "noise_sigma_integrated_mv": require(noise, ["input_noise_mv"], "noise")[0],
        "step_p_mv": float(np.sum(weights_p) / model.FULL_SCALE),
        "step_n_mv": float(np.sum(weights_n) / model.FULL_SCALE),
        "trim_range_mv": float(min(np.sum(weights_p), np.sum(weights_n))),
        "signal_devices": len(devices),
        "unresolved_decisions": unresolved,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
