import os
import random
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from girt import tester
from girt.tester import (CountingComparator, NgspiceComparator, OutOfSpanError, SimulationError, ThresholdError,
                         decision_from_levels, find_code, header_at_temperature, threshold, trim)

ROOT = Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "toy_comparator.cir"

# Half the 20 uV bisection bracket
TOLERANCE = 10e-6


class Synthetic:
    """Comparator whose threshold is offset + step*(code - 63.5) plus an error per code."""

    def __init__(self, offset, step=0.4e-3, errors=None, inverted=False):
        self.offset, self.step, self.errors, self.inverted = offset, step, errors or {}, inverted
        self.calls = []

    def threshold(self, code):
        return self.offset + self.step * (code - 63.5) + self.errors.get(code, 0.0)

    def decide(self, code, vin):
        self.calls.append((code, vin))
        return (vin > self.threshold(code)) != self.inverted


class Failing(Synthetic):
    def __init__(self, offset, fail_at):
        super().__init__(offset)
        self.fail_at = fail_at

    def decide(self, code, vin):
        if len(self.calls) == self.fail_at:
            raise SimulationError("tran simulation(s) aborted")
        return super().decide(code, vin)


def check_trim(comparator, result):
    """The result against the synthetic truth: adjacent codes across zero, the better one kept, residuals exact."""
    assert abs(result.code - result.other_code) == 1
    truth, other_truth = comparator.threshold(result.code), comparator.threshold(result.other_code)
    assert (truth > 0) != (other_truth > 0)
    assert abs(result.residual - truth) <= TOLERANCE
    assert abs(result.other_residual - other_truth) <= TOLERANCE
    assert abs(truth) <= abs(other_truth) + 2 * TOLERANCE


# Synthetic comparator

@pytest.mark.parametrize("offset", [7.3e-3, -11.1e-3, 0.0, 0.05e-3])
@pytest.mark.parametrize("step", [0.3e-3, 0.46e-3])
def test_trim_recovers_offset(offset, step):
    comparator = Synthetic(offset, step)
    result = trim(comparator)

    check_trim(comparator, result)
    assert abs((63.5 - result.code) * step - offset) <= step
    assert abs(result.residual) <= step / 2 + TOLERANCE
    assert result.decisions == len(comparator.calls)
    assert result.decisions <= 30


def test_search_makes_one_decision_per_code():
    comparator = Synthetic(-4.2e-3)
    bracket = find_code(comparator)
    codes = [code for code, vin in comparator.calls]

    assert codes[:2] == [0, 127]
    assert len(codes) == len(set(codes))
    assert all(vin == 0.0 for code, vin in comparator.calls)
    assert comparator.threshold(bracket.high_code) < 0 < comparator.threshold(bracket.low_code)


def test_non_monotonic_dac_ends_on_adjacent_codes():
    # Code 65 sits below zero between codes 64 and 66, which lie above it.
    comparator = Synthetic(0.1e-3, 0.4e-3, errors={65: -1.0e-3})
    assert comparator.threshold(64) > 0 > comparator.threshold(65) < comparator.threshold(66)

    result = trim(comparator)
    assert {result.code, result.other_code} == {65, 66}
    assert result.code == 65
    assert abs(result.residual - (-0.3e-3)) <= TOLERANCE
    check_trim(comparator, result)


def test_random_dac_errors_keep_the_bracket():
    draw = random.Random(11)
    trimmed = 0
    for _ in range(200):
        step = draw.uniform(0.3e-3, 0.46e-3)
        errors = {code: draw.uniform(-1.5, 1.5) * step for code in range(128)}
        comparator = Synthetic(draw.uniform(-15e-3, 15e-3), step, errors)
        if (comparator.threshold(0) > 0) == (comparator.threshold(127) > 0):
            continue
        check_trim(comparator, trim(comparator))
        trimmed += 1
    assert trimmed > 150


