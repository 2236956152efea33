import os
import random
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from girt import decide_check, tester
from girt.tester import (CountingComparator, NgspiceComparator, OutOfSpanError, SimulationError, ThresholdError,
                         decision_from_levels, find_code, header_at_temperature, threshold, threshold_from_zero, trim)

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
    assert abs(result.other_residual - other_truth) <= result.other_width / 2 + 1e-12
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


@pytest.mark.parametrize("fail_at", [0, 1, 5, 12, 15])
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


# One-sided search from a known decision

@pytest.mark.parametrize("vos", [0.13e-3, -0.41e-3, 9.2e-3, -23e-3, 149e-3, -149.9e-3])
def test_threshold_from_zero_finds_both_signs(vos):
    comparator = Synthetic(vos - 0.2e-3)
    counter = CountingComparator(comparator)
    assert abs(threshold_from_zero(counter, 64) - vos) <= TOLERANCE
    # Only the side that zero points to is searched
    assert all((vin <= 0) == (vos < 0) for code, vin in comparator.calls[1:])


@pytest.mark.parametrize("vos", [0.13e-3, -0.41e-3, 4.1e-3, -7.7e-3])
def test_threshold_from_zero_needs_fewer_decisions(vos):
    one_side, both_sides = CountingComparator(Synthetic(vos - 0.2e-3)), CountingComparator(Synthetic(vos - 0.2e-3))
    threshold_from_zero(one_side, 64)
    threshold(both_sides, 64)
    assert one_side.decisions < both_sides.decisions


def test_trim_reuses_the_decisions_at_zero():
    # Codes 58 and 59 sit at -0.1 and +0.3 mV. After the 9 decisions of the code search, one
    # each brackets them in 0.5 mV, two more halve both, and once 59 can only be the worse
    # code, four bisect 58 alone to 15.6 uV.
    comparator = Synthetic(2.1e-3, 0.4e-3)
    result = trim(comparator)
    check_trim(comparator, result)
    assert (result.code, result.other_code) == (58, 59)
    assert result.decisions == 9 + 2 + 2 + 4
    assert result.other_width == pytest.approx(0.25e-3)
    thresholds = comparator.calls[9:]
    high = min(result.code, result.other_code, key=comparator.threshold)
    assert all(vin < 0 for code, vin in thresholds if code == high)
    assert all(vin > 0 for code, vin in thresholds if code != high)


def test_trim_keeps_the_code_and_residual_of_full_bisection():
    # Against both thresholds bisected to the end, on random DACs with both signs of offset
    generator = random.Random(11)
    for _ in range(200):
        comparator = Synthetic(generator.uniform(-15e-3, 15e-3), generator.uniform(0.3e-3, 0.47e-3),
                               {code: generator.gauss(0, 0.05e-3) for code in range(128)})
        result = trim(comparator)
        bracket = find_code(comparator)
        full = {code: threshold(comparator, code, at_start=decision)
                for code, decision in ((bracket.high_code, True), (bracket.low_code, False))}
        best = min(full, key=lambda code: abs(full[code]))
        assert result.code == best and result.residual == full[best]
        assert result.decisions <= 9 + 12


@pytest.mark.parametrize("offset", [0.1e-3, -6e-3, 30e-3])
def test_inverted_comparator_fails_one_sided(offset):
    comparator = Synthetic(offset, inverted=True)
    with pytest.raises(ThresholdError, match="inverted|no threshold"):
        threshold_from_zero(comparator, 64)


def test_inverted_comparator_near_zero_is_named():
    with pytest.raises(ThresholdError, match="inverted"):
        threshold_from_zero(Synthetic(0.3e-3 - 0.2e-3, inverted=True), 64)


@pytest.mark.parametrize("decision", [True, False])
def test_one_sided_without_crossing_raises(decision):
    class Stuck:
        def decide(self, code, vin):
            return decision

    counter = CountingComparator(Stuck())
    with pytest.raises(ThresholdError, match="no threshold"):
        threshold_from_zero(counter, 64)
    assert counter.decisions < 20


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
        with pytest.raises(tester.UndecidedError, match="no valid decision"):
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
    with pytest.raises(tester.UndecidedError, match="at code 0, vin 0.0000 mV, no valid decision"):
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
    os.kill(comparator.session.pid, signal.SIGKILL)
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


