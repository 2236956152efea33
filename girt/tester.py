"""Production-tester trim search for Girt, on a model comparator or on ngspice."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Protocol

from girt import spice

ROOT = Path(__file__).resolve().parent.parent

CODES = 128
LAST_CODE = CODES - 1
BITS = 7

COMMON_MODE = 0.6
INPUT_LIMIT = 150e-3
START_HALF_WIDTH = 0.5e-3
RESOLUTION = 20e-6

DEFAULT_VDD = spice.DEFAULT_VDD
DRIFT_REFERENCE_TEMP = 27

TRAN = "tran 10p 2.45n"
FRAGMENT = ROOT / "benches" / "decide.cir"
STANDARD_CELLS = spice.STANDARD_CELLS

# The level above the cells and the bench harness, included ahead of the fragment. girt_core is a cell
# of its own, drawn, so it comes with the netlist that the sign-off tool supplies.
LEVELS = (STANDARD_CELLS, ROOT / "netlist" / "girt.sp", ROOT / "benches" / "harness.cir")


class TesterError(Exception):
    pass


class OutOfSpanError(TesterError):
    pass


class ThresholdError(TesterError):
    pass


class SimulationError(TesterError, spice.SimulationError):
    pass


class UndecidedError(SimulationError):
    pass


class Comparator(Protocol):
    def decide(self, code: int, vin: float) -> bool:
        """True when outp goes high at this trim code and differential input (volts)."""


class CountingComparator:
    def __init__(self, comparator: Comparator):
        self.comparator = comparator
        self.decisions = 0

    def decide(self, code: int, vin: float) -> bool:
        decision = self.comparator.decide(code, vin)
        self.decisions += 1
        return decision


@dataclass(frozen=True)
class Bracket:
    high_code: int
    low_code: int


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float
    other_code: int
    other_residual: float
    decisions: int
    other_width: float = 0.0


def _decide(comparator: Comparator, code: int, vin: float) -> bool:
    if not 0 <= code <= LAST_CODE:
        raise TesterError(f"trim code {code} is outside 0 to {LAST_CODE}")
    decision = comparator.decide(code, vin)
    if not isinstance(decision, bool):
        raise TesterError(f"the comparator gave {decision!r} at code {code}, vin {vin * 1e3:.4f} mV, not a decision")
    return decision


# Code search

def find_code(comparator: Comparator) -> Bracket:
    """Two adjacent codes at zero input, one deciding high and the other low."""
    at_first = _decide(comparator, 0, 0.0)
    at_last = _decide(comparator, LAST_CODE, 0.0)
    if at_first == at_last:
        side = "high" if at_first else "low"
        raise OutOfSpanError(f"codes 0 and {LAST_CODE} both decide {side} at zero input, "
                             "so the offset lies outside the trim span")

    high, low = (0, LAST_CODE) if at_first else (LAST_CODE, 0)
    while abs(high - low) > 1:
        middle = (high + low) // 2
        if _decide(comparator, middle, 0.0):
            high = middle
        else:
            low = middle
    return Bracket(high_code=high, low_code=low)


# Threshold of one code

@dataclass
class _Interval:
    """Where one code's threshold lies, with the code deciding low at low and high at high."""
    code: int
    low: float
    high: float

    @property
    def width(self) -> float:
        return self.high - self.low

    @property
    def middle(self) -> float:
        return (self.low + self.high) / 2

    @property
    def nearest(self) -> float:
        return 0.0 if self.low <= 0 <= self.high else min(abs(self.low), abs(self.high))

    @property
    def farthest(self) -> float:
        return max(abs(self.low), abs(self.high))

    def bisect(self, comparator: Comparator) -> None:
        middle = self.middle
        if _decide(comparator, self.code, middle):
            self.high = middle
        else:
            self.low = middle


def threshold(comparator: Comparator, code: int, start: float = 0.0, half_width: float = START_HALF_WIDTH,
              resolution: float = RESOLUTION, limit: float = INPUT_LIMIT, at_start: bool | None = None) -> float:
    """Input-referred threshold of one code (volts), by bisection on vin.

    With at_start, the decision already made at start, only the side it points to is searched:
    a comparator that decides high at start has its threshold below it.
    """
    if not (half_width > 0 and resolution > 0 and abs(start) < limit):
        raise TesterError(f"bad threshold search: start {start}, half width {half_width}, resolution {resolution}, limit {limit}")

    interval = _bracket(comparator, code, start, half_width, limit, at_start)
    while interval.width > resolution:
        interval.bisect(comparator)
    return interval.middle


