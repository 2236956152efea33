"""The benches' own measurements, run on stand-in blocks whose answers are known in closed form."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from girt.offsets import MODELS, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
FAKES = ROOT / "tests" / "cases" / "fake_blocks.cir"
KT_OVER_C = 1.380649e-23 * 300.15 / 1e-12

DEFAULTS = dict(fake_supply_r=1e9, fake_gm=2e-3, fake_load_r=2e3, fake_offset=0, fake_ilsb=0.4e-6,
                fake_latch_gm=2e-3, fake_g_slope=0, fake_g_zero=0.9, fake_noise_r=1e3, fake_noise_c=10e-15,
                fake_g_high=0, fake_g_low=0, fake_cubic=0, fake_kick=0, fake_sign=1, fake_cp=400e-15, fake_cn=200e-15,
                **{f"fake_w{bit}": 2 ** bit for bit in range(7)})


def simulate(bench, tmp_path, models=False, **fake):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    parameters = dict(DEFAULTS, **fake)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = [re.sub(r"^\.include (netlist|benches)/", rf".include {ROOT}/\1/", line) for line in body]
    header = [f"* {bench} on stand-in blocks", ".temp 27", ".param vdd=1.2"]
    if models:
        header.insert(1, f".lib {MODELS}/models/cornerMOSlv.lib mos_tt")
        write_spiceinit(tmp_path)
    header += [f".param {name}={value:.12g}" for name, value in parameters.items()]
    header.append(f".include {FAKES}")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=600)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def run_bench(bench, tmp_path, models=False, **fake):
    # signoff voids a run that prints any ngspice error
    result, figures = simulate(bench, tmp_path, models, **fake)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return figures


def test_reset_conductance_and_sign(tmp_path):
    figures = run_bench("reset", tmp_path, fake_g_slope=2e-3, fake_noise_r=1e12)
    assert figures["g_on_us"] == pytest.approx(2e-3 * (1.2 - 0.9) * 1e6, rel=1e-3)
    assert figures["g_off_us"] == pytest.approx(2e-3 * (0 - 0.9) * 1e6, rel=1e-3)
    assert figures["switch_ratio"] == pytest.approx((600 + 1800) / 1800, rel=1e-3)
    assert figures["clk_zero_v"] == pytest.approx(0.9, abs=3e-3)
    assert figures["balance_v"] == pytest.approx(0.5, abs=1e-3)


def test_reset_released_latch_reads_positive_on_clk_low(tmp_path):
    # a conductance that falls with clk instead of rising must show as such
    figures = run_bench("reset", tmp_path, fake_g_slope=-2e-3, fake_g_zero=0.3, fake_noise_r=1e12)
    assert figures["g_on_us"] == pytest.approx(-2e-3 * 0.9 * 1e6, rel=1e-3)
    assert figures["g_off_us"] == pytest.approx(2e-3 * 0.3 * 1e6, rel=1e-3)


def test_trimdac_step_and_spans(tmp_path):
    figures = run_bench("trimdac", tmp_path)
    step = 2 * 0.4e-6 / 2e-3
    assert figures["step_max_mv"] == pytest.approx(step * 1e3, rel=2e-3)
    assert figures["step_min_mv"] == pytest.approx(step * 1e3, rel=2e-3)
    assert figures["span_low_mv"] == pytest.approx(64 * step * 1e3, rel=2e-3)
    assert figures["span_high_mv"] == pytest.approx(63 * step * 1e3, rel=2e-3)


@pytest.mark.parametrize("weights", [dict(fake_w1=3), dict(fake_w5=33)])
def test_trimdac_finds_the_largest_step_early_or_late(tmp_path, weights):
    # one bit a unit heavy makes a two-unit step, near the bottom of the code range or near its middle
    figures = run_bench("trimdac", tmp_path, **weights)
    assert figures["step_max_mv"] == pytest.approx(2 * 0.4, rel=2e-3)


# The stand-in latch's conductance between x and y is 1 mS from fake_noise_r, the only noisy
# element, plus 2 mS/V * (clk - fake_g_zero). Its 1 pF makes the noise at x - y kT/C times
# (1 mS)/|G| in each phase, and the gain to x - y is 4 * 1 mS/|G|.
NOISE = dict(fake_noise_c=1e-12, fake_ilsb=0, fake_g_slope=2e-3)


def noise_phase(conductance):
    gain = 2e-3 * 2e3 * 2e-3 / 2 / abs(conductance)
    noise_mv = math.sqrt(KT_OVER_C * 1e-3 / abs(conductance)) * 1e3
    return gain, noise_mv


@pytest.mark.parametrize("zero, track, regen", [(0.9, 1.6e-3, -0.8e-3), (1.3, 0.8e-3, -1.6e-3)])
def test_noise_takes_each_phase_from_its_own_state(tmp_path, zero, track, regen):
    figures = run_bench("noise", tmp_path, fake_g_zero=zero, **NOISE)
    gain_track, vt_mv = noise_phase(track)
    gain_regen, vr_mv = noise_phase(regen)
    assert figures["gain_track"] == pytest.approx(gain_track, rel=1e-3)
    assert figures["gain_regen"] == pytest.approx(gain_regen, rel=1e-3)
    assert figures["vt_mv"] == pytest.approx(vt_mv, rel=0.01)
    assert figures["vr_mv"] == pytest.approx(vr_mv, rel=0.01)
    assert figures["vn_mv"] == pytest.approx((vt_mv + vr_mv) / (gain_track + gain_regen), rel=0.01)
    assert figures["vn_track_mv"] == pytest.approx(vt_mv / gain_track, rel=0.01)
    assert figures["vn_rss_mv"] == pytest.approx(math.hypot(vt_mv, vr_mv) / (gain_track + gain_regen), rel=0.01)
    assert figures["regen_imbalance_mv"] == pytest.approx(0, abs=1e-3)


def test_noise_figures_keep_their_relation(tmp_path):
    figures = run_bench("noise", tmp_path, fake_g_zero=0.9, **NOISE)
    total_gain = figures["gain_track"] + figures["gain_regen"]
    assert figures["vn_mv"] == pytest.approx((figures["vt_mv"] + figures["vr_mv"]) / total_gain, rel=1e-4)
    assert figures["vn_track_mv"] == pytest.approx(figures["vt_mv"] / figures["gain_track"], rel=1e-4)
    assert figures["vn_rss_mv"] == pytest.approx(math.hypot(figures["vt_mv"], figures["vr_mv"]) / total_gain, rel=1e-4)
    assert figures["vn_rss_mv"] < figures["vn_mv"] < math.sqrt(2) * figures["vn_rss_mv"]


@pytest.mark.parametrize("kick, imbalance_mv, passes", [(2e-6, 2.5, True), (-2e-6, 2.5, True), (8e-6, 10, False)])
def test_noise_limits_the_clk_low_imbalance(tmp_path, kick, imbalance_mv, passes):
    # with clk low the stand-in is linear, so the kick moves x - y by kick / 0.8 mS
    result, figures = simulate("noise", tmp_path, fake_g_zero=0.9, fake_kick=kick, **NOISE)
    assert figures["regen_imbalance_mv"] == pytest.approx(imbalance_mv, rel=1e-3)
    assert ("vn_mv" in figures) == passes
    assert (result.returncode == 0) == passes, result.stdout


def test_noise_fails_on_a_latched_clk_low_point(tmp_path):
    # 200 uA is past the fold of the cubic (92 uA), so only the latched solution near -0.39 V is left
    result, figures = simulate("noise", tmp_path, fake_g_zero=0.9, fake_cubic=8.9e-3, fake_kick=200e-6, **NOISE)
    assert figures["regen_imbalance_mv"] == pytest.approx(385, rel=0.01)
    assert "vn_mv" not in figures
    assert result.returncode != 0
    assert "Error: noise bench: the clk-low operating point lies" in result.stdout


def test_noise_fails_without_gain(tmp_path):
    result, figures = simulate("noise", tmp_path, fake_g_zero=0.9, fake_latch_gm=0, **NOISE)
    assert "vn_mv" not in figures
    assert result.returncode != 0
    assert "Error: noise bench: a gain to x-y is zero" in result.stdout


# For the split, the stand-in preamplifier is fast (20 ohm into the wire loads) and the latch switches its
# conductance from fake_g_high to fake_g_low within a few picoseconds of the strobe. The decision
# is then the sign of A_t * v1 + A_r * v2, so it flips at v2/v1 = -A_t/A_r with A = 4 * 1 mS/|G|.
SPLIT = dict(fake_gm=0.2, fake_load_r=20, fake_ilsb=0, fake_noise_r=1e12)


@pytest.mark.parametrize("high, low, capacitance", [(1.6e-3, -0.8e-3, 100e-15), (0.8e-3, -1.6e-3, 100e-15),
                                                    (1.6e-3, -40e-3, 4e-12)])
def test_split_flips_at_the_gain_ratio(tmp_path, high, low, capacitance):
    # the third case flips at v2 = -50 mV, past the first far end of the search at -40 mV
    figures = run_bench("split", tmp_path, fake_g_high=high, fake_g_low=low, fake_noise_c=capacitance,
                        fake_cubic=-low / 0.25, **SPLIT)
    assert figures["gain_track"] == pytest.approx(4e-3 / high, rel=1e-3)
    assert figures["gain_regen"] == pytest.approx(4e-3 / -low, rel=1e-3)
    assert figures["gain_ratio"] == pytest.approx(-low / high, rel=1e-3)
    assert figures["flip_ratio"] == pytest.approx(low / high, rel=0.03)


def test_split_cancels_the_offset(tmp_path):
    figures = run_bench("split", tmp_path, fake_g_high=1.6e-3, fake_g_low=-0.8e-3, fake_noise_c=100e-15,
                        fake_cubic=3.2e-3, fake_offset=0.4e-3, **SPLIT)
    assert figures["flip_ratio"] == pytest.approx(-0.5, rel=0.03)


@pytest.mark.parametrize("fake, reason", [
    (dict(fake_g_high=1.6e-3, fake_g_low=-160e-3, fake_noise_c=16e-12, fake_cubic=0.64), "not bracketed"),
    (dict(fake_g_high=1.6e-3, fake_g_low=-0.8e-3, fake_noise_c=100e-15, fake_latch_gm=0), "not a decision"),
    (dict(fake_g_high=1.6e-3, fake_g_low=0.8e-3, fake_noise_c=100e-15), "not a decision"),
])
def test_split_fails_without_a_flip(tmp_path, fake, reason):
    # a flip at v2 = -200 mV, a latch with no input gain, and one that never regenerates
    result, figures = simulate("split", tmp_path, **dict(SPLIT, **fake))
    assert "flip_ratio" not in figures
    assert result.returncode != 0
    assert reason in result.stdout


@pytest.mark.parametrize("rising, falling", [(400e-15, 200e-15), (200e-15, 400e-15)])
def test_delay_takes_the_slower_output(tmp_path, rising, falling):
    figures = run_bench("delay", tmp_path, fake_cp=rising, fake_cn=falling)
    assert figures["delay_ns"] == pytest.approx(math.log(2) * 1e3 * 400e-15 * 1e9, rel=0.02)
    assert figures["decision_plus_2mv"] == 1
    assert figures["decision_minus_2mv"] == 0


@pytest.mark.parametrize("fake, correct", [({}, 8), (dict(fake_sign=0), 0), (dict(fake_offset=3e-3), 4)])
def test_func_counts_correct_strobes(tmp_path, fake, correct):
    assert run_bench("func", tmp_path, fake_cp=50e-15, fake_cn=50e-15, **fake)["correct"] == correct


def test_func_rejects_a_late_decision(tmp_path):
    # 1.5 ns of RC delay puts the output past the 1.0 ns check
    assert run_bench("func", tmp_path, fake_cp=2.2e-12, fake_cn=2.2e-12)["correct"] == 0


def test_headroom_margins(tmp_path):
    figures = run_bench("headroom", tmp_path, models=True, fake_ilsb=0)
    assert figures["preamp_tail_vds_mv"] == pytest.approx(150, abs=0.1)
    assert figures["preamp_pair_vds_mv"] == pytest.approx(300, abs=0.1)
    assert figures["follower_source_vds_mv"] == pytest.approx(200, abs=0.1)
    assert figures["latch_tail_vds_mv"] == pytest.approx(300, abs=0.1)
    assert figures["latch_pair_vds_mv"] == pytest.approx(200, abs=0.1)

    # thresholds of the replicas: an sg13_lv NMOS at L = 0.13 um is near 0.36 V without body effect
    assert 100 < figures["cross_pair_off_mv"] < 400
    assert 50 < figures["switch_overdrive_mv"] < 400

    # the stand-in latch balances at 0.5 V, so the margin is the replica inverter's trip point less 0.5 V
    assert figures["buffer_trip_margin_mv"] == pytest.approx(1e3 * figures["inverter_trip_v"] - 500, abs=0.01)
    assert 0.6 < figures["inverter_trip_v"] < 0.75


def devices(text, names):
    """Kind, width and length of each named device line of a netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            found[fields[0].lower()] = (fields[5], sizes["w"], sizes["l"])
    return found


