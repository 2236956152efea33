"""Check that the tester's decide deck decides exactly as the 2.9 ns deck it replaced, on a snapshot of the netlists."""

from __future__ import annotations

import argparse
import hashlib
import shutil
import statistics
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from girt import offsets, spice, tester

ROOT = tester.ROOT
CONFIG = ROOT / "signoff" / "girt.toml"
LIMITS = ROOT / "signoff" / "girt.limits.toml"
MARKER = "decide_check.txt"

MID_CODE = 64
FINE_HALF_WIDTH = 40e-6
FINE_RESOLUTION = 0.1e-6
PROBES = (0.5e-6, 1e-6, 2e-6, 5e-6)

# The deck every candidate is held to, one strobe at 0.5 ns read at 2.9 ns and no early stop
REFERENCE_TRAN = "tran 10p 2.9n"
REFERENCE_FRAGMENT = """* girt decide reference: one strobe at 0.5 ns, read at 2.9 ns
vclk clk_drive 0 pulse({vdd} 0 0.5n 50p 50p 2.45n 10n)
vinp inp_drive 0 dc 0.6
vinn inn_drive 0 dc 0.6
"""

# Kit header in the form the sign-off tool writes for a mismatch sample
HEADER = """* {corner} sample {seed}
.lib {models}/models/cornerMOSlv.lib mos_{process}_mismatch
.lib {models}/models/cornerMOShv.lib mos_{process}_mismatch
.lib {models}/models/cornerRES.lib res_{res}_mismatch
.lib {models}/models/cornerCAP.lib cap_{cap}_mismatch
.lib {models}/models/cornerHBT.lib hbt_{hbt}_mismatch
.lib {models}/models/cornerDIO.lib dio_{process}
.include {models}/models/sg13g2_bondpad.lib
.option seed={seed}
.temp {temp:g}
.param vdd={vdd:g}
"""


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    fragment: Path
    tran: str
    early_stop: bool


@dataclass(frozen=True)
class Circuit:
    netlist: Path
    includes: tuple[Path, ...]


@dataclass
class Record:
    decisions: list[tuple[str, int, float, bool | None]] = field(default_factory=list)
    results: dict[str, str] = field(default_factory=dict)
    probes: list[tuple[int, float]] = field(default_factory=list)
    error: str = ""
    cpu_seconds: float = 0.0


class Undecided(Exception):
    def __init__(self, vin: float):
        super().__init__(f"undecided at {vin * 1e3:.6f} mV")
        self.vin = vin


class Recorder:
    """Logs every decision. Outside the tester's own searches an undecided input is logged too, as None."""

    def __init__(self, comparator: tester.Comparator, record: Record):
        self.comparator, self.record, self.search, self.lenient = comparator, record, "", False

    def decide(self, code: int, vin: float) -> bool:
        try:
            decision = self.comparator.decide(code, vin)
        except tester.UndecidedError:
            if not self.lenient:
                raise
            self.record.decisions.append((self.search, code, vin, None))
            raise Undecided(vin) from None
        self.record.decisions.append((self.search, code, vin, decision))
        return decision


# Corners and headers

def corners() -> dict[str, dict]:
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table.get("corner", [])}


def header_text(corner: dict, seed: int) -> str:
    return HEADER.format(corner=corner["name"], seed=seed, models=offsets.MODELS, process=corner["process"],
                         res=corner.get("res", "typ"), cap=corner.get("cap", "typ"), hbt=corner.get("hbt", "typ"),
                         temp=corner["temp"], vdd=corner["vdd"])


# Snapshot of the circuit

def listed(value) -> list:
    return value if isinstance(value, list) else [value]


def trim_cells() -> list[Path]:
    """The schematics of the cells that the sign-off tool gives the trim bench, in its order."""
    config = tomllib.loads(CONFIG.read_text())
    schematics = {cell["name"]: [ROOT / path for path in listed(cell["schematic"])]
                  for cell in config.get("cell", []) if "schematic" in cell}
    bench = next((bench for bench in config.get("bench", []) if bench["name"] == "trim"), None)
    if bench is None:
        raise CheckError(f"{CONFIG} has no trim bench")
    names = listed(bench["cell"])
    missing = [name for name in names if name not in schematics]
    if missing:
        raise CheckError(f"{CONFIG} lists no schematic for {', '.join(missing)}")
    return [path for name in names for path in schematics[name]]


