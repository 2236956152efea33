"""Untrimmed offset at mid trim code on the schematic netlists, one mismatch seed a run."""

from __future__ import annotations

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from girt import spice, tester

ROOT = tester.ROOT
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MID_CODE = 64

# the sign-off tool's schematic cells, in its order
BLOCKS = ("girt_bias", "girt_trimdac", "girt_preamp", "girt_latch", "girt_outbuf", "girt_core")
SCHEMATIC = tuple(ROOT / "netlist" / f"{block}.sp" for block in BLOCKS)

# The sign-off tool's header for sample N at tt, line for line. ngspice draws each device's mismatch in
# the order it meets the draws, so seed N is the same circuit only with the same libraries and devices.
HEADER = """* tt sample {seed}
.lib {models}/models/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/models/cornerMOShv.lib mos_tt_mismatch
.lib {models}/models/cornerRES.lib res_typ_mismatch
.lib {models}/models/cornerCAP.lib cap_typ_mismatch
.lib {models}/models/cornerHBT.lib hbt_typ_mismatch
.lib {models}/models/cornerDIO.lib dio_tt
.include {models}/models/sg13g2_bondpad.lib
.option seed={seed}
.temp 27
.param vdd=1.2
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/psp103_nqs.osdi
osdi {models}/osdi/r3_cmc.osdi
osdi {models}/osdi/mosvar.osdi
"""

_SEED = re.compile(r"(?im)^\s*\.option\s+seed\s*=\s*(\d+)\s*$")
_MOS_MISMATCH = re.compile(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$")


class OffsetError(tester.TesterError):
    pass


@dataclass(frozen=True)
class Offset:
    vos: float
    decisions: int


def write_spiceinit(folder: Path) -> None:
    """A .spiceinit that loads the kit's OSDI models on one thread."""
    (Path(folder) / ".spiceinit").write_text(SPICEINIT.format(models=MODELS))


def header_text(seed: int) -> str:
    return HEADER.format(seed=seed, models=MODELS)


def header_seed(header: Path) -> int:
    """The seed of a mismatch header, which must draw the kit's MOS mismatch."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise OffsetError(f"cannot read the header {header}: {error}") from None
    seeds = _SEED.findall(text)
    if len(seeds) != 1:
        raise OffsetError(f"the header {header} holds {len(seeds)} '.option seed=N' lines, where one is needed")
    if not _MOS_MISMATCH.search(text):
        raise OffsetError(f"the header {header} loads no MOS mismatch library, so every seed would draw the same circuit")
    return int(seeds[0])


def write_schematic(folder: Path, netlists: tuple[Path, ...] = SCHEMATIC) -> Path:
    """The schematic netlists in one file, in the order given."""
    texts = []
    for path in netlists:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise OffsetError(f"cannot read the schematic netlist {path}: {error}") from None
    cells = Path(folder) / "schematic.spice"
    cells.write_text("".join(text if text.endswith("\n") else text + "\n" for text in texts))
    return cells


def check_cells(schematic: Path, netlist: Path) -> None:
    """Each cell of the sign-off netlist must have a schematic with the same ports in the same order."""
    try:
        signed = spice.subcircuit_ports(Path(netlist).read_text())
    except OSError as error:
        raise OffsetError(f"cannot read $SIGNOFF_NETLIST {netlist}: {error}") from None
    if not signed:
        raise OffsetError(f"$SIGNOFF_NETLIST {netlist} defines no subcircuit")
    drawn = spice.subcircuit_ports(Path(schematic).read_text())
    for name, names in signed.items():
        if name not in drawn:
            raise OffsetError(f"the cell {name} of {netlist} has no schematic")
        if drawn[name] != names:
            raise OffsetError(f"the cell {name} has ports {' '.join(names)} in {netlist} "
                              f"and {' '.join(drawn[name])} in the schematic")


def offset(header: Path, netlist: Path, folder: Path, vdd: float = tester.DEFAULT_VDD, fragment: Path = tester.FRAGMENT,
           includes: tuple[Path, ...] = tester.LEVELS) -> Offset:
    """The threshold at mid code of one seed, searched as the tester does from one decision at zero input."""
    with tester.NgspiceComparator(header, netlist, fragment, folder, vdd, "offset", includes=includes) as comparator:
        vos = tester.threshold_from_zero(comparator, MID_CODE)
    return Offset(vos, comparator.decisions)


def seed_offset(seed: int, folder: Path) -> Offset:
    run = Path(folder) / f"seed_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    header = run / "header.spice"
    header.write_text(header_text(seed))
    return offset(header, Path(folder) / "schematic.spice", run)


# Command line

def sweep(options: argparse.Namespace) -> int:
    seeds = list(range(options.seed, options.seed + options.samples))
    options.folder.mkdir(parents=True, exist_ok=True)
    write_schematic(options.folder)
    with ProcessPoolExecutor(options.workers) as pool:
        results = list(pool.map(seed_offset, seeds, [options.folder] * len(seeds)))
    for seed, result in zip(seeds, results):
        print(f"seed {seed}: vos_mv = {result.vos * 1e3:.4f}")
    worst_seed, worst = max(zip(seeds, results), key=lambda pair: abs(pair[1].vos))
    print(f"largest_mv = {abs(worst.vos) * 1e3:.4f} (seed {worst_seed})")
    print(f"sigma_mv = {statistics.stdev(result.vos for result in results) * 1e3:.4f}")
    return 0


def bench(options: argparse.Namespace) -> int:
    setup = spice.Setup.from_environment()
    header, folder, vdd = setup.header, setup.folder, setup.vdd
    seed = header_seed(header)
    if os.environ.get("SIGNOFF_SEED") and os.environ["SIGNOFF_SEED"] != str(seed):
        raise OffsetError(f"the header {header} draws seed {seed}, where SIGNOFF_SEED is {os.environ['SIGNOFF_SEED']}")

    # The sign-off netlist holds the extracted core once it is drawn, and the specification names the
    # schematic for the offset. So we simulate the schematic, and read the sign-off netlist only to
    # check that its cells are the same blocks with the same ports. The sign-off tool voids a command
    # bench that never reads it.
    folder.mkdir(parents=True, exist_ok=True)
    schematic = write_schematic(folder, tuple(options.netlist))
    check_cells(schematic, setup.netlist)
    includes = tester.levels_missing_from(options.fragment) if options.levels else ()
    result = offset(header, schematic, folder, vdd, options.fragment, includes)
    print(f"vos_mv = {result.vos * 1e3:.4f}", flush=True)
    print(f"decisions = {result.decisions}", flush=True)
    return 0


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.offsets", description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="first mismatch seed of the sweep")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "offsets")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("bench", help="one seed from the sign-off tool's header, on the schematic netlists")
    run.add_argument("--netlist", type=Path, action="append", help="schematic netlists in place of the project's")
    run.add_argument("--fragment", type=Path, default=tester.FRAGMENT, help="deck fragment with the comparator and its sources")
    run.add_argument("--levels", action=argparse.BooleanOptionalAction, default=True,
                     help="include the standard cells, girt and the harness ahead of the fragment")
    options = parser.parse_args(arguments)

    try:
        if options.command == "bench":
            options.netlist = options.netlist or list(SCHEMATIC)
            return bench(options)
        return sweep(options)
    except (tester.TesterError, spice.SimulationError, OSError) as error:
        print(f"girt.offsets: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