def test_reversed_dac_is_oriented_from_the_end_codes():
    comparator = Synthetic(2.0e-3, -0.4e-3)
    assert not comparator.decide(0, 0.0) and comparator.decide(127, 0.0)

    result = trim(comparator)
    check_trim(comparator, result)
    assert abs(result.residual) <= 0.2e-3 + TOLERANCE


@pytest.mark.parametrize("offset, side", [(40e-3, "low"), (-40e-3, "high")])
def test_offset_outside_span_raises(offset, side):
    comparator = Synthetic(offset, 0.3e-3)
    with pytest.raises(OutOfSpanError, match=f"both decide {side}"):
        trim(comparator)
    assert [code for code, vin in comparator.calls] == [0, 127]


@pytest.mark.parametrize("fail_at", [0, 1, 5, 12, 20])
def test_failing_simulator_propagates(fail_at):
    comparator = Failing(3.0e-3, fail_at)
    with pytest.raises(SimulationError, match="aborted"):
        trim(comparator)


def test_undecided_reply_raises():
    class Undecided(Synthetic):
        def decide(self, code, vin):
            return None if code == 63 else super().decide(code, vin)

    with pytest.raises(tester.TesterError, match="not a decision"):
        trim(Undecided(1e-3))


def test_threshold_outside_starting_range_is_found():
    # A 1.4 mV step with zero offset leaves codes 63 and 64 at -0.7 and +0.7 mV.
    comparator = Synthetic(0.0, 1.4e-3)
    result = trim(comparator)

    assert {result.code, result.other_code} == {63, 64}
    assert abs(abs(result.residual) - 0.7e-3) <= TOLERANCE
    assert abs(abs(result.other_residual) - 0.7e-3) <= TOLERANCE
    check_trim(comparator, result)


@pytest.mark.parametrize("vos", [9.2e-3, -23e-3, 149e-3, -149.9e-3])
def test_threshold_far_from_start(vos):
    comparator = Synthetic(vos - 0.2e-3)
    assert abs(threshold(comparator, 64) - vos) <= TOLERANCE


@pytest.mark.parametrize("decision", [True, False])
def test_threshold_without_crossing_raises(decision):
    class Stuck:
        def decide(self, code, vin):
            return decision

    counter = CountingComparator(Stuck())
    with pytest.raises(ThresholdError, match="no threshold"):
        threshold(counter, 64)
    assert counter.decisions < 30


@pytest.mark.parametrize("offset", [0.1e-3, 6e-3, -30e-3])
def test_inverted_comparator_raises(offset):
    with pytest.raises(ThresholdError, match="inverted"):
        threshold(Synthetic(offset, inverted=True), 64)


def test_inverted_comparator_fails_trim():
    with pytest.raises(ThresholdError, match="inverted"):
        trim(Synthetic(3e-3, inverted=True))


def test_header_temperature_copy():
    header = "* ss_cold\n.lib models.lib mos_ss\n.option seed=3\n.temp -20\n.param vdd=1.08\n"
    copy = header_at_temperature(header, 27)
    assert ".temp 27\n" in copy and "-20" not in copy
    assert copy.replace(".temp 27", ".temp -20") == header
    with pytest.raises(tester.TesterError, match=".temp"):
        header_at_temperature("* no temperature\n.param vdd=1.2\n", 27)


def test_decision_levels():
    assert decision_from_levels(1.2, 0.0, 1.2) is True
    assert decision_from_levels(0.01, 1.19, 1.2) is False
    for outp, outn in [(0.6, 0.6), (1.2, 1.2), (0.0, 0.0), (0.9, 0.0), (float("nan"), 0.0), (1.2, float("inf"))]:
        with pytest.raises(SimulationError, match="no valid decision"):
            decision_from_levels(outp, outn, 1.2)


# ngspice on the toy comparator

