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
                fake_sign=1, fake_cp=400e-15, fake_cn=200e-15,
                **{f"fake_w{bit}": 2 ** bit for bit in range(7)})


def run_bench(bench, tmp_path, models=False, **fake):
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
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in figures.items()}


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


def test_noise_is_kt_over_c_referred_through_the_gain(tmp_path):
    figures = run_bench("noise", tmp_path, fake_noise_c=1e-12, fake_ilsb=0)
    gain = 2e-3 * 2e3 * 2e-3 * 1e3 / 2
    assert figures["gain_xy"] == pytest.approx(gain, rel=1e-3)
    assert figures["vn_mv"] == pytest.approx(math.sqrt(KT_OVER_C) / gain * 1e3, rel=0.02)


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


def test_power_of_a_known_load(tmp_path):
    figures = run_bench("power", tmp_path, fake_supply_r=12e3, fake_cp=50e-15, fake_cn=50e-15)
    assert figures["power_mw"] == pytest.approx(1.2 * (20e-6 + 1.2 / 12e3) * 1e3, rel=1e-3)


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