def _bracket(comparator: Comparator, code: int, start: float, half_width: float, limit: float,
             at_start: bool | None) -> _Interval:
    """An interval with the code deciding low at one end and high at the other, on both sides of start
    or, with the decision at start known, on the side it points to."""
    if at_start is None:
        low, high, at_low, at_high = _bracket_both_sides(comparator, code, start, half_width, limit)
    else:
        low, high, at_low, at_high = _bracket_one_side(comparator, code, start, at_start, half_width, limit)
    if at_low and not at_high:
        raise _inverted(code, low, high)
    return _Interval(code, low, high)


def _inverted(code: int, low: float, high: float) -> ThresholdError:
    return ThresholdError(f"code {code} decides high at {low * 1e3:.4f} mV and low at {high * 1e3:.4f} mV, "
                          "so the comparator is inverted (a higher input must decide high)")


def _no_threshold(code: int, decision: bool, limit: float) -> ThresholdError:
    side = "high" if decision else "low"
    return ThresholdError(f"code {code} decides {side} everywhere from {-limit * 1e3:g} to {limit * 1e3:g} mV, "
                          "so it has no threshold in the input range")


def _bracket_both_sides(comparator: Comparator, code: int, start: float, half_width: float,
                        limit: float) -> tuple[float, float, bool, bool]:
    """Decide at both ends of a range about start, and widen it until they differ."""
    low, high = max(start - half_width, -limit), min(start + half_width, limit)
    at_low, at_high = _decide(comparator, code, low), _decide(comparator, code, high)
    while at_low == at_high:
        if low <= -limit and high >= limit:
            raise _no_threshold(code, at_low, limit)
        half_width *= 2
        wider_low, wider_high = max(start - half_width, -limit), min(start + half_width, limit)
        at_wider_low, at_wider_high = _decide(comparator, code, wider_low), _decide(comparator, code, wider_high)

        # Keep only the part of the wider range where the decision changes.
        # An inverted comparator lands in the else branch and fails below.
        if at_wider_low != at_low and at_wider_high == at_high:
            low, high, at_low, at_high = wider_low, low, at_wider_low, at_low
        elif at_wider_high != at_high and at_wider_low == at_low:
            low, high, at_low, at_high = high, wider_high, at_high, at_wider_high
        else:
            low, high, at_low, at_high = wider_low, wider_high, at_wider_low, at_wider_high
    return low, high, at_low, at_high


def _bracket_one_side(comparator: Comparator, code: int, start: float, at_start: bool, half_width: float,
                      limit: float) -> tuple[float, float, bool, bool]:
    """Step away from start on the side its decision points to, doubling the step, until the decision changes."""
    direction = -1.0 if at_start else 1.0
    near, at_near, width = start, at_start, half_width
    while True:
        far = min(max(start + direction * width, -limit), limit)
        at_far = _decide(comparator, code, far)
        if at_far != at_near:
            break
        if abs(far) >= limit:
            # Nothing changed on that side; a change on the other side means an inverted comparator.
            other = min(max(start - direction * half_width, -limit), limit)
            at_other = _decide(comparator, code, other)
            if at_other != at_start:
                low, high = sorted((start, other))
                raise _inverted(code, low, high)
            raise _no_threshold(code, at_start, limit)
        near, at_near, width = far, at_far, width * 2
    if far < near:
        return far, near, at_far, at_near
    return near, far, at_near, at_far


def threshold_from_zero(comparator: Comparator, code: int) -> float:
    """The threshold of a code searched from one decision at zero input, on the side that decision points to."""
    return threshold(comparator, code, at_start=_decide(comparator, code, 0.0))


# Whole trim