def snapshot(folder: Path, candidate: Deck, extracted: Path | None = None) -> tuple[Circuit, Deck, Deck, str]:
    """Copy the netlists, harness and both decks into the run folder, so later edits cannot reach the runs.

    The cells are the schematics the trim bench lists, or a cells netlist that the sign-off tool
    wrote for the trim bench, which holds the extracted core once it is drawn.
    """
    folder.mkdir(parents=True)
    cells = trim_cells() if extracted is None else []
    levels = [path for path in tester.LEVELS if ROOT in path.parents]
    sources = sorted(set((ROOT / "netlist").glob("*.sp")) | set(cells) | set(levels))
    digest = hashlib.sha256()
    for source in sources:
        target = folder / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        digest.update(source.name.encode() + target.read_bytes())

    netlist = folder / "cells.spice"
    if extracted is None:
        netlist.write_text("".join((folder / path.relative_to(ROOT)).read_text() for path in cells))
    else:
        shutil.copyfile(extracted, netlist)
    digest.update(netlist.read_bytes())
    includes = tuple(folder / path.relative_to(ROOT) if path in levels else path for path in tester.LEVELS)

    reference = Deck("reference", folder / "reference.cir", REFERENCE_TRAN, False)
    reference.fragment.write_text(REFERENCE_FRAGMENT)
    if not candidate.fragment.is_file():
        raise CheckError(f"{candidate.fragment} is missing")
    copy = Deck("candidate", folder / "candidate.cir", candidate.tran, candidate.early_stop)
    shutil.copyfile(candidate.fragment, copy.fragment)
    # ngspice finds a fragment's own includes beside it, so they travel with the copy
    for name in (name for name in spice.included(copy.fragment.read_text()) if "/" not in name):
        source = candidate.fragment.parent / name
        if not source.is_file():
            raise CheckError(f"{candidate.fragment} includes {name}, which is missing")
        shutil.copyfile(source, folder / name)
        digest.update(name.encode() + source.read_bytes())
    return Circuit(netlist, includes), reference, copy, digest.hexdigest()[:12]


# One deck through the searches

def run_searches(deck: Deck, circuit: Circuit, header: Path, folder: Path, vdd: float,
                 probes: list[tuple[int, float]] | None = None) -> Record:
    """The trim, a threshold search at mid code, a fine one at the trimmed code and single decisions
    a few microvolts either side of it. Without probes, they are placed about this deck's own fine threshold."""
    record = Record()
    missing = {path.name for path in tester.levels_missing_from(deck.fragment)}
    includes = tuple(path for path in circuit.includes if path.name in missing)
    comparator = tester.NgspiceComparator(header, circuit.netlist, deck.fragment, folder, vdd, deck.name, deck.tran,
                                          includes, early_stop=deck.early_stop)
    recorder = Recorder(comparator, record)
    try:
        with comparator:
            recorder.search = "trim"
            trimmed = tester.trim(recorder)
            record.results["trim"] = f"code {trimmed.code} at {trimmed.residual * 1e3:.4f} mV, " \
                                     f"code {trimmed.other_code} at {trimmed.other_residual * 1e3:.4f} mV"

            recorder.search = "threshold"
            record.results["threshold"] = f"{tester.threshold(recorder, MID_CODE) * 1e3:.4f} mV"

            # The fine search can reach an input that even the reference leaves undecided, which then
            # stands for the threshold and is compared like a decision.
            recorder.search, recorder.lenient = "fine", True
            try:
                fine = tester.threshold(recorder, trimmed.code, start=trimmed.residual, half_width=FINE_HALF_WIDTH,
                                        resolution=FINE_RESOLUTION)
                record.results["fine"] = f"{fine * 1e6:.2f} uV"
            except Undecided as undecided:
                fine = undecided.vin
                record.results["fine"] = f"undecided at {fine * 1e6:.4f} uV"

            recorder.search = "probe"
            record.probes = probes if probes is not None else \
                [(trimmed.code, fine + sign * step) for step in PROBES for sign in (1, -1)]
            for code, vin in record.probes:
                try:
                    recorder.decide(code, vin)
                except Undecided:
                    pass
    except tester.TesterError as error:
        record.error = str(error)
    if comparator.decisions:
        record.cpu_seconds = comparator.cpu_seconds / comparator.decisions
    return record


# Comparison

@dataclass
class Outcome:
    corner: str
    seed: int
    decisions: int = 0
    differences: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    summary: str = ""
    cpu: tuple[float, float] = (0.0, 0.0)


def side(decision: bool | None) -> str:
    return "undecided" if decision is None else "high" if decision else "low"


def differences(reference: Record, candidate: Record) -> list[str]:
    found = []
    for index, (first, second) in enumerate(zip(reference.decisions, candidate.decisions)):
        if first != second:
            search, code, vin, decision = first
            found.append(f"{search} decision {index + 1}, code {code} at {vin * 1e3:.6f} mV: "
                         f"reference {side(decision)}, candidate {side(second[3])}")
            break
    if len(reference.decisions) != len(candidate.decisions):
        found.append(f"{len(reference.decisions)} decisions with the reference, {len(candidate.decisions)} with the candidate")
    for search, result in reference.results.items():
        if candidate.results.get(search) != result:
            found.append(f"{search}: reference {result}, candidate {candidate.results.get(search, 'none')}")
    return found


