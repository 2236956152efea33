import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from girt import noise_check
from girt.noise_check import (CheckError, Group, Plot, Schedule, captured, choose, choose_sample_time, circuit_from,
                              decisions, devices, drain_current_density, estimates, group, memory, noise_sources,
                              one_plot, read_raw, read_waveform, sample_sigma, tally, thermal_power, write_samples)

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_groups.cir"
BOLTZMANN = 1.380649e-23
VDD = 1.2

# The ss_hot noise bench on the extracted core, as the sign-off tool printed it
BENCH = {"gain_track": 0.303201, "vt_mv": 0.31654, "gain_regen": 2.0761, "vr_mv": 0.904707,
         "vn_track_mv": 1.04399, "vn_rss_mv": 0.402843, "vn_mv": 0.51328}


# Decisions from a known waveform

PATTERN = [1, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1, 1]


def waveform(schedule, pattern, settle=0.6e-9):
    """outp and outn that take each strobe's decision settle after its falling edge and hold it."""
    time = np.arange(0, schedule.stop, 1e-12)
    outp = np.zeros_like(time)
    for strobe, decision in enumerate(pattern):
        outp[time >= schedule.strobe_time(strobe) + settle] = VDD * decision
    return time, outp, VDD - outp


def with_presets(pattern):
    """The pattern of counted strobes with a low preset strobe before each."""
    return [0] + [bit for decision in pattern[1:] for bit in (0, decision)]


def test_decisions_are_read_a_period_after_their_strobe():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    found = decisions(*waveform(schedule, PATTERN), VDD, schedule)
    assert found == [bool(bit) for bit in PATTERN[1:]]
    # Read at the strobe's own edge, each count would hold the strobe before it: 2, 2 and 4
    assert [count.ones for count in tally([found], schedule)] == [1, 3, 4]


def test_swapped_outputs_give_the_complement():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    time, outp, outn = waveform(schedule, PATTERN)
    assert [count.ones for count in tally([decisions(time, outn, outp, VDD, schedule)], schedule)] == [3, 1, 0]


def test_preset_strobes_are_not_counted():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4, preset=-5e-3)
    assert schedule.total == 1 + 2 * 12
    found = decisions(*waveform(schedule, with_presets(PATTERN)), VDD, schedule)
    assert [count.ones for count in tally([found], schedule)] == [1, 3, 4]


def test_a_preset_strobe_that_decides_high_fails():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4, preset=-5e-3)
    pattern = with_presets(PATTERN)
    pattern[9] = 1
    with pytest.raises(CheckError, match="preset strobe 9 decided high"):
        decisions(*waveform(schedule, pattern), VDD, schedule)


def test_a_high_preset_must_decide_high():
    high = Schedule((-1e-3, 0.0, 1e-3), 4, preset=5e-3, preset_high=True)
    pattern = [1 - bit if strobe % 2 == 1 or strobe == 0 else bit for strobe, bit in enumerate(with_presets(PATTERN))]
    assert decisions(*waveform(high, pattern), VDD, high) == [bool(bit) for bit in PATTERN[1:]]
    with pytest.raises(CheckError, match="preset strobe 1 decided low"):
        decisions(*waveform(high, with_presets(PATTERN)), VDD, high)


def test_counts_add_over_runs():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    found = decisions(*waveform(schedule, PATTERN), VDD, schedule)
    counts = tally([found, [not decision for decision in found]], schedule)
    assert [(count.ones, count.strobes) for count in counts] == [(4, 8), (4, 8), (4, 8)]
    with pytest.raises(CheckError, match="11 decisions, where 12"):
        tally([found[:-1]], schedule)


def test_memory_counts_pairs_within_inputs_with_both_outcomes():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    found = [bool(bit) for bit in PATTERN[1:]]
    counts = tally([found], schedule)
    # Only the inputs at -1 and 0 mV have both outcomes, 0 0 1 0 with a quarter ones and 1 0 1 1 with three quarters
    found = memory([found], schedule, counts)
    assert (found.after_one, found.ones_after_one, found.after_zero, found.ones_after_zero) == (3, 1, 3, 2)
    assert found.expected_after_one == pytest.approx(0.25 + 2 * 0.75)
    assert found.expected_after_zero == pytest.approx(2 * 0.25 + 0.75)


def test_an_undecided_strobe_fails():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    time, outp, outn = waveform(schedule, PATTERN)
    middle = (time > schedule.strobe_time(6)) & (time < schedule.strobe_time(8))
    outp[middle] = outn[middle] = VDD / 2
    with pytest.raises(CheckError, match="strobe 6"):
        decisions(time, outp, outn, VDD, schedule)