def trim(comparator: Comparator) -> TrimResult:
    """The code search, then the thresholds of both codes, bisected in turn until the better one is known.

    The search has decided both codes at zero input already, so each threshold is looked for on
    the side that decision points to. Once one code's residual must be smaller than any the
    other can have, only the better code is bisected on to the resolution.
    """
    counter = CountingComparator(comparator)
    bracket = find_code(counter)
    intervals = [_bracket(counter, code, 0.0, START_HALF_WIDTH, INPUT_LIMIT, decision)
                 for code, decision in ((bracket.high_code, True), (bracket.low_code, False))]

    first, second = intervals
    while True:
        settled = next((better for worse, better in ((first, second), (second, first))
                        if worse.nearest > better.farthest), None)
        if settled is not None:
            if settled.width <= RESOLUTION:
                break
            settled.bisect(counter)
            continue
        wide = [interval for interval in intervals if interval.width > RESOLUTION]
        if not wide:
            break
        max(wide, key=lambda interval: interval.width).bisect(counter)

    best, other = sorted(intervals, key=lambda interval: abs(interval.middle))
    return TrimResult(code=best.code, residual=best.middle, other_code=other.code, other_residual=other.middle,
                      decisions=counter.decisions, other_width=other.width)


# Decision from output levels

HIGH_LEVEL = 0.8
LOW_LEVEL = 0.2

# The fragment copies x - y to this node scaled down a millionfold, so that the extra node
# never holds up Newton's convergence test and the run stays the same as without it.
SPLIT_NODE = "girt_split"
SPLIT_SCALE = 1e-6
SPLIT_MARGIN = 0.25


def decision_from_levels(outp: float, outn: float, vdd: float) -> bool:
    high, low = HIGH_LEVEL * vdd, LOW_LEVEL * vdd
    if math.isfinite(outp) and math.isfinite(outn):
        if outp > high and outn < low:
            return True
        if outn > high and outp < low:
            return False
    raise UndecidedError(f"no valid decision: v(outp) = {outp:.4g} V and v(outn) = {outn:.4g} V, "
                         f"where one must exceed {high:.3g} V and the other stay below {low:.3g} V")


# ngspice driver

# A breakpoint met at a transient's last point is left pending and stops the next transient at its
# start, with no data. Breakpoints therefore end this long before the run does.
STOP_GUARD = 20e-12
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", re.I)


def spice_number(text: str) -> float:
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise TesterError(f"'{text}' is not an ngspice number")
    return float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)


def before_end(tran: str) -> str:
    """A breakpoint condition that holds until STOP_GUARD before the end of a 'tran STEP STOP' command."""
    fields = tran.split()
    if len(fields) < 3 or fields[0].lower() != "tran":
        raise TesterError(f"'{tran}' is not a tran command with a step and a stop time")
    return f"when time lt {spice_number(fields[2]) - STOP_GUARD:.12g}"

_LEVEL = re.compile(r"\s*(girt_outp|girt_outn)\s*=\s*(\S+)\s*")


def ngspice_environment(run_folder: Path, require_spiceinit: bool = True) -> dict[str, str]:
    return spice.ngspice_environment(run_folder, require_spiceinit, SimulationError)


