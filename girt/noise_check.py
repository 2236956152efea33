"""Transient noise check: strobes of the whole comparator with device noise sources sized from .noise."""

from __future__ import annotations

import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from girt import probit, spice, tester

ROOT = spice.ROOT
CONFIG = "signoff/girt.toml"
OUT = ROOT / "build" / "noise_check"
LEVELS_FRAGMENT = ROOT / "benches" / "noise_levels.cir"
UPPER_LEVELS = (ROOT / "netlist" / "girt.sp", ROOT / "benches" / "harness.cir")

# .noise at x - y as the noise bench runs it, and the frequency at which each drain-current density is read
SWEEP = "dec 20 1k 100G"
SIZING_FREQUENCY = 1e6
THERMAL = ("idid", "ididedge")
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
DUT = "xdut"

# clk levels from vdd down to 0, and the largest x - y at which a level still counts as balanced
LEVEL_COUNT = 13
BALANCE_LIMIT_MV = 5.0

# Groups are taken in order of their share until they hold this much of the thermal noise in both phases
COVERAGE = 0.95
MAX_GROUPS = 40

# The longest sample time whose sources keep CAPTURE of the chosen groups' noise power in both
# phases is used, and the transient's max step is half of it.
SAMPLE_TIMES = (10e-12, 8e-12, 6e-12, 5e-12, 4e-12, 3e-12, 2.5e-12, 2e-12)
CAPTURE = 0.9

# 500 MHz with 50 ps edges as in benches/strobes.cir
PERIOD = 2e-9
EDGE = 50e-12
FIRST_STROBE = 1e-9
WARM_UP = 1
OUTPUT_STEP = 10e-12
MID_CODE = 64

# The preset strobe's input lies this far below the threshold without noise, or above it when negative
PRESET = 4e-3

INPUTS = 9
STROBES = 32
RUNS = 2
SPAN = 3.0
SEED = 1

BENCH_FIGURES = ("gain_track", "vt_mv", "gain_regen", "vr_mv", "vn_track_mv", "vn_rss_mv", "vn_mv")
ESTIMATES = ("vn_mv", "vn_track_mv", "vn_rss_mv")


class CheckError(Exception):
    pass


# Raw files

@dataclass(frozen=True)
class Plot:
    name: str
    variables: tuple[str, ...]
    values: np.ndarray

    def rows(self, name: str) -> np.ndarray:
        """Every variable of this name, one row each. PSP lists some components twice under one name."""
        found = [index for index, variable in enumerate(self.variables) if variable == name]
        if not found:
            raise CheckError(f"the {self.name} plot has no vector {name}")
        return self.values[found]