def test_headroom_inverter_replica_matches_the_output_buffer():
    buffer = devices((ROOT / "netlist" / "girt_outbuf.sp").read_text(), {"xmpa", "xmna", "xmfa"})
    replica = devices((ROOT / "benches" / "headroom.sp").read_text(), {"xinverter_p", "xinverter_n", "xinverter_foot"})
    assert replica["xinverter_p"] == buffer["xmpa"]
    assert replica["xinverter_n"] == buffer["xmna"]
    assert replica["xinverter_foot"] == buffer["xmfa"]


@pytest.mark.parametrize("fake, correct", [({}, 8), (dict(fake_sign=0), 0), (dict(fake_offset=3e-3), 4)])
def test_reset_margin_counts_correct_strobes(tmp_path, fake, correct):
    # the input moves 0.7 ns before each strobe here, so a late move would repeat the last decision
    assert run_bench("reset_margin", tmp_path, fake_cp=50e-15, fake_cn=50e-15, **fake)["correct"] == correct


@pytest.mark.parametrize("gm, load, gain", [(2e-3, 2e3, 4), (1e-3, 1.5e3, 1.5)])
def test_preamp_gain_of_a_known_stage(tmp_path, gm, load, gain):
    assert run_bench("preamp", tmp_path, fake_gm=gm, fake_load_r=load)["gain"] == pytest.approx(gain, rel=1e-3)