class NgspiceComparator:
    """One ngspice process in pipe mode holding one deck, deciding through alter and tran."""

    def __init__(self, header: Path, netlist: Path, fragment: Path = FRAGMENT, folder: Path | None = None,
                 vdd: float = DEFAULT_VDD, name: str = "tester", tran: str = TRAN, includes: tuple[Path, ...] = (),
                 require_spiceinit: bool = True, program: str = "ngspice", early_stop: bool = True):
        self.header, self.netlist, self.fragment = Path(header), Path(netlist), Path(fragment)
        self.includes = tuple(Path(path) for path in includes)
        self.folder = (Path(folder) if folder else Path(tempfile.mkdtemp(prefix="girt_tester_"))).resolve()
        self.vdd, self.name, self.tran = vdd, name, tran
        self.early_stop = early_stop and splits_decision(self.fragment)
        self.session = spice.Session(self.folder, name, require_spiceinit, program, SimulationError)
        self.decisions = 0
        self.cpu_seconds = 0.0

    def __enter__(self) -> NgspiceComparator:
        self.start()
        return self

    def __exit__(self, *exception) -> None:
        if exception[0] is None:
            self.close()
        else:
            self.abandon()

    @property
    def deck(self) -> Path:
        return self.folder / f"{self.name}.sp"

    def write_deck(self) -> Path:
        files = (self.header, self.netlist, *self.includes, self.fragment)
        for path in files:
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        lines = [f"* Girt tester {self.name}"] + [f".include {path.resolve()}" for path in files]
        self.deck.write_text("\n".join(lines + [".end"]) + "\n")
        return self.deck

    def start(self) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        self.session.start(self.write_deck())
        # Newton's first attempt at the operating point fails on the SR latch, so go straight to gmin stepping,
        # which finds the same point in 40 % fewer iterations.
        self.session.ask(["option noinit", "option noopiter", *self.start_commands(), f"save {' '.join(self.saved_nodes())}",
                          *self.stop_commands()], "saving the outputs")

    def start_commands(self) -> list[str]:
        """One operating point whose levels become the fragment's nodesets, so that every decision's operating
        point converges from them in about 40 Newton iterations instead of some 160 of gmin stepping.

        It is the same point to about 1e-10 V, so the decisions are the same. The reset that takes the
        nodesets in re-reads the deck, which costs about three decisions' operating points.
        """
        starts = nodeset_starts(self.fragment)
        if not starts:
            return []
        commands = ["op"]
        for node, parameter in starts:
            commands += [f"let girt_start = v({node})", f"alterparam {parameter} = $&girt_start"]
        return commands + ["reset"]

    def saved_nodes(self) -> list[str]:
        return ["outp", "outn", "clk", SPLIT_NODE] if self.early_stop else ["outp", "outn"]

    def stop_commands(self) -> list[str]:
        """Breakpoints that pause the transient once the decision is final; the next tran starts afresh.

        The outputs alone are not enough. The operating point can leave the SR latch set either way,
        and within tens of nanovolts of the threshold the output buffer decides before the latch
        and is overturned later. So a breakpoint also needs clk low and the latch split by a quarter
        of the supply in the direction of the outputs.
        """
        if not self.early_stop:
            return []
        high, low = HIGH_LEVEL * self.vdd, LOW_LEVEL * self.vdd
        split = SPLIT_MARGIN * self.vdd * SPLIT_SCALE
        strobed = f"when v(clk) lt {low:.12g} {before_end(self.tran)}"
        return [f"stop {strobed} when v(outp) gt {high:.12g} when v(outn) lt {low:.12g} when v({SPLIT_NODE}) gt {split:.12g}",
                f"stop {strobed} when v(outn) gt {high:.12g} when v(outp) lt {low:.12g} when v({SPLIT_NODE}) lt {-split:.12g}"]

    def source_commands(self, code: int, vin: float) -> list[str]:
        if not 0 <= code <= LAST_CODE:
            raise TesterError(f"trim code {code} is outside 0 to {LAST_CODE}")
        commands = [f"alter vinp dc={COMMON_MODE + vin / 2:.12g}", f"alter vinn dc={COMMON_MODE - vin / 2:.12g}"]
        return commands + [f"alter vtrim{bit} dc={self.vdd if code >> bit & 1 else 0:.12g}" for bit in range(BITS)]

    def timed(self, commands: list[str], task: str) -> list[str]:
        """One decision's reply, counted, with its CPU time.

        The CPU time is read from /proc/PID/stat around the reply, so the model load at start-up is left out.
        """
        pid = self.session.pid
        before = spice.cpu_seconds(pid, SimulationError)
        reply = self.session.ask(commands, task)
        self.cpu_seconds += spice.cpu_seconds(pid, SimulationError) - before
        self.decisions += 1
        return reply

    def decide(self, code: int, vin: float) -> bool:
        commands = self.source_commands(code, vin)
        commands += [self.tran, "let girt_outp = v(outp)[length(time) - 1]", "let girt_outn = v(outn)[length(time) - 1]",
                     "print girt_outp", "print girt_outn", "destroy all"]
        reply = self.timed(commands, f"the decision at code {code}, vin {vin * 1e3:.4f} mV")

        levels = {}
        for line in reply:
            match = _LEVEL.fullmatch(line)
            if match:
                if match[1] in levels:
                    raise SimulationError(f"ngspice printed {match[1]} twice at code {code}, vin {vin * 1e3:.4f} mV")
                levels[match[1]] = match[2]
        try:
            outp, outn = float(levels["girt_outp"]), float(levels["girt_outn"])
        except (KeyError, ValueError):
            raise SimulationError(f"no reading of v(outp) and v(outn) at code {code}, vin {vin * 1e3:.4f} mV: "
                                  f"{spice.Session.tail(reply)}") from None
        try:
            return decision_from_levels(outp, outn, self.vdd)
        except UndecidedError as error:
            raise UndecidedError(f"at code {code}, vin {vin * 1e3:.4f} mV, {error}") from None

    def close(self) -> None:
        self.session.close()

    def abandon(self) -> None:
        self.session.abandon()