def _unwrap(name: str) -> str:
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_raw(path: Path) -> list[Plot]:
    """The real plots of an ASCII rawfile."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    plots, index = [], 0
    try:
        while index < len(lines):
            if not lines[index].startswith("Plotname:"):
                index += 1
                continue
            name = lines[index].split(":", 1)[1].strip()
            fields = {}
            index += 1
            while not lines[index].startswith("Variables:"):
                key, _, value = lines[index].partition(":")
                fields[key] = value.strip()
                index += 1
            if fields.get("Flags") != "real":
                raise CheckError(f"{path}: plot {name} is {fields.get('Flags')}, where real is needed")
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
            variables = tuple(_unwrap(lines[index + 1 + k].split()[1]) for k in range(count))
            index += 1 + count
            if lines[index].strip() != "Values:":
                raise ValueError
            index += 1
            # ngspice leaves a blank line between points
            values = np.empty((count, points))
            for point in range(points):
                while not lines[index].strip():
                    index += 1
                first = lines[index].split()
                if len(first) != 2 or int(first[0]) != point:
                    raise ValueError
                values[0, point] = float(first[1])
                values[1:, point] = [float(line) for line in lines[index + 1:index + count]]
                if len(lines[index + 1:index + count]) != count - 1:
                    raise ValueError
                index += count
            plots.append(Plot(name, variables, values))
    except (IndexError, ValueError, KeyError):
        raise CheckError(f"{path} is not a complete ASCII rawfile (line {index + 1})") from None
    if not plots:
        raise CheckError(f"{path} holds no plot")
    return plots


def one_plot(path: Path, title: str) -> Plot:
    plots = read_raw(path)
    if len(plots) != 1 or plots[0].name != title:
        raise CheckError(f"{path} holds {[plot.name for plot in plots]}, where one plot '{title}' is needed")
    return plots[0]


# Devices of the comparator

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Group:
    """Fingers in parallel: one model, one gate and bulk, and the same two nets as drain and source."""
    name: str
    model: str
    gate: str
    ends: tuple[str, str]
    bulk: str
    paths: tuple[str, ...]

    @property
    def label(self) -> str:
        more = f" and {len(self.paths) - 1} more" if len(self.paths) > 1 else ""
        return f"{self.paths[0]}{more} ({self.model}, {self.ends[0]}-{self.ends[1]}, gate {self.gate})"


def _statements(text: str) -> list[list[str]]:
    statements = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += line[1:].split()
        else:
            statements.append(line.split())
    return statements


def _instance(tokens: list[str]) -> tuple[str, list[str], str]:
    plain = [token for token in tokens[1:] if "=" not in token]
    if not plain:
        raise CheckError(f"instance {tokens[0]} names no subcircuit")
    return tokens[0], plain[:-1], plain[-1]


def devices(texts: list[str]) -> list[Device]:
    """The kit MOS devices under the comparator instance, with their nets named as ngspice names them."""
    definitions, top = {}, []
    for text in texts:
        current = None
        for tokens in _statements(text):
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = definitions[tokens[1]] = (ports, [])
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0].startswith("x"):
                (current[1] if current else top).append(_instance(tokens))

    found = []

    def expand(instances, prefix, nets):
        for name, pins, subcircuit in instances:
            path = f"{prefix}{name}"
            mapped = [nets.get(pin, pin if pin == "0" or not prefix else f"{prefix}{pin}") for pin in pins]
            if MOS_MODEL.match(subcircuit):
                if len(mapped) != 4:
                    raise CheckError(f"{path} has {len(mapped)} pins, where a MOS device has 4")
                found.append(Device(path, subcircuit, *mapped))
            elif subcircuit in definitions:
                ports, body = definitions[subcircuit]
                if len(ports) != len(mapped):
                    raise CheckError(f"{path} has {len(mapped)} pins, where {subcircuit} has {len(ports)}")
                expand(body, f"{path}.", dict(zip(ports, mapped)))

    expand([instance for instance in top if instance[0] == DUT], "", {})
    if not found:
        raise CheckError(f"no MOS device found under {DUT}")
    return found


def group(found: list[Device]) -> list[Group]:
    """Devices sharing model, gate, bulk and the pair of drain and source nets, in either order.

    A device whose drain and source are one net can carry no drain current, so it gets no group.
    """
    members: dict[tuple, list[str]] = {}
    for device in found:
        if device.drain == device.source:
            continue
        key = (device.model, device.gate, tuple(sorted((device.drain, device.source))), device.bulk)
        members.setdefault(key, []).append(device.path)
    ordered = sorted(members.items(), key=lambda item: sorted(item[1])[0])
    return [Group(f"g{index}", model, gate, ends, bulk, tuple(sorted(paths)))
            for index, ((model, gate, ends, bulk), paths) in enumerate(ordered, 1)]


# Noise of each group

def noise_name(prefix: str, path: str, model: str, component: str) -> str:
    """ngspice's vector for one noise component of a kit MOS device, e.g. onoise_n.xdut.xcore.x15.nsg13_lv_nmos_idid."""
    return f"{prefix}n.{path}.n{model}_{component}"


def thermal_power(plot: Plot, prefix: str, groups: list[Group]) -> np.ndarray:
    """Channel thermal noise power of each group at the output, one row a group (V^2, or V^2/Hz in a spectrum)."""
    rows = []
    for item in groups:
        total = 0.0
        for path in item.paths:
            for component in THERMAL:
                total = total + np.sum(plot.rows(noise_name(prefix, path, item.model, component)) ** 2, axis=0)
        rows.append(total)
    return np.array(rows)


def output_power(plot: Plot, prefix: str) -> float:
    return float(plot.rows(f"{prefix}total")[0, 0] ** 2)


def choose(shares_high: np.ndarray, shares_low: np.ndarray, coverage: float = COVERAGE,
           limit: int = MAX_GROUPS) -> list[int]:
    """Groups in order of their larger share of the thermal noise, until both phases reach the coverage."""
    order = sorted(range(len(shares_high)), key=lambda index: -max(shares_high[index], shares_low[index]))
    chosen = []
    for index in order:
        if sum(shares_high[chosen]) >= coverage and sum(shares_low[chosen]) >= coverage:
            break
        if len(chosen) == limit:
            raise CheckError(f"{limit} groups hold {sum(shares_high[chosen]):.1%} and {sum(shares_low[chosen]):.1%} "
                             f"of the thermal noise with clk high and low, short of {coverage:.0%}")
        chosen.append(index)
    return chosen