def toy_folder(folder, offset=0.0, step=0.4e-3, drift=0.0, garble=0, temperature=27, extra="", spiceinit=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* toy corner\n.option seed=1\n.temp {temperature}\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(f"* toy cells\n.param toy_offset={offset} toy_step={step} toy_drift={drift} toy_garble={garble}\n{extra}")
    if spiceinit:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def toy(folder, **settings):
    return NgspiceComparator(folder / "header.spice", folder / "cells.spice", TOY, folder, **settings)


@pytest.fixture(autouse=True)
def no_user_spiceinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


@pytest.mark.parametrize("offset", [7.3e-3, -11.1e-3])
def test_ngspice_trim_recovers_offset(tmp_path, offset):
    folder = toy_folder(tmp_path, offset=offset)
    with toy(folder) as comparator:
        result = trim(comparator)
    synthetic = Synthetic(offset)

    check_trim(synthetic, result)
    assert result.code == min(range(128), key=lambda code: abs(synthetic.threshold(code)))
    assert comparator.decisions == result.decisions
    assert comparator.cpu_seconds >= 0
    assert (folder / "tester.log").read_text().count(tester.TRAN) == result.decisions


def test_ngspice_decisions_follow_inputs(tmp_path):
    folder = toy_folder(tmp_path, offset=2e-3)
    with toy(folder) as comparator:
        # Code 64 has its threshold at 2.2 mV
        assert comparator.decide(64, 2.3e-3) is True
        assert comparator.decide(64, 2.1e-3) is False
        assert comparator.decide(0, 0.0) is True
        assert comparator.decide(127, 0.0) is False
        assert comparator.decide(127, 30e-3) is True
        assert comparator.decisions == 5


def test_ngspice_garbled_output_raises(tmp_path):
    folder = toy_folder(tmp_path, garble=1)
    with pytest.raises(SimulationError, match="no valid decision"):
        with toy(folder) as comparator:
            trim(comparator)


def test_ngspice_broken_deck_raises(tmp_path):
    folder = toy_folder(tmp_path, extra="xbroken a b nosuchcell\n")
    with pytest.raises(SimulationError, match="unknown subckt"):
        toy(folder).start()


def test_ngspice_undefined_parameter_raises(tmp_path):
    folder = toy_folder(tmp_path)
    (folder / "cells.spice").write_text("* toy cells without toy_garble\n.param toy_offset=0 toy_step=0.4m toy_drift=0\n")
    with pytest.raises(SimulationError, match="Undefined parameter"):
        toy(folder).start()


def test_ngspice_failed_simulation_raises(tmp_path):
    folder = toy_folder(tmp_path, extra="vloop1 loop 0 1\nvloop2 loop 0 2\n")
    comparator = toy(folder)
    comparator.start()
    with pytest.raises(SimulationError, match="aborted|timestep too small"):
        comparator.decide(64, 0.0)
    with pytest.raises(SimulationError, match="not running"):
        comparator.decide(64, 0.0)


def test_ngspice_missing_node_raises(tmp_path):
    folder = toy_folder(tmp_path)
    fragment = tmp_path / "unconnected.cir"
    fragment.write_text(TOY.read_text().replace(" outp outn toy_comparator", " outq outn toy_comparator"))
    with pytest.raises(SimulationError, match="outp"):
        with NgspiceComparator(folder / "header.spice", folder / "cells.spice", fragment, folder) as comparator:
            comparator.decide(64, 0.0)


def test_ngspice_process_death_raises(tmp_path):
    folder = toy_folder(tmp_path)
    comparator = toy(folder)
    comparator.start()
    assert comparator.decide(0, 0.0) is True
    os.kill(comparator.process.pid, signal.SIGKILL)
    with pytest.raises(SimulationError, match="ended"):
        comparator.decide(127, 0.0)


def test_missing_spiceinit_raises(tmp_path):
    folder = toy_folder(tmp_path, spiceinit=False)
    with pytest.raises(SimulationError, match=".spiceinit"):
        toy(folder).start()
    with toy(folder, require_spiceinit=False) as comparator:
        assert comparator.decide(0, 0.0) is True


def test_missing_simulator_raises(tmp_path):
    folder = toy_folder(tmp_path)
    with pytest.raises(SimulationError, match="cannot start"):
        toy(folder, program=str(tmp_path / "no-simulator")).start()


def test_missing_input_file_raises(tmp_path):
    folder = toy_folder(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(SimulationError, match="missing"):
        toy(folder).start()


def test_levels_are_included_once(tmp_path):
    fragment = tmp_path / "decide.cir"
    fragment.write_text("* decide\n.include netlist/girt.sp\n.include 'benches/harness.cir'\nvclk clk 0 1.2\n")
    assert [path.name for path in tester.levels_missing_from(fragment)] == ["sg13g2_stdcell.spice", "girt_core.sp"]
    fragment.write_text("* decide\nvclk clk 0 1.2\n")
    assert tester.levels_missing_from(fragment) == tester.LEVELS


def test_deck_includes_in_order(tmp_path):
    folder = toy_folder(tmp_path)
    extra = tmp_path / "extra.cir"
    extra.write_text("* nothing\n")
    comparator = NgspiceComparator(folder / "header.spice", folder / "cells.spice", TOY, folder, includes=(extra,))
    lines = comparator.write_deck().read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [f".include {path}" for path in (folder / "header.spice", folder / "cells.spice", extra, TOY)] + [".end"]


def test_spiceinit_from_user_folder(tmp_path, monkeypatch):
    run, user = tmp_path / "run", tmp_path / "user"
    run.mkdir()
    user.mkdir()
    with pytest.raises(SimulationError, match=".spiceinit"):
        tester.ngspice_environment(run)
    (user / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(user))
    assert tester.ngspice_environment(run)["SPICE_USERINIT_DIR"] == str(user)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    assert tester.ngspice_environment(run)["SPICE_USERINIT_DIR"] == str(run)


# Command line

def run_cli(folder, *arguments, environment=None):
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2") | (environment or {})
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, "-m", "girt.tester", *arguments, "--fragment", str(TOY), "--no-levels"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def test_cli_trim(tmp_path):
    done, figures = run_cli(toy_folder(tmp_path, offset=7.3e-3), "trim")
    assert done.returncode == 0, done.stderr
    assert figures["code"] == 45
    assert abs(figures["residual_mv"] - (-0.1)) <= 0.01
    assert figures["residual_abs_mv"] == abs(figures["residual_mv"])
    assert 15 <= figures["decisions"] <= 30
    assert figures["decision_cpu_s"] >= 0


def test_cli_threshold(tmp_path):
    done, figures = run_cli(toy_folder(tmp_path, offset=-5e-3), "threshold", "--code", "64")
    assert done.returncode == 0, done.stderr
    assert abs(figures["vos_mv"] - (-4.8)) <= 0.01
    assert figures["decisions"] > 2


def test_cli_drift(tmp_path):
    # The toy drifts 10 uV/K, so the code trimmed at 27 C reads 0.58 mV more at 85 C.
    done, figures = run_cli(toy_folder(tmp_path, offset=7.3e-3, drift=10e-6, temperature=85), "drift")
    assert done.returncode == 0, done.stderr
    assert figures["code"] == 45
    assert abs(figures["residual_mv"] - (-0.1 + 0.58)) <= 0.01
    assert ".temp 27" in (tmp_path / "header_27c.spice").read_text()


@pytest.mark.parametrize("setting, message", [({"garble": 1}, "no valid decision"), ({"offset": 40e-3}, "outside the trim span")])
def test_cli_failure_exits_nonzero(tmp_path, setting, message):
    done, figures = run_cli(toy_folder(tmp_path, **setting), "trim")
    assert done.returncode != 0
    assert message in done.stderr
    assert "code" not in figures


def test_cli_without_header_exits_nonzero(tmp_path):
    done, figures = run_cli(toy_folder(tmp_path), "trim", environment={"SIGNOFF_HEADER": ""})
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not figures