# Headers

def header_at_temperature(text: str, temperature: float) -> str:
    """A copy of a header with its .temp line set to another temperature."""
    changed, count = re.subn(r"(?im)^\.temp\b.*$", f".temp {temperature:g}", text)
    if count == 0:
        raise TesterError("the header has no .temp line to change")
    return changed


def write_header_at_temperature(header: Path, temperature: float, folder: Path) -> Path:
    copy = Path(folder) / f"header_{temperature:g}c.spice"
    copy.write_text(header_at_temperature(Path(header).read_text(), temperature))
    return copy


# Settings from the sign-off tool

@dataclass(frozen=True)
class Setup(spice.Setup):
    fragment: Path = FRAGMENT
    tran: str = TRAN
    includes: tuple[Path, ...] = ()

    @classmethod
    def from_environment(cls, fragment: Path = FRAGMENT, tran: str = TRAN, levels: bool = True) -> Setup:
        try:
            base = spice.Setup.from_environment()
        except spice.SimulationError as error:
            raise TesterError(str(error)) from None
        includes = levels_missing_from(Path(fragment)) if levels else ()
        return cls(base.header, base.netlist, base.folder, base.vdd, fragment=Path(fragment), tran=tran, includes=includes)

    def comparator(self, name: str, header: Path | None = None) -> NgspiceComparator:
        return NgspiceComparator(header or self.header, self.netlist, self.fragment, self.folder, self.vdd, name, self.tran,
                                 self.includes)


def splits_decision(fragment: Path) -> bool:
    """True when the fragment copies the latch split to SPLIT_NODE, which early stopping needs."""
    try:
        text = fragment.read_text()
    except OSError:
        return False
    return re.search(rf"(?im)^\s*e\w*\s+{SPLIT_NODE}\s+0\s", text) is not None


_NODESET_START = re.compile(r"v\(([^)\s]+)\)\s*=\s*\{(girt_start_\w+)\}")


def nodeset_starts(fragment: Path) -> list[tuple[str, str]]:
    """The (node, parameter) pairs of the .nodeset lines, in the fragment or a file it includes, whose values
    are girt_start_ parameters. ngspice finds an included file beside the file that includes it."""
    try:
        lines = fragment.read_text().splitlines()
    except OSError:
        return []
    for name in spice.included("\n".join(lines)):
        try:
            lines += (fragment.parent / name).read_text().splitlines()
        except OSError:
            pass
    starts, in_nodeset = [], False
    for line in lines:
        if re.match(r"(?i)\s*\.nodeset\b", line):
            in_nodeset = True
        elif not line.lstrip().startswith("+"):
            in_nodeset = False
        if in_nodeset:
            starts += _NODESET_START.findall(line)
    return starts


def levels_missing_from(fragment: Path) -> tuple[Path, ...]:
    """The files of LEVELS that the fragment does not include itself. Twice-included sources would clash."""
    try:
        text = fragment.read_text()
    except OSError:
        return LEVELS
    included = {Path(name).name for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text)}
    return tuple(path for path in LEVELS if path.name not in included)


@dataclass(frozen=True)
class DriftResult:
    code: int
    residual: float
    trimmed_residual: float
    decisions: int
    shared: bool


SHARED_TRIMS = "trims_27c"