def test_a_short_run_fails():
    schedule = Schedule((-1e-3, 0.0, 1e-3), 4)
    time, outp, outn = waveform(schedule, PATTERN)
    cut = time < schedule.strobe_time(10)
    with pytest.raises(CheckError, match="outside the run"):
        decisions(time[cut], outp[cut], outn[cut], VDD, schedule)


@pytest.mark.parametrize("preset", [None, -4e-3])
def test_each_input_holds_from_the_rising_edge_before_its_strobe(preset):
    schedule = Schedule((-1e-3, 0.2e-3, 1.5e-3), 3, preset)
    drivers = {}
    for sign in (+1, -1):
        values = [float(field) for field in schedule.input_waveform(sign).split()]
        drivers[sign] = (values[0::2], values[1::2])
    for strobe, (vin, _) in enumerate(schedule.sequence()):
        for before in (0, noise_check.PERIOD / 4):
            at = schedule.strobe_time(strobe) - before
            assert np.interp(at, *drivers[+1]) - np.interp(at, *drivers[-1]) == pytest.approx(vin, abs=1e-9)
    assert [vin for vin, index in schedule.sequence() if index is not None] == [-1e-3] * 3 + [0.2e-3] * 3 + [1.5e-3] * 3


def test_waveform_file(tmp_path):
    path = tmp_path / "strobes.txt"
    path.write_text("time outp outn\n0 1.2 0\n1e-9 0 1.2\n")
    time, outp, outn = read_waveform(path)
    assert list(time) == [0, 1e-9] and list(outp) == [1.2, 0] and list(outn) == [0, 1.2]