def compare(reference: Deck, candidate: Deck, circuit: Circuit, header: Path, folder: Path, vdd: float,
            corner: str = "", seed: int = 0) -> Outcome:
    folder.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(corner, seed)
    first = run_searches(reference, circuit, header, folder, vdd)
    second = run_searches(candidate, circuit, header, folder, vdd, probes=first.probes)
    outcome.errors = [f"{deck.name}: {record.error}" for deck, record in ((reference, first), (candidate, second))
                      if record.error]
    outcome.differences = differences(first, second)
    outcome.decisions = min(len(first.decisions), len(second.decisions))
    outcome.summary = "; ".join(f"{search} {result}" for search, result in first.results.items())
    outcome.cpu = (first.cpu_seconds, second.cpu_seconds)

    with open(folder / "decisions.csv", "w") as table:
        table.write("search,code,vin_uv,reference,candidate\n")
        for index in range(max(len(first.decisions), len(second.decisions))):
            rows = [record.decisions[index] if index < len(record.decisions) else None for record in (first, second)]
            search, code, vin, _ = rows[0] or rows[1]
            table.write(f"{search},{code},{vin * 1e6:.4f},"
                        + ",".join("" if row is None else side(row[3]) for row in rows) + "\n")
    return outcome


def seed_job(arguments: tuple) -> Outcome:
    reference, candidate, circuit, corner, seed, folder = arguments
    folder.mkdir(parents=True, exist_ok=True)
    offsets.write_spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(header_text(corner, seed))
    try:
        return compare(reference, candidate, circuit, header, folder, float(corner["vdd"]), corner["name"], seed)
    except (tester.TesterError, OSError) as error:
        return Outcome(corner["name"], seed, errors=[str(error)])


# Command line

def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.decide_check", description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--seeds", type=int, default=8, help="mismatch seeds a corner, counted from --first-seed")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--fragment", type=Path, default=tester.FRAGMENT, help="candidate deck fragment")
    parser.add_argument("--tran", default=tester.TRAN, help="candidate tran command")
    parser.add_argument("--early-stop", action=argparse.BooleanOptionalAction, default=True,
                        help="let the candidate stop once its decision is final")
    parser.add_argument("--netlist", type=Path, help="cells netlist of a trim run of the sign-off tool, in place of the schematics")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "decide_check")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    options.out = options.out.resolve()

    try:
        table = corners()
        unknown = [name for name in options.corners.split(",") if name not in table]
        if unknown or options.seeds < 1:
            raise CheckError(f"no corner {', '.join(unknown)} in {LIMITS}" if unknown else "--seeds must be 1 or more")
        if options.out.exists():
            if not (options.out / MARKER).is_file():
                raise CheckError(f"{options.out} exists and was not made by this check")
            shutil.rmtree(options.out)
        options.out.mkdir(parents=True)
        (options.out / MARKER).write_text("snapshot not taken\n")
        if options.netlist and not options.netlist.is_file():
            raise CheckError(f"{options.netlist} is missing")
        circuit, reference, candidate, digest = snapshot(options.out / "snapshot", Deck(
            "candidate", options.fragment, options.tran, options.early_stop), options.netlist)
    except (CheckError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"girt.decide_check: {error}", file=sys.stderr)
        return 1

    setting = f"candidate {options.fragment.name} with {options.tran!r}{'' if options.early_stop else ', no early stop'}"
    (options.out / MARKER).write_text(f"netlists {digest}, {setting}\n")
    cells = f"cells from {options.netlist}" if options.netlist else "cells from the schematics"
    print(f"netlists {digest}, {cells}; reference 'decide 0.5 ns' with {REFERENCE_TRAN!r}; {setting}", flush=True)

    jobs = [(reference, candidate, circuit, table[name], seed, options.out / name / f"seed_{seed}")
            for name in options.corners.split(",") for seed in range(options.first_seed, options.first_seed + options.seeds)]
    failed, decisions, cpu = 0, 0, []
    with ProcessPoolExecutor(max(1, options.jobs)) as pool, open(options.out / MARKER, "a") as report:
        for outcome in pool.map(seed_job, jobs):
            status = "alike" if not (outcome.differences or outcome.errors) else "DIFFERS" if outcome.differences else "FAILED"
            line = (f"{outcome.corner} seed {outcome.seed}: {status}, {outcome.decisions} decisions, "
                    f"cpu {outcome.cpu[0]:.3f} s and {outcome.cpu[1]:.3f} s a decision; {outcome.summary}")
            for problem in outcome.differences + outcome.errors:
                line += f"\n    {problem}"
            print(line, flush=True)
            report.write(line + "\n")
            failed += status != "alike"
            decisions += outcome.decisions
            if outcome.decisions:
                cpu.append(outcome.cpu)

        mean = [statistics.fmean(pair[index] for pair in cpu) if cpu else 0.0 for index in (0, 1)]
        verdict = (f"decide-check: {len(jobs) - failed} of {len(jobs)} seeds alike over {decisions} decisions; "
                   f"cpu a decision {mean[0]:.3f} s with the reference, {mean[1]:.3f} s with the candidate")
        print(verdict)
        report.write(verdict + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