def test_relative_run_folder(tmp_path, monkeypatch):
    toy_folder(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    with NgspiceComparator(Path("run/header.spice"), Path("run/cells.spice"), TOY, Path("run")) as comparator:
        assert comparator.decide(0, 0.0) is True


def test_levels_are_included_once(tmp_path):
    fragment = tmp_path / "decide.cir"
    fragment.write_text("* decide\n.include 'benches/harness.cir'\nvclk clk 0 1.2\n")
    assert [path.name for path in tester.levels_missing_from(fragment)] == ["sg13g2_stdcell.spice", "girt.sp"]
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


# Early stop

LATE_TOY = """* late toy: the outputs first show the other side, the latch splits at {split} and the outputs follow at {flip}
vclk clk 0 pulse(1.2 0 0.1n 20p 20p 5n 10n)
vinp inp 0 dc 0.6
vinn inn 0 dc 0.6
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0
vtrim6 trim6 0 dc 0
bside side 0 v = v(inp) - v(inn) > 0 ? 1 : -1
bsplit split 0 v = time > {split} ? 0.5*v(side) : 1m*v(side)
egirt_split girt_split 0 split 0 1e-6
boutp outp 0 v = time > {flip} ? 0.6 + 0.6*v(side) : 0.6 - 0.6*v(side)
boutn outn 0 v = time > {flip} ? 0.6 - 0.6*v(side) : 0.6 + 0.6*v(side)
"""


def late_toy(folder, split="0.8n", flip="1n"):
    fragment = folder / "late_toy.cir"
    fragment.write_text(LATE_TOY.format(split=split, flip=flip))
    return NgspiceComparator(folder / "header.spice", folder / "cells.spice", fragment, folder)


def test_stop_commands(tmp_path):
    def comparator(fragment, **settings):
        return NgspiceComparator(tmp_path / "header.spice", tmp_path / "cells.spice", fragment, tmp_path, **settings)

    high, low = comparator(tester.FRAGMENT, vdd=1.2).stop_commands()
    assert high == ("stop when v(clk) lt 0.24 when time lt 2.43e-09 when v(outp) gt 0.96 when v(outn) lt 0.24 "
                    "when v(girt_split) gt 3e-07")
    assert low == ("stop when v(clk) lt 0.24 when time lt 2.43e-09 when v(outn) gt 0.96 when v(outp) lt 0.24 "
                   "when v(girt_split) lt -3e-07")
    assert "gt 0.864 " in comparator(tester.FRAGMENT, vdd=1.08).stop_commands()[0]
    assert comparator(TOY).stop_commands() == []
    assert comparator(tester.FRAGMENT, early_stop=False).stop_commands() == []


def test_fragment_split_is_found(tmp_path):
    fragment = tmp_path / "decide.cir"
    fragment.write_text("* decide\negirt_split girt_split 0 xdut.x xdut.y 1e-6\n")
    assert tester.splits_decision(fragment)
    fragment.write_text("* decide\n* egirt_split girt_split 0 xdut.x xdut.y 1e-6\negirt_other other 0 a b 1\n")
    assert not tester.splits_decision(fragment)
    assert not tester.splits_decision(tmp_path / "missing.cir")
    assert tester.splits_decision(tester.FRAGMENT)


@pytest.mark.parametrize("vin, decision", [(1e-3, True), (-1e-3, False)])
def test_early_stop_waits_for_the_latch(tmp_path, vin, decision):
    # The outputs show the wrong side from the operating point on, as a latched SR would, until 1 ns.
    folder = toy_folder(tmp_path)
    with late_toy(folder) as comparator:
        assert comparator.decide(64, vin) is decision
        assert comparator.decide(64, -vin) is not decision
    transcript = (folder / "tester.log").read_text()
    assert transcript.count("condition met") == 2
    assert "v(girt_split)" in transcript


def test_early_stop_waits_for_the_strobe(tmp_path):
    # Split and outputs agree from the operating point on, which must not end the run before clk falls.
    folder = toy_folder(tmp_path)
    with late_toy(folder, split="-1", flip="-1") as comparator:
        assert comparator.decide(64, -1e-3) is False
    assert "condition met" in (folder / "tester.log").read_text()


def test_early_stop_ignores_outputs_ahead_of_the_latch(tmp_path):
    # The latch splits only after the run, so the outputs' early answer must not stop it.
    folder = toy_folder(tmp_path)
    with late_toy(folder, split="3n", flip="1n") as comparator:
        assert comparator.decide(64, 1e-3) is True
    assert "condition met" not in (folder / "tester.log").read_text()


def test_early_stop_never_overrides_the_outputs(tmp_path):
    # Outputs that never follow the split are read at the end, as without the early stop.
    folder = toy_folder(tmp_path)
    with late_toy(folder, flip="3n") as comparator:
        assert comparator.decide(64, 1e-3) is False
    assert "condition met" not in (folder / "tester.log").read_text()


# Deck comparison

def toy_decks(folder, shift=""):
    candidate = folder / "candidate.cir"
    candidate.write_text(TOY.read_text().replace("offset={toy_offset}", f"offset={{toy_offset{shift}}}"))
    return (decide_check.Deck("reference", TOY, tester.TRAN, False),
            decide_check.Deck("candidate", candidate, tester.TRAN, True))


@pytest.mark.parametrize("shift, alike", [("", True), (" + 3e-6", False), (" - 3e-6", False)])
def test_comparison_finds_a_shifted_threshold(tmp_path, shift, alike):
    folder = toy_folder(tmp_path, offset=7.3e-3)
    reference, candidate = toy_decks(folder, shift)
    circuit = decide_check.Circuit(folder / "cells.spice", ())
    outcome = decide_check.compare(reference, candidate, circuit, folder / "header.spice", folder, 1.2)

    assert not outcome.errors
    assert outcome.decisions > 40
    assert (not outcome.differences) is alike
    if not alike:
        assert any(problem.startswith(("fine", "probe")) for problem in outcome.differences)
    assert outcome.summary.startswith("trim code 45 at -0.")
    assert (folder / "decisions.csv").read_text().count("\n") == outcome.decisions + 1


def test_comparison_compares_undecided_inputs(tmp_path):
    # The toy leaves inputs within 0.2 uV of its threshold undecided, which only the fine search reaches.
    folder = toy_folder(tmp_path, offset=7.33e-3)
    fragment = folder / "undecided.cir"
    fragment.write_text(TOY.read_text().replace("{garble} > 0.5", "abs(v(inp) - v(inn) - v(threshold)) < 0.2u"))
    deck = decide_check.Deck("reference", fragment, tester.TRAN, False)
    outcome = decide_check.compare(deck, decide_check.Deck("candidate", fragment, tester.TRAN, True),
                                   decide_check.Circuit(folder / "cells.spice", ()), folder / "header.spice", folder, 1.2)

    assert not outcome.errors and not outcome.differences
    assert "fine undecided at" in outcome.summary
    table = (folder / "decisions.csv").read_text()
    assert table.count("undecided,undecided") == 1 and table.count("probe,") == 8


def test_comparison_reports_a_failing_deck(tmp_path):
    folder = toy_folder(tmp_path, garble=1)
    reference, candidate = toy_decks(folder)
    outcome = decide_check.compare(reference, candidate, decide_check.Circuit(folder / "cells.spice", ()),
                                   folder / "header.spice", folder, 1.2)
    assert len(outcome.errors) == 2 and "no valid decision" in outcome.errors[0]


def test_comparison_reads_the_trim_cells(tmp_path, monkeypatch):
    config = tmp_path / "girt.toml"
    config.write_text('[[cell]]\nname = "a"\nschematic = "a.sp"\n\n[[cell]]\nname = "b"\nlayout = "b.gds"\n'
                      'schematic = ["b.sp", "b_part.sp"]\n\n[[bench]]\nname = "trim"\ncell = ["b", "a"]\n')
    monkeypatch.setattr(decide_check, "CONFIG", config)
    assert [path.name for path in decide_check.trim_cells()] == ["b.sp", "b_part.sp", "a.sp"]
    config.write_text(config.read_text().replace('cell = ["b", "a"]', 'cell = ["b", "c"]'))
    with pytest.raises(decide_check.CheckError, match="no schematic for c"):
        decide_check.trim_cells()


def test_comparison_snapshot(tmp_path):
    deck = decide_check.Deck("candidate", tester.FRAGMENT, tester.TRAN, True)
    circuit, reference, candidate, digest = decide_check.snapshot(tmp_path / "schematic", deck)
    assert circuit.netlist.read_text() == "".join(path.read_text() for path in decide_check.trim_cells())
    assert [path.name for path in circuit.includes] == [path.name for path in tester.LEVELS]
    assert all(tmp_path in path.parents for path in circuit.includes if path.name != tester.STANDARD_CELLS.name)
    assert reference.fragment.read_text() == decide_check.REFERENCE_FRAGMENT and not reference.early_stop
    assert candidate.fragment.read_text() == tester.FRAGMENT.read_text() and candidate.early_stop
    # the fragment's nodesets come along beside it
    assert (candidate.fragment.parent / "nodesets.cir").read_text() == (ROOT / "benches" / "nodesets.cir").read_text()
    assert len(tester.nodeset_starts(candidate.fragment)) == 9

    extracted = tmp_path / "cells.spice"
    extracted.write_text("* extracted core\n")
    circuit, _, _, other = decide_check.snapshot(tmp_path / "extracted", deck, extracted)
    assert circuit.netlist.read_text() == "* extracted core\n" and other != digest


def test_comparison_header():
    corner = decide_check.corners()["ss_hot"]
    lines = decide_check.header_text(corner, 7).splitlines()
    assert lines[0] == "* ss_hot sample 7"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss_mismatch") and lines[3].endswith("res_wcs_mismatch")
    assert lines[-3:] == [".option seed=7", ".temp 85", ".param vdd=1.08"]
    assert "res_typ_mismatch" in decide_check.header_text(decide_check.corners()["tt"], 1)


@pytest.mark.parametrize("arguments, message", [(["--corners", "nokit_hot"], "no corner nokit_hot"),
                                                (["--fragment", "missing.cir"], "missing.cir is missing"),
                                                (["--netlist", "missing.spice"], "missing.spice is missing")])
def test_comparison_refuses_bad_settings(tmp_path, capsys, arguments, message):
    assert decide_check.main(arguments + ["--out", str(tmp_path / "check")]) == 1
    assert message in capsys.readouterr().err


def test_comparison_keeps_foreign_folders(tmp_path, capsys):
    (tmp_path / "keep.txt").write_text("not the check's\n")
    assert decide_check.main(["--out", str(tmp_path)]) == 1
    assert "not made by this check" in capsys.readouterr().err
    assert (tmp_path / "keep.txt").is_file()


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


def test_drift_shares_the_27c_trim_between_corners(tmp_path):
    # Cold and hot samples of one process differ in .temp and their comment line only
    cold = toy_folder(tmp_path / "drift" / "cold_sample_1", offset=7.3e-3, drift=10e-6, temperature=-20)
    hot = toy_folder(tmp_path / "drift" / "hot_sample_1", offset=7.3e-3, drift=10e-6, temperature=85)
    (hot / "header.spice").write_text((hot / "header.spice").read_text().replace("* toy corner", "* toy hot corner"))
    first, first_figures = run_cli(cold, "drift")
    second, second_figures = run_cli(hot, "drift")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert (first_figures["trim_shared"], second_figures["trim_shared"]) == (0, 1)
    assert first_figures["code"] == second_figures["code"] == 45
    assert second_figures["decisions"] < first_figures["decisions"] / 2
    # 10 uV/K either side of 27 C
    assert abs(first_figures["residual_mv"] - (-0.1 - 0.47)) <= 0.01
    assert abs(second_figures["residual_mv"] - (-0.1 + 0.58)) <= 0.01
    assert len(list((tmp_path / "drift" / tester.SHARED_TRIMS).glob("*.json"))) == 1


def test_drift_keeps_trims_of_other_circuits_apart(tmp_path):
    cold = toy_folder(tmp_path / "drift" / "cold_sample_1", offset=7.3e-3, temperature=-20)
    other = toy_folder(tmp_path / "drift" / "other_sample_1", offset=-5e-3, temperature=85)
    run_cli(cold, "drift")
    done, figures = run_cli(other, "drift")
    assert done.returncode == 0, done.stderr
    assert figures["trim_shared"] == 0
    assert len(list((tmp_path / "drift" / tester.SHARED_TRIMS).glob("*.json"))) == 2


def test_drift_fails_on_a_garbled_shared_trim(tmp_path):
    cold = toy_folder(tmp_path / "drift" / "cold_sample_1", offset=7.3e-3, temperature=-20)
    run_cli(cold, "drift")
    (saved,) = (tmp_path / "drift" / tester.SHARED_TRIMS).glob("*.json")
    saved.write_text("{\"code\": 45")
    done, _ = run_cli(toy_folder(tmp_path / "drift" / "hot_sample_1", offset=7.3e-3, temperature=85), "drift")
    assert done.returncode != 0 and "holds no trim" in done.stderr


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


# Nodesets from the session's first operating point

def test_nodeset_starts_follow_continuation_lines(tmp_path):
    fragment = tmp_path / "fragment.cir"
    fragment.write_text("* fragment\n.param girt_start_x=0.6 girt_start_outp=0.6\n"
                        ".nodeset v(xdut.x)={girt_start_x}\n+ v(outp)={girt_start_outp}\n"
                        ".ic v(other)={girt_start_other}\n")
    assert tester.nodeset_starts(fragment) == [("xdut.x", "girt_start_x"), ("outp", "girt_start_outp")]


def test_nodeset_starts_read_an_included_file(tmp_path):
    (tmp_path / "starts.cir").write_text(".nodeset v(xdut.y)={girt_start_y}\n")
    fragment = tmp_path / "fragment.cir"
    fragment.write_text("* fragment\n.include starts.cir\n.include missing.cir\n")
    assert tester.nodeset_starts(fragment) == [("xdut.y", "girt_start_y")]
    assert len(tester.nodeset_starts(ROOT / "benches" / "decide.cir")) == 9


def test_start_commands_set_each_nodeset_then_reset(tmp_path):
    comparator = NgspiceComparator(tmp_path / "header.spice", tmp_path / "cells.spice", fragment=ROOT / "benches" / "decide.cir",
                                   folder=tmp_path)
    commands = comparator.start_commands()
    assert commands[0] == "op" and commands[-1] == "reset"
    assert "let girt_start = v(xdut.x)" in commands and "alterparam girt_start_x = $&girt_start" in commands
    assert commands.index("let girt_start = v(outn)") < commands.index("alterparam girt_start_outn = $&girt_start")
    assert NgspiceComparator(tmp_path / "h", tmp_path / "c", fragment=tmp_path / "missing.cir", folder=tmp_path).start_commands() == []


# Breakpoints end before the run

@pytest.mark.parametrize("text, value", [("2.45n", 2.45e-9), ("10p", 10e-12), ("3.99e-9", 3.99e-9), ("1meg", 1e6), ("4ns", 4e-9)])
def test_spice_numbers(text, value):
    assert tester.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n2", "2.4.5n", "2x"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(tester.TesterError):
        tester.spice_number(text)


def test_breakpoints_end_before_the_run(tmp_path):
    comparator = NgspiceComparator(tmp_path / "h", tmp_path / "c", folder=tmp_path, tran="tran 10p 2.45n")
    commands = comparator.stop_commands()
    assert len(commands) == 2 and all("when time lt 2.43e-09" in command for command in commands)
    with pytest.raises(tester.TesterError, match="not a tran command"):
        tester.before_end("op")


def test_comparison_snapshot_refuses_a_missing_include(tmp_path):
    fragment = tmp_path / "decide.cir"
    fragment.write_text("* decide\n.include lost.cir\n")
    with pytest.raises(decide_check.CheckError, match="lost.cir"):
        decide_check.snapshot(tmp_path / "run", decide_check.Deck("candidate", fragment, tester.TRAN, True))