# Sizing

def drain_current_density(output_density: float, transfer: float) -> float:
    """One-sided drain-current PSD (A^2/Hz) from the output density (V/rtHz) and the transfer from drain-source current to x - y (ohm)."""
    if not (output_density >= 0 and transfer > 0 and math.isfinite(output_density) and math.isfinite(transfer)):
        raise CheckError(f"no drain-current density from {output_density} V/rtHz through {transfer} ohm")
    return (output_density / transfer) ** 2


def sample_sigma(density: float, sample_time: float) -> float:
    """RMS of samples, taken every sample_time and joined by straight lines, whose one-sided PSD below 1/(2 sample_time) is density."""
    if not (density >= 0 and sample_time > 0):
        raise CheckError(f"no sample sigma for {density} A^2/Hz every {sample_time} s")
    return math.sqrt(density / (2 * sample_time))


def captured(frequency: np.ndarray, power: np.ndarray, sample_time: float) -> float:
    """Share of the output noise power that a source interpolated between samples keeps (its spectrum goes as sinc^4)."""
    weight = np.sinc(frequency * sample_time) ** 4
    whole = np.trapezoid(power, frequency)
    if not whole > 0:
        raise CheckError("the chosen groups put no noise power at x - y")
    return float(np.trapezoid(power * weight, frequency) / whole)


def choose_sample_time(frequency: np.ndarray, spectra: list[np.ndarray], capture: float = CAPTURE) -> float:
    for sample_time in SAMPLE_TIMES:
        if all(captured(frequency, power, sample_time) >= capture for power in spectra):
            return sample_time
    shortest = SAMPLE_TIMES[-1]
    kept = min(captured(frequency, power, shortest) for power in spectra)
    raise CheckError(f"even {shortest * 1e12:g} ps samples keep only {kept:.1%} of the noise power, short of {capture:.0%}")


# Strobes

@dataclass(frozen=True)
class Schedule:
    """Strobes in blocks of one input, each counted strobe after a preset strobe when preset is given.

    The preset strobe's input lies well away from the threshold, so that it always decides
    preset_high and every counted decision starts from the same history.
    """
    inputs: tuple[float, ...]
    strobes: int
    preset: float | None = None
    preset_high: bool = False

    def sequence(self) -> list[tuple[float, int | None]]:
        """The input of every strobe, with the index of its counted input or None."""
        first = self.inputs[0] if self.preset is None else self.preset
        found = [(first, None)] * WARM_UP
        for index, vin in enumerate(self.inputs):
            for _ in range(self.strobes):
                if self.preset is not None:
                    found.append((self.preset, None))
                found.append((vin, index))
        return found

    @property
    def total(self) -> int:
        return len(self.sequence())

    def strobe_time(self, strobe: int) -> float:
        """Start of the falling clk edge of a strobe."""
        return FIRST_STROBE + strobe * PERIOD

    def read_time(self, strobe: int) -> float:
        """The output buffer holds a decision until the next clk low phase, so it is read at the next
        falling edge, as the test mode reads it."""
        return self.strobe_time(strobe + 1)

    def counted(self) -> list[tuple[int, int, float]]:
        """Each counted strobe with its input and the time at which its decision is read."""
        return [(strobe, index, self.read_time(strobe))
                for strobe, (_, index) in enumerate(self.sequence()) if index is not None]

    def presets(self) -> list[tuple[int, float]]:
        return [(strobe, self.read_time(strobe))
                for strobe, (_, index) in enumerate(self.sequence()) if index is None and strobe >= WARM_UP]

    @property
    def stop(self) -> float:
        return self.strobe_time(self.total) + OUTPUT_STEP

    def input_waveform(self, sign: float) -> str:
        """PWL of one input driver. A new input starts on the rising clk edge before its strobe."""
        sequence = self.sequence()
        points = [(0.0, sequence[0][0])]
        for strobe in range(1, len(sequence)):
            before, after = sequence[strobe - 1][0], sequence[strobe][0]
            if after != before:
                rise = self.strobe_time(strobe) - PERIOD / 2
                points += [(rise, before), (rise + EDGE, after)]
        return " ".join(f"{time:.6g} {tester.COMMON_MODE + sign * vin / 2:.9g}" for time, vin in points)


