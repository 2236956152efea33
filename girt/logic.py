"""Logic benches of girt_test: the self-checking Verilator testbench and the Icarus reset test."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from girt import model, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "girt_test.sv"
BENCH = ROOT / "benches" / "logic" / "girt_test_bench.sv"
RESET = ROOT / "benches" / "logic" / "girt_test_reset.sv"
TOOLS = ("verilator", "iverilog", "vvp")

# Verilator builds with one job, beside the other simulations on the machine.
VERILATOR_OPTIONS = ["--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ps/1ps", "-j", "1"]


class LogicError(Exception):
    pass


def figure(text: str, name: str) -> int:
    """The count that a bench prints on its one line 'NAME = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"'{name}' is printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise LogicError(f"cannot read '{lines[0][:80]}'")
    return int(match.group(1))


def tools() -> dict[str, str]:
    found = {tool: shutil.which(tool) for tool in TOOLS}
    missing = [tool for tool, path in found.items() if path is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not found")
    for path in (RTL, BENCH, RESET):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return found


def run(command: list[str], log: Path, cwd: Path) -> str:
    """Runs a step with its output in a log; a non-zero exit fails it."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (log {log}):\n{tail}")
    return text


def bench(found: dict[str, str], folder: Path, offset_uv: float, sigma_uv: float, seed: int) -> int:
    objects = folder / "girt_test_bench_obj"
    run([found["verilator"], *VERILATOR_OPTIONS, "--top-module", "girt_test_bench", "--Mdir", str(objects),
         "-o", "girt_test_bench", str(BENCH), str(RTL)], folder / "girt_test_bench_build.log", folder)
    binary = objects / "girt_test_bench"
    if not binary.is_file():
        raise LogicError(f"Verilator made no {binary}")
    log = folder / "girt_test_bench.log"
    text = run([str(binary), f"+offset_uv={offset_uv!r}", f"+sigma_uv={sigma_uv!r}", f"+seed={seed}"],
               log, folder)
    try:
        return figure(text, "failures")
    except LogicError as error:
        raise LogicError(f"girt_test_bench: {error} in {log}") from None


def reset_test(found: dict[str, str], folder: Path, seed: int) -> int:
    compiled = folder / "girt_test_reset.vvp"
    run([found["iverilog"], "-g2012", "-o", str(compiled), str(RESET), str(RTL)],
        folder / "girt_test_reset_build.log", folder)
    log = folder / "girt_test_reset.log"
    text = run([found["vvp"], "-n", str(compiled), f"+seed={seed}"], log, folder)
    try:
        return figure(text, "unknown_outputs")
    except LogicError as error:
        raise LogicError(f"girt_test_reset: {error} in {log}") from None


def run_folder() -> Path:
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder.resolve()
    return Path(tempfile.mkdtemp(prefix="girt_logic_"))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.logic", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--model", action="store_true",
                        help="offset and noise from the model's DAC and noise runs at $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    source.add_argument("--offset-uv", type=float, help="comparator offset, uV")
    parser.add_argument("--sigma-uv", type=float, help="comparator input noise, uV rms")
    parser.add_argument("--seed", type=int, required=True)
    args = parser.parse_args(argv)
    if not args.model:
        if args.sigma_uv is None:
            parser.error("--sigma-uv goes with --offset-uv")
        if not math.isfinite(args.offset_uv) or not math.isfinite(args.sigma_uv) or args.sigma_uv < 0:
            parser.error("the offset must be finite and the noise finite and not negative")
    elif args.sigma_uv is not None:
        parser.error("--model gives the noise, so --sigma-uv goes only with --offset-uv")
    if args.seed < 0:
        parser.error("the seed must not be negative")

    try:
        found = tools()
        if args.model:
            offset, sigma = model.comparator(spice.Setup.from_environment())
            args.offset_uv, args.sigma_uv = offset * 1e6, sigma * 1e6
        folder = run_folder()
        failures = bench(found, folder, args.offset_uv, args.sigma_uv, args.seed)
        unknown_outputs = reset_test(found, folder, args.seed)
    except (LogicError, model.ModelError, spice.SimulationError, OSError) as error:
        print(f"girt.logic: {error}", file=sys.stderr)
        return 1

    if args.model:
        print(f"offset_uv = {args.offset_uv:.2f}")
        print(f"sigma_uv = {args.sigma_uv:.2f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
