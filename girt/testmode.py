"""Test-mode bench: trim with the tester procedure, then count decisions through girt_test in d_cosim."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from girt import spice, tester

ROOT = tester.ROOT
LOGIC = ROOT / "benches" / "girt_test_logic.cir"
LIBRARY = ROOT / "build" / "cosim" / "girt_test_cosim.so"
STEP_MV = 4.0
FRAME_BITS = 7

# test rises at 4 ns, so the first frame has shifted out by about 150 ns. Steps of up to 50 ps
# are enough at a 4 mV input, and halve the time of the 10 ps steps that the decisions need.
TRAN = "tran 50p 156n"


# d_cosim reports a library it cannot load and goes on without it
LOAD_FAILURE = re.compile(r"failed to load simulation binary")


class FrameError(Exception):
    pass


def read_columns(path: Path, columns: int) -> list[list[float]]:
    """Rows of an ngspice wrdata file: time, value pairs, one pair a saved vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise FrameError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
        if len(values) != 2 * columns or any(math.isnan(value) for value in values):
            raise FrameError(f"{path}:{number} has {len(values)} fields, expected {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise FrameError(f"{path} holds no waveform")
    return rows


def falling_edges(times: list[float], clock: list[float], vdd: float) -> list[float]:
    """Times at which the clock falls through half the supply."""
    middle = vdd / 2
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] >= middle > clock[index]:
            share = (clock[index - 1] - middle) / (clock[index - 1] - clock[index])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def level_at(times: list[float], values: list[float], when: float) -> float:
    """The last sample at or before a time."""
    index = max(0, next((position for position, time in enumerate(times) if time > when), len(times)) - 1)
    return values[index]


def decode_frames(times: list[float], clock: list[float], tout: list[float], tvalid: list[float],
                  vdd: float, early: float = 20e-12) -> list[int]:
    """Counts shifted out MSB first, read just before each falling clk edge while tvalid is high."""
    high, low = 0.8 * vdd, 0.2 * vdd
    frames, bits = [], []
    for edge in falling_edges(times, clock, vdd):
        valid, data = level_at(times, tvalid, edge - early), level_at(times, tout, edge - early)
        for name, level in (("tvalid", valid), ("tout", data)):
            if low < level < high:
                raise FrameError(f"{name} is {level:.3f} V at the clk edge at {edge * 1e9:.3f} ns")
        if valid >= high:
            bits.append(1 if data >= high else 0)
        elif bits:
            if len(bits) != FRAME_BITS:
                raise FrameError(f"tvalid was high for {len(bits)} strobes, not {FRAME_BITS}")
            frames.append(int("".join(map(str, bits)), 2))
            bits = []
    if bits:
        raise FrameError(f"the run ended {len(bits)} bits into a frame")
    return frames


def write_deck(setup: tester.Setup, code: int, vin: float, name: str) -> Path:
    if not LIBRARY.is_file():
        raise FrameError(f"{LIBRARY} is missing; build it with rtl/build_cosim.sh")
    includes = [setup.header, setup.netlist, *tester.LEVELS, LOGIC]
    for path in includes:
        if not Path(path).is_file():
            raise FrameError(f"{path} is missing")
    vdd = setup.vdd
    trim = [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(tester.BITS)]
    lines = [f"* Girt test mode, code {code}, {vin * 1e3:+.4f} mV"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [
        f'.param girt_test_cosim="{LIBRARY.resolve()}"',
        f"vclk clk_drive 0 pulse({vdd:g} 0 1n 50p 50p 950p 2n)",
        f"vinp inp_drive 0 dc {tester.COMMON_MODE + vin / 2:.12g}",
        f"vinn inn_drive 0 dc {tester.COMMON_MODE - vin / 2:.12g}",
        f"vreset rst_n 0 pwl(0 0 2.5n 0 2.55n {vdd:g})",
        f"vtest test 0 pwl(0 0 4n 0 4.05n {vdd:g})",
        f"xlogic clk rst_n test outp tout tvalid girt_test vdd={vdd:g}",
        ".control",
        *trim,
        "save clk tout tvalid",
        TRAN,
        f"wrdata {name}.dat clk tout tvalid",
        ".endc",
        ".end",
    ]
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def count(setup: tester.Setup, code: int, vin: float, name: str) -> int:
    write_deck(setup, code, vin, name)
    spice.run_batch(setup.folder, name, FrameError, also=LOAD_FAILURE)
    rows = read_columns(setup.folder / f"{name}.dat", 3)
    times, clock, tout, tvalid = (list(column) for column in zip(*rows))
    frames = decode_frames(times, clock, tout, tvalid, setup.vdd)
    if not frames:
        raise FrameError(f"no frame came out of girt_test in {name}")
    return frames[0]


def main() -> int:
    try:
        setup = tester.Setup.from_environment()
        with setup.comparator("testmode_trim") as comparator:
            result = tester.trim(comparator)
        high = count(setup, result.code, result.residual + STEP_MV * 1e-3, "testmode_high")
        low = count(setup, result.code, result.residual - STEP_MV * 1e-3, "testmode_low")
    except (tester.TesterError, FrameError, OSError) as error:
        print(f"girt.testmode: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"threshold_mv = {result.residual * 1e3:.4f}")
    print(f"count_high = {high}")
    print(f"count_low = {low}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