def _decision(time: np.ndarray, outp: np.ndarray, outn: np.ndarray, vdd: float, strobe: int, read: float) -> bool:
    if not time[0] <= read <= time[-1]:
        raise CheckError(f"strobe {strobe} is read at {read * 1e9:.3f} ns, outside the run "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    try:
        return tester.decision_from_levels(float(np.interp(read, time, outp)), float(np.interp(read, time, outn)), vdd)
    except tester.UndecidedError as error:
        raise CheckError(f"strobe {strobe} at {read * 1e9:.3f} ns: {error}") from None


def decisions(time: np.ndarray, outp: np.ndarray, outn: np.ndarray, vdd: float, schedule: Schedule) -> list[bool]:
    """The decision of every counted strobe in order, once every preset strobe is found to have decided as it must."""
    if not (len(time) == len(outp) == len(outn) and len(time) > 1 and np.all(np.diff(time) > 0)):
        raise CheckError("the strobe waveform is not a rising time axis with outp and outn beside it")
    for strobe, read in schedule.presets():
        if _decision(time, outp, outn, vdd, strobe, read) != schedule.preset_high:
            side = "low" if schedule.preset_high else "high"
            raise CheckError(f"preset strobe {strobe} decided {side}, so the counted strobe after it has another history")
    return [_decision(time, outp, outn, vdd, strobe, read) for strobe, _, read in schedule.counted()]


def tally(runs: list[list[bool]], schedule: Schedule) -> list[probit.Count]:
    """Ones at each input over every run."""
    ones = [0] * len(schedule.inputs)
    for found in runs:
        if len(found) != len(schedule.counted()):
            raise CheckError(f"a run gave {len(found)} decisions, where {len(schedule.counted())} are needed")
        for (_, index, _), decision in zip(schedule.counted(), found):
            ones[index] += decision
    return [probit.Count(vin, count, schedule.strobes * len(runs)) for vin, count in zip(schedule.inputs, ones)]


@dataclass(frozen=True)
class Memory:
    """Ones after a one and after a zero among consecutive counted strobes at one input, and the
    ones expected there if each decision were independent of the last."""
    after_one: int
    ones_after_one: int
    expected_after_one: float
    after_zero: int
    ones_after_zero: int
    expected_after_zero: float


def memory(runs: list[list[bool]], schedule: Schedule, counts: list[probit.Count]) -> Memory:
    """Pairs are taken within one input only, and the expectation uses that input's own share of
    ones, so that inputs far from the threshold do not pass for memory."""
    share = [count.ones / count.strobes for count in counts]
    found = [0, 0, 0.0, 0, 0, 0.0]
    for run in runs:
        for (_, before, _), (_, after, _), first, second in zip(schedule.counted(), schedule.counted()[1:], run, run[1:]):
            if before == after and 0 < share[after] < 1:
                offset = 0 if first else 3
                found[offset] += 1
                found[offset + 1] += second
                found[offset + 2] += share[after]
    return Memory(*found)


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """time, v(outp) and v(outn) from wrdata with one scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "outp", "outn"]:
        raise CheckError(f"{path} does not start with the columns time outp outn")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path} holds a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise CheckError(f"{path} is not rows of three numbers")
    return data[:, 0], data[:, 1], data[:, 2]


# Sign-off run

@dataclass(frozen=True)
class Circuit:
    header: Path
    netlist: Path
    spiceinit: Path
    vdd: float
    bench: dict[str, float]


def signoff_run(corner: str, folder: Path) -> Circuit:
    """The noise bench through the sign-off tool: its kit header, cells netlist, .spiceinit and figures."""
    result = subprocess.run(["signoff", "sim", CONFIG, "noise", "--corner", corner, "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    # The tool exits 1 when the row misses its limit, which still gives every figure
    if result.returncode not in (0, 1) or not re.search(rf"(?m)^noise {re.escape(corner)}: ", result.stdout):
        raise CheckError(f"signoff sim of the noise bench failed (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()[-600:]}")
    run = folder / "spec" / "noise" / corner
    return circuit_from(run / "run.sp", run / "cells.spice", folder / "spice" / ".spiceinit", run / "run.log")


def circuit_from(deck: Path, netlist: Path, spiceinit: Path, log: Path) -> Circuit:
    for path in (deck, netlist, spiceinit, log):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    lines = deck.read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise CheckError(f"{deck} does not include cells.spice, so its header can't be told apart") from None
    header = "\n".join(lines[:end]) + "\n"
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header)
    try:
        vdd = float(vdd[1])
    except (TypeError, ValueError):
        raise CheckError(f"the header of {deck} sets no numeric vdd") from None
    written = deck.parent / "header.spice"
    written.write_text(header)
    try:
        bench = spice.figures(log.read_text().splitlines(), list(BENCH_FIGURES), "the noise bench")
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None
    return Circuit(written, netlist, spiceinit, vdd, bench)


def run_folder(folder: Path, circuit: Circuit) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(circuit.spiceinit, folder / ".spiceinit")
    return folder


def libraries(circuit: Circuit) -> list[Path]:
    """The upper levels, and the kit's standard cells unless the cells netlist brings the bench loads."""
    extra = [] if "sg13g2_nand2_1" in spice.subcircuits(circuit.netlist.read_text()) else [spice.STANDARD_CELLS]
    return [*UPPER_LEVELS, *extra]


def ngspice(folder: Path, deck: str, name: str) -> subprocess.Popen:
    (folder / f"{name}.sp").write_text(deck)
    return spice.start_batch(folder, name, CheckError)


def finish(process: subprocess.Popen, folder: Path, name: str) -> list[str]:
    return spice.finish_batch(process, folder, name, CheckError)


# Noise at each clk level

def levels_of(vdd: float) -> list[float]:
    return [vdd * (LEVEL_COUNT - 1 - index) / (LEVEL_COUNT - 1) for index in range(LEVEL_COUNT)]


def levels_deck(circuit: Circuit, levels: list[float], groups: list[Group] = ()) -> str:
    """.noise at each clk level, or with groups the transfer from a current across each group to x - y."""
    title = "transfers at each clk level" if groups else ".noise at each clk level"
    lines = [f"* girt noise check: {title}",
             f".include {circuit.header.resolve()}", f".include {circuit.netlist.resolve()}",
             *(f".include {path}" for path in libraries(circuit)), f".include {LEVELS_FRAGMENT}", ""]
    lines += [f"iinject_{item.name} {item.ends[0]} {item.ends[1]} dc 0 ac 0" for item in groups]
    lines += ["", ".control", "set filetype=ascii", f"set limit_mv = {BALANCE_LIMIT_MV}"]
    for index, level in enumerate(levels):
        lines += [f"* clk at {level:.4g} V", f"alterparam clk_level = {level:.9g}", "reset"]
        lines += _balanced_op(f"level {index}")
        lines += ["foreach net x y pp pn vbn vbp", "  let start = v(xdut.$net)", "  alterparam start_$net = $&start",
                  "end", "let start = v(ibias)", "alterparam start_ibias = $&start"]
        if not groups:
            lines += [f"noise v(xdut.x, xdut.y) vinp {SWEEP} 1", f"write level_{index}_integrated.raw",
                      "setplot previous", f"write level_{index}_spectrum.raw"]
        else:
            lines += ["alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
        for item in groups:
            lines += [f"alter @iinject_{item.name}[acmag] = 1", f"ac lin 1 {SIZING_FREQUENCY:g} {SIZING_FREQUENCY:g}",
                      "let transfer = abs(v(xdut.x) - v(xdut.y))",
                      f"echo \"transfer_{index}_{item.name} = $&transfer\"", f"alter @iinject_{item.name}[acmag] = 0"]
        # ac and noise each solve the operating point again
        lines += _balanced_op(f"level {index} after its analyses")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _balanced_op(where: str) -> list[str]:
    return ["set before = $curplot", "op", "strcmp stale $curplot $before", "if $stale = 0",
            f"  echo \"Error: noise check: the operating point at {where} failed\"", "  quit 1", "end",
            "let imbalance_mv = 1e3 * abs(v(xdut.x) - v(xdut.y))", "if imbalance_mv gt $limit_mv",
            f"  echo \"Error: noise check: the operating point at {where} lies $&imbalance_mv mV from balance\"",
            "  quit 1", "end"]


@dataclass(frozen=True)
class Sizing:
    groups: list[Group]
    levels: list[float]
    sigma: np.ndarray
    sample_time: float
    shares: dict[str, np.ndarray]
    coverage: dict[str, float]
    captured: dict[str, float]


def size_sources(circuit: Circuit, folder: Path) -> Sizing:
    texts = [circuit.netlist.read_text(), *(path.read_text() for path in UPPER_LEVELS)]
    candidates = group(devices(texts))
    levels = levels_of(circuit.vdd)
    noise_folder = run_folder(folder / "noise_levels", circuit)
    finish(ngspice(noise_folder, levels_deck(circuit, levels), "noise_levels"), noise_folder, "noise_levels")

    integrated = [one_plot(noise_folder / f"level_{index}_integrated.raw", "Integrated Noise")
                  for index in range(len(levels))]
    spectra = [one_plot(noise_folder / f"level_{index}_spectrum.raw", "Noise Spectral Density Curves")
               for index in range(len(levels))]
    frequency = spectra[0].rows("frequency")[0]
    at = int(np.argmin(np.abs(frequency - SIZING_FREQUENCY)))
    if abs(frequency[at] / SIZING_FREQUENCY - 1) > 1e-3:
        raise CheckError(f"the noise sweep has no point at {SIZING_FREQUENCY:g} Hz")

    # Choose from the two phases
    phases = {"track": 0, "regeneration": len(levels) - 1}
    thermal = {phase: thermal_power(integrated[index], "onoise_total_", candidates)[:, 0] for phase, index in phases.items()}
    total = {phase: output_power(integrated[index], "onoise_") for phase, index in phases.items()}
    shares = {phase: thermal[phase] / thermal[phase].sum() for phase in phases}
    chosen = choose(shares["track"], shares["regeneration"])
    groups = [candidates[index] for index in chosen]
    coverage = {phase: float(thermal[phase][chosen].sum() / total[phase]) for phase in phases}

    # Bandwidth from the chosen groups' spectra in both phases
    spectrum = {phase: thermal_power(spectra[index], "onoise_", groups).sum(axis=0) for phase, index in phases.items()}
    sample_time = choose_sample_time(frequency, list(spectrum.values()))

    transfer_folder = run_folder(folder / "transfers", circuit)
    lines = finish(ngspice(transfer_folder, levels_deck(circuit, levels, groups), "transfers"), transfer_folder, "transfers")
    try:
        transfers = spice.figures(lines, [f"transfer_{index}_{item.name}" for index in range(len(levels)) for item in groups],
                                  "the transfer run")
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None

    sigma = np.zeros((len(groups), len(levels)))
    for level, plot in enumerate(spectra):
        densities = np.sqrt(thermal_power(plot, "onoise_", groups)[:, at])
        for row, item in enumerate(groups):
            density = drain_current_density(float(densities[row]), transfers[f"transfer_{level}_{item.name}"])
            sigma[row, level] = sample_sigma(density, sample_time)
    return Sizing(groups, levels, sigma, sample_time, {phase: shares[phase][chosen] for phase in phases}, coverage,
                  {phase: captured(frequency, power, sample_time) for phase, power in spectrum.items()})


# Threshold without noise

def threshold(circuit: Circuit, folder: Path) -> float:
    with tester.NgspiceComparator(circuit.header, circuit.netlist, folder=folder, vdd=circuit.vdd, name="threshold",
                                  includes=tuple(libraries(circuit))) as comparator:
        return tester.threshold_from_zero(comparator, MID_CODE)


# Strobe runs

def write_samples(path: Path, columns: int, stop: float, sample_time: float, seed: int, run: int) -> None:
    """Unit Gaussian samples for each source, one row a sample time, from a generator seeded by seed and run."""
    generator = np.random.default_rng([seed, run])
    rows = int(math.ceil(stop / sample_time)) + 2
    table = np.column_stack([np.arange(rows) * sample_time, generator.standard_normal((rows, columns))])
    np.savetxt(path, table, fmt="%.6g")


def noise_sources(groups: list[Group], levels: list[float], sigma: np.ndarray, vdd: float, samples: str) -> list[str]:
    """A filesource of unit samples, and a current across each group scaled by its sigma at the present clk level."""
    columns = len(groups)
    lines = ["* unit samples with straight lines between them, which set no breakpoints",
             f"anoise %v([{' '.join(f'noise_{item.name}' for item in groups)}]) girt_noise",
             f".model girt_noise filesource (file=\"{samples}\" amploffset=[{' '.join(['0'] * columns)}] "
             f"amplscale=[{' '.join(['1'] * columns)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    order = np.argsort(levels)
    for row, item in enumerate(groups):
        table = ", ".join(f"{levels[index]:.6g}, {sigma[row, index]:.6e}" for index in order)
        lines += [f"* {item.label}",
                  f"bnoise_{item.name} {item.ends[0]} {item.ends[1]} i = v(noise_{item.name}) * "
                  f"pwl(min(max(v(clk), 0), {vdd:.6g}), {table})"]
    return lines


def strobe_deck(circuit: Circuit, sizing: Sizing, schedule: Schedule, samples: Path) -> str:
    lines = ["* girt noise check: strobes with device noise sources",
             f".include {circuit.header.resolve()}", f".include {circuit.netlist.resolve()}",
             *(f".include {path}" for path in libraries(circuit)), "",
             f"vclk clk_drive 0 pulse({{vdd}} 0 {FIRST_STROBE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             f"vinp inp_drive 0 pwl({schedule.input_waveform(+1)})",
             f"vinn inn_drive 0 pwl({schedule.input_waveform(-1)})", ""]
    lines += noise_sources(sizing.groups, sizing.levels, sizing.sigma, circuit.vdd, samples.name)
    lines += ["", ".control", "save outp outn",
              f"tran {OUTPUT_STEP:g} {schedule.stop:.6g} 0 {sizing.sample_time / 2:g}",
              "linearize outp outn", "set wr_singlescale", "set wr_vecnames", "wrdata strobes.txt outp outn",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def estimates(bench: dict[str, float], coverage: dict[str, float] | None = None) -> dict[str, float]:
    """The noise bench's three estimates (mV rms), from both of its parts or from the share of each that the sources carry."""
    track, regeneration = bench["vt_mv"], bench["vr_mv"]
    if coverage is not None:
        track, regeneration = track * math.sqrt(coverage["track"]), regeneration * math.sqrt(coverage["regeneration"])
    gains = bench["gain_track"] + bench["gain_regen"]
    return {"vn_mv": (track + regeneration) / gains, "vn_track_mv": track / bench["gain_track"],
            "vn_rss_mv": math.hypot(track, regeneration) / gains}


@dataclass(frozen=True)
class Result:
    fit: probit.Fit
    counts: list[probit.Count]
    bench: dict[str, float]
    sizing: Sizing
    threshold: float
    cpu_seconds: dict[str, float]
    memory: Memory

    def distance(self, value_mv: float) -> float:
        """Standard errors of the fitted sigma between it and an estimate."""
        return abs(value_mv * 1e-3 - self.fit.sigma) / self.fit.sigma_error

    @property
    def sources(self) -> dict[str, float]:
        return estimates(self.bench, self.sizing.coverage)


def verdict(result: Result, figures: dict[str, float]) -> str:
    inside = [name for name in ESTIMATES if result.distance(figures[name]) <= 1]
    if inside:
        return ", ".join(inside)
    nearest = min(ESTIMATES, key=lambda name: result.distance(figures[name]))
    return f"none, the nearest is {nearest} at {result.distance(figures[nearest]):.1f} standard errors"


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check(corner: str, out: Path = OUT, seed: int = SEED, inputs: int = INPUTS, strobes: int = STROBES,
          runs: int = RUNS, span: float = SPAN, preset: float | None = PRESET) -> Result:
    if runs < 1 or strobes % runs or inputs < probit.MIN_INPUTS or span <= 0 or preset == 0:
        raise CheckError(f"{strobes} strobes at {inputs} inputs over {runs} runs, +-{span} sigma and preset {preset} "
                         f"make no run: the runs must share the strobes evenly and the preset lie off the threshold")
    folder = out / corner
    cpu = {}
    start = children_cpu()
    circuit = signoff_run(corner, folder)
    cpu["signoff"] = children_cpu() - start

    start = children_cpu()
    sizing = size_sources(circuit, folder / "runs")
    cpu["levels"] = children_cpu() - start

    start = children_cpu()
    try:
        centre = threshold(circuit, run_folder(folder / "runs" / "threshold", circuit))
    except (tester.TesterError, spice.SimulationError) as error:
        raise CheckError(f"no threshold without noise: {error}") from None
    cpu["threshold"] = children_cpu() - start

    # Inputs over the span in units of the bench's own estimate, each run taking its share of every input
    scale = circuit.bench["vn_mv"] * 1e-3
    schedule = Schedule(tuple(float(v) for v in centre + scale * np.linspace(-span, span, inputs)), strobes // runs,
                        None if preset is None else centre - preset, preset is not None and preset < 0)
    start = children_cpu()
    processes, found = [], []
    try:
        for run in range(runs):
            run_path = run_folder(folder / "runs" / f"strobes_{run + 1}", circuit)
            samples = run_path / "noise.txt"
            write_samples(samples, len(sizing.groups), schedule.stop, sizing.sample_time, seed, run)
            processes.append((run_path, ngspice(run_path, strobe_deck(circuit, sizing, schedule, samples), "strobes")))
        for run_path, process in processes:
            finish(process, run_path, "strobes")
            found.append(decisions(*read_waveform(run_path / "strobes.txt"), circuit.vdd, schedule))
    finally:
        for _, process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
    cpu["strobes"] = children_cpu() - start

    # Every decision is kept beside the counts, so that memory from one strobe to the next can be looked for
    rows = [f"{run + 1},{strobe},{schedule.inputs[index] * 1e3:.6g},{int(decision)}"
            for run, run_decisions in enumerate(found)
            for (strobe, index, _), decision in zip(schedule.counted(), run_decisions)]
    (folder / "decisions.csv").write_text("\n".join(["run,strobe,vin_mv,decision", *rows]) + "\n")
    counts = tally(found, schedule)
    probit.write_counts(folder / "counts.csv", counts)
    try:
        fit = probit.fit(counts)
    except probit.ProbitError as error:
        raise CheckError(f"{error} (counts in {folder / 'counts.csv'})") from None
    result = Result(fit, counts, circuit.bench, sizing, centre, cpu, memory(found, schedule, counts))
    (folder / "sources.txt").write_text(describe(result))
    return result


def describe(result: Result) -> str:
    sizing = result.sizing
    lines = [f"sample time {sizing.sample_time * 1e12:g} ps, max step {sizing.sample_time / 2 * 1e12:g} ps"]
    for phase in sizing.coverage:
        lines.append(f"{phase}: chosen thermal sources hold {sizing.coverage[phase]:.1%} of the output noise power, "
                     f"and the samples keep {sizing.captured[phase]:.1%} of theirs")
    lines += ["", "shares of the thermal noise, and sigma of the samples in nA with clk high and low",
              f"{'group':6} {'track':>6} {'regen':>6} {'high':>9} {'low':>9}  devices"]
    for row, item in enumerate(sizing.groups):
        lines.append(f"{item.name:6} {sizing.shares['track'][row]:6.3f} {sizing.shares['regeneration'][row]:6.3f} "
                     f"{sizing.sigma[row, 0] * 1e9:9.2f} {sizing.sigma[row, -1] * 1e9:9.2f}  {item.label}")
    return "\n".join(lines) + "\n"


def report(result: Result) -> list[str]:
    fit, sizing = result.fit, result.sizing
    lines = [f"sigma_mv = {fit.sigma * 1e3:.4f}", f"sigma_error_mv = {fit.sigma_error * 1e3:.4f}",
             f"threshold_mv = {fit.offset * 1e3:.4f}", f"threshold_error_mv = {fit.offset_error * 1e3:.4f}",
             f"threshold_without_noise_mv = {result.threshold * 1e3:.4f}",
             f"strobes = {sum(count.strobes for count in result.counts)}", f"groups = {len(sizing.groups)}",
             f"sample_time_ps = {sizing.sample_time * 1e12:g}"]
    lines += [f"coverage_{phase} = {share:.3f}" for phase, share in sizing.coverage.items()]
    for name in ESTIMATES:
        lines += [f"{name} = {result.bench[name]:.4f}", f"{name}_distance = {result.distance(result.bench[name]):.2f}"]
    for name in ESTIMATES:
        value = result.sources[name]
        lines += [f"{name}_sources = {value:.4f}", f"{name}_sources_distance = {result.distance(value):.2f}"]
    found = result.memory
    lines += [f"ones_after_one = {found.ones_after_one} of {found.after_one}, {found.expected_after_one:.1f} without memory",
              f"ones_after_zero = {found.ones_after_zero} of {found.after_zero}, {found.expected_after_zero:.1f} without memory"]
    lines += [f"cpu_{stage}_s = {seconds:.0f}" for stage, seconds in result.cpu_seconds.items()]
    lines.append(f"cpu_s = {sum(result.cpu_seconds.values()):.0f}")
    lines.append(f"within the fit's error of the bench's figures: {verdict(result, result.bench)}")
    lines.append(f"within the fit's error of the same figures over the sources alone: {verdict(result, result.sources)}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.noise_check", description="Girt transient noise check")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--inputs", type=int, default=INPUTS)
    parser.add_argument("--strobes", type=int, default=STROBES, help="strobes at each input, over all runs")
    parser.add_argument("--runs", type=int, default=RUNS, help="ngspice runs side by side, one thread each")
    parser.add_argument("--span", type=float, default=SPAN, help="half width of the inputs in units of the bench's vn_mv")
    parser.add_argument("--preset-mv", type=float, default=PRESET * 1e3,
                        help="input of the preset strobe before each counted one, in mV below the threshold "
                             "(above it when negative)")
    parser.add_argument("--no-preset", action="store_true", help="count every strobe, each after the one before it")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        result = check(options.corner, options.out, options.seed, options.inputs, options.strobes, options.runs,
                       options.span, None if options.no_preset else options.preset_mv * 1e-3)
    except (CheckError, probit.ProbitError, OSError) as error:
        print(f"girt.noise_check: {error}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