def trim_key(setup: Setup, reference: Path) -> str:
    """What a trim at 27 C depends on: the header without its comments, the netlists and the decision deck."""
    digest = hashlib.sha256()
    header = "\n".join(line for line in reference.read_text().splitlines() if not line.lstrip().startswith("*"))
    digest.update(header.encode())
    for path in (setup.netlist, *setup.includes, setup.fragment):
        digest.update(str(path.name).encode() + Path(path).read_bytes())
    digest.update(f"{setup.vdd!r} {setup.tran}".encode())
    return digest.hexdigest()


def drift(setup: Setup, shared: Path | None = None) -> DriftResult:
    """Trim at 27 C, then measure the chosen code at the header's own temperature.

    The cold and hot corners of one process and supply trim the same circuit at 27 C, as a
    chip trimmed once and measured at both ends. With a shared folder, the first of the two
    saves its trim there under a key of everything the trim depends on, and the other reads it.
    """
    reference = write_header_at_temperature(setup.header, DRIFT_REFERENCE_TEMP, setup.folder)
    saved = shared / f"{trim_key(setup, reference)}.json" if shared else None
    trimmed = None
    if saved and saved.is_file():
        try:
            trimmed = TrimResult(**json.loads(saved.read_text()))
        except (ValueError, TypeError) as error:
            raise TesterError(f"{saved} holds no trim: {error}") from None
    reused = trimmed is not None
    if trimmed is None:
        with setup.comparator("drift_trim", header=reference) as comparator:
            trimmed = trim(comparator)
        if saved:
            saved.parent.mkdir(parents=True, exist_ok=True)
            partial = saved.with_suffix(f".{os.getpid()}.part")
            partial.write_text(json.dumps(asdict(trimmed)))
            partial.replace(saved)
    with setup.comparator("drift_measure") as comparator:
        counter = CountingComparator(comparator)
        residual = threshold_from_zero(counter, trimmed.code)
    return DriftResult(trimmed.code, residual, trimmed.residual, (0 if reused else trimmed.decisions) + counter.decisions,
                       reused)


# Command line

def _print(name: str, value) -> None:
    print(f"{name} = {value}", flush=True)


def main(arguments: list[str] | None = None) -> int:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--fragment", type=Path, default=FRAGMENT, help="deck fragment with the comparator and its sources")
    common.add_argument("--tran", default=TRAN, help="ngspice command for one decision")
    common.add_argument("--levels", action=argparse.BooleanOptionalAction, default=True,
                        help="include the standard cells, girt_core, girt and the harness ahead of the fragment")
    parser = argparse.ArgumentParser(prog="python3 -m girt.tester", description="Girt tester trim search on ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("trim", parents=[common], help="search the trim code and measure its residual offset")
    measure = commands.add_parser("threshold", parents=[common], help="measure the threshold of one code")
    measure.add_argument("--code", type=int, required=True)
    commands.add_parser("drift", parents=[common], help="trim at 27 C and measure at the header's temperature")
    options = parser.parse_args(arguments)

    try:
        setup = Setup.from_environment(options.fragment, options.tran, options.levels)
        if options.command == "trim":
            with setup.comparator("trim") as comparator:
                result = trim(comparator)
            _print("code", result.code)
            _print("residual_mv", f"{result.residual * 1e3:.4f}")
            _print("residual_abs_mv", f"{abs(result.residual) * 1e3:.4f}")
            _print("decisions", result.decisions)
            _print("decision_cpu_s", f"{comparator.cpu_seconds / comparator.decisions:.4f}")
        elif options.command == "threshold":
            with setup.comparator(f"threshold_{options.code}") as comparator:
                vos = threshold_from_zero(comparator, options.code)
            _print("vos_mv", f"{vos * 1e3:.4f}")
            _print("decisions", comparator.decisions)
        else:
            # Beside the sample folders of the same bench, where the other corner's run finds it
            shared = setup.folder.parent / SHARED_TRIMS if os.environ.get("SIGNOFF_DIR") else None
            result = drift(setup, shared)
            _print("code", result.code)
            _print("residual_mv", f"{result.residual * 1e3:.4f}")
            _print("residual_abs_mv", f"{abs(result.residual) * 1e3:.4f}")
            _print("trim_shared", int(result.shared))
            _print("decisions", result.decisions)
    except (TesterError, spice.SimulationError, OSError) as error:
        print(f"girt.tester: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