@pytest.mark.parametrize("text", ["0 1.2 0\n1e-9 0 1.2\n", "time outn outp\n0 1.2 0\n1e-9 0 1.2\n",
                                  "time outp outn\n0 1.2 0\n1e-9 0\n", "time outp outn\n0 1.2 0\n1e-9 nan 1.2\n",
                                  "time outp outn\n0 1.2 zero\n1e-9 0 1.2\n", "time outp outn\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "strobes.txt"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_waveform(tmp_path / "strobes.txt")


# Sizing arithmetic

def test_drain_current_density_and_sample_sigma():
    # 0.2 uV/rtHz through 2 kohm is 0.1 nA/rtHz, 1e-20 A^2/Hz, and 5 ps samples of it have 31.6 uA rms
    density = drain_current_density(0.2e-6, 2e3)
    assert density == pytest.approx(1e-20, rel=1e-9, abs=0)
    assert sample_sigma(density, 5e-12) == pytest.approx(31.6227766e-6, rel=1e-8, abs=0)
    # a sample time twice as long halves the variance
    assert sample_sigma(density, 10e-12) == pytest.approx(31.6227766e-6 / math.sqrt(2), rel=1e-8, abs=0)


@pytest.mark.parametrize("density, transfer", [(1e-7, 0.0), (1e-7, -5.0), (float("nan"), 100.0), (-1e-7, 100.0)])
def test_density_without_a_transfer_fails(density, transfer):
    with pytest.raises(CheckError):
        drain_current_density(density, transfer)


def test_captured_share_of_a_flat_spectrum():
    # The integral of sinc^4 over all frequencies is 1/(3 T), so a flat spectrum up to F keeps 1/(3 F T)
    frequency = np.linspace(0, 100e9, 2_000_001)
    assert captured(frequency, np.ones_like(frequency), 1e-9) == pytest.approx(1 / 300, rel=0.01, abs=0)


def test_sample_time_follows_the_bandwidth():
    frequency = np.logspace(3, 11, 161)
    slow = 1 / (1 + (frequency / 1e9) ** 2)
    assert choose_sample_time(frequency, [slow, slow]) == noise_check.SAMPLE_TIMES[0]
    fast = 1 / (1 + (frequency / 30e9) ** 2)
    chosen = choose_sample_time(frequency, [slow, fast])
    assert chosen < noise_check.SAMPLE_TIMES[0] and captured(frequency, fast, chosen) >= noise_check.CAPTURE
    with pytest.raises(CheckError, match="short of"):
        choose_sample_time(frequency, [slow, (frequency / 1e11) ** 2])


def test_estimates_of_the_noise_bench():
    figures = estimates(BENCH)
    for name in noise_check.ESTIMATES:
        assert figures[name] == pytest.approx(BENCH[name], rel=1e-4)
    # With a quarter of the track power and all of the regeneration power
    quarter = estimates(BENCH, {"track": 0.25, "regeneration": 1.0})
    assert quarter["vn_track_mv"] == pytest.approx(BENCH["vn_track_mv"] / 2, rel=1e-4)
    assert quarter["vn_mv"] == pytest.approx((0.31654 / 2 + 0.904707) / (0.303201 + 2.0761), rel=1e-6)


def result_with(sigma_mv, error_mv):
    fit = noise_check.probit.Fit(0.0, sigma_mv * 1e-3, 0.01e-3, error_mv * 1e-3, 9)
    return noise_check.Result(fit, [], BENCH, None, 0.0, {}, noise_check.Memory(0, 0, 0.0, 0, 0, 0.0))


def test_verdict_names_the_estimates_within_the_error():
    assert noise_check.verdict(result_with(0.41, 0.04), BENCH) == "vn_rss_mv"
    assert noise_check.verdict(result_with(0.47, 0.08), BENCH) == "vn_mv, vn_rss_mv"
    assert noise_check.verdict(result_with(0.90, 0.05), BENCH) == "none, the nearest is vn_track_mv at 2.9 standard errors"
    assert noise_check.verdict(result_with(0.30, 0.05), BENCH) == "none, the nearest is vn_rss_mv at 2.1 standard errors"


# Choice of device groups

def test_choice_covers_both_phases_whichever_carries_the_larger_share():
    track, regeneration = np.array([0.7, 0.2, 0.1]), np.array([0.0, 0.1, 0.9])
    assert choose(track, regeneration, coverage=0.75) == [2, 0]
    assert choose(regeneration, track, coverage=0.75) == [2, 0]
    assert choose(track, regeneration, coverage=0.95) == [2, 0, 1]
    with pytest.raises(CheckError, match="short of 95%"):
        choose(track, regeneration, coverage=0.95, limit=2)


def test_fingers_group_by_nets_in_either_order():
    found = devices([CASE.read_text()])
    assert {device.path for device in found} == {f"xdut.xlatch.x{index}" for index in range(6)} | {"xdut.x9"}
    groups = {item.paths: item for item in group(found)}
    pair = groups[("xdut.xlatch.x0", "xdut.xlatch.x1")]
    assert pair.ends == ("xdut.tail", "xdut.x") and pair.gate == "xdut.xlatch.inp" and pair.bulk == "0"
    assert groups[("xdut.xlatch.x3",)].ends == ("xdut.x", "xdut.y") and groups[("xdut.xlatch.x3",)].gate == "clk"
    assert groups[("xdut.xlatch.x5",)].ends == ("0", "xdut.tail")
    # the dummy with drain and source on one net has no group
    assert len(groups) == 5 and not any("xdut.xlatch.x4" in paths for paths in groups)


def test_a_netlist_without_the_comparator_fails():
    with pytest.raises(CheckError, match="no MOS device"):
        devices([CASE.read_text().replace("xdut clk", "xother clk")])


# Noise vectors

def plot(values, title="Integrated Noise"):
    names = tuple(values)
    return Plot(title, names, np.array([[values[name]] for name in names]))


def test_thermal_power_adds_fingers_and_both_thermal_components():
    item = Group("g1", "sg13_lv_nmos", "gate", ("a", "b"), "0", ("xdut.x1", "xdut.x2"))
    found = plot({"onoise_total_n.xdut.x1.nsg13_lv_nmos_idid": 3e-6, "onoise_total_n.xdut.x1.nsg13_lv_nmos_ididedge": 0.0,
                  "onoise_total_n.xdut.x2.nsg13_lv_nmos_idid": 4e-6, "onoise_total_n.xdut.x2.nsg13_lv_nmos_ididedge": 1e-6,
                  "onoise_total_n.xdut.x2.nsg13_lv_nmos_igig": 5e-6, "onoise_total_n.xdut.x2.nsg13_lv_nmos": 1.0})
    assert thermal_power(found, "onoise_total_", [item])[0] == pytest.approx(26e-12)
    missing = Group("g2", "sg13_lv_nmos", "gate", ("a", "b"), "0", ("xdut.x1", "xdut.x3"))
    with pytest.raises(CheckError, match="x3"):
        thermal_power(found, "onoise_total_", [missing])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-07

 1\t1.0e+06
\t1.0e-07

"""


def test_rawfile(tmp_path):
    path = tmp_path / "spectrum.raw"
    path.write_text(RAW)
    found = one_plot(path, "Noise Spectral Density Curves")
    assert list(found.rows("frequency")[0]) == [1e3, 1e6] and list(found.rows("onoise_spectrum")[0]) == [2e-7, 1e-7]
    with pytest.raises(CheckError, match="where one plot 'Integrated Noise'"):
        one_plot(path, "Integrated Noise")


@pytest.mark.parametrize("cut", [10, 40, 120])
def test_cut_rawfile_fails(tmp_path, cut):
    path = tmp_path / "spectrum.raw"
    path.write_text(RAW[:-cut])
    with pytest.raises(CheckError, match="not a complete"):
        read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


# The sign-off tool's files

def signoff_files(tmp_path, log_lines):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\nvsupply vdd 0 {vdd}\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.log").write_text("\n".join(log_lines) + "\n")
    return deck, tmp_path / "cells.spice", tmp_path / ".spiceinit", tmp_path / "run.log"


def test_header_and_bench_figures(tmp_path):
    circuit = circuit_from(*signoff_files(tmp_path, [f"{name} = {value}" for name, value in BENCH.items()]))
    assert circuit.vdd == 1.2 and circuit.bench == BENCH
    assert circuit.header.read_text() == "* run at tt\n.temp 27\n.param vdd=1.2\n"


def test_a_bench_log_without_vn_fails(tmp_path):
    lines = [f"{name} = {value}" for name, value in BENCH.items() if name != "vn_mv"]
    with pytest.raises(CheckError, match="vn_mv 0 times"):
        circuit_from(*signoff_files(tmp_path, lines))


def test_a_deck_without_the_cells_fails(tmp_path):
    files = signoff_files(tmp_path, [f"{name} = {value}" for name, value in BENCH.items()])
    files[0].write_text("* run at tt\n.param vdd=1.2\n")
    with pytest.raises(CheckError, match="does not include cells.spice"):
        circuit_from(*files)


def test_a_missing_init_file_fails(tmp_path):
    files = signoff_files(tmp_path, [f"{name} = {value}" for name, value in BENCH.items()])
    files[2].unlink()
    with pytest.raises(CheckError, match="spiceinit is missing"):
        circuit_from(*files)


# The sources in ngspice

def test_sources_give_a_resistor_its_thermal_noise_when_clk_is_high(tmp_path):
    """4kT/R across R and C gives kT/C less what the samples leave out, and nothing where the table is zero."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    temperature, resistance, capacitance, sample_time = 300.15, 10e3, 10e-15, 5e-12
    density = 4 * BOLTZMANN * temperature / resistance
    sigma = sample_sigma(density, sample_time)
    groups = [Group("g1", "sg13_lv_nmos", "clk", ("a", "0"), "0", ("xdut.x1",)),
              Group("g2", "sg13_lv_nmos", "clk", ("b", "0"), "0", ("xdut.x2",))]
    # g1 is on with clk high and g2 with clk low, as the reset switch against a latch device
    table = np.array([[sigma, sigma / 2, 0.0], [0.0, sigma, 4 * sigma]])
    stop = 200e-9
    write_samples(tmp_path / "noise.txt", 2, stop, sample_time, seed=3, run=0)
    deck = ["* noise source check", f".temp {temperature - 273.15:g}", f"vclk clk 0 {VDD}",
            f"r1 a 0 {resistance:g} noisy=0", f"c1 a 0 {capacitance:g}", f"r2 b 0 {resistance:g} noisy=0",
            f"c2 b 0 {capacitance:g}",
            *noise_sources(groups, [VDD, VDD / 2, 0.0], table, VDD, "noise.txt"),
            ".control", f"tran 10p {stop:g} 0 {sample_time / 2:g}", "linearize v(a) v(b)",
            "let power_a = mean(v(a) * v(a))", "let power_b = mean(v(b) * v(b))", "print power_a power_b",
            ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("power_"))
    assert result.returncode == 0 and len(figures) == 2, result.stdout + result.stderr

    frequency = np.linspace(0, 1 / sample_time, 200_001)
    response = resistance ** 2 / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    expected = np.trapezoid(density * response * np.sinc(frequency * sample_time) ** 4, frequency)
    assert expected == pytest.approx(BOLTZMANN * temperature / capacitance, rel=0.05)
    # about a thousand independent samples, so a few per cent of scatter
    assert float(figures["power_a"]) == pytest.approx(expected, rel=0.15)
    assert float(figures["power_b"]) < 1e-6 * expected
