"""The settling bench on a stand-in preamplifier with one pole, whose response is known in closed form."""

import math
import os
import re
import shutil
import subprocess

import pytest

from tests.test_benches import DEFAULTS, FAKES, ROOT

DECK = ROOT / "benches" / "settling.sp"
WIRE = 10e-15
RAMP = 50e-12

# the bench's input: -125 mV held from the operating point, then a step on each rising clk edge
LEVELS = [-125e-3, 1.95e-3, 125e-3, -1.95e-3]
MOVES = [2e-9, 4e-9, 6e-9]
STROBES = {"plus": 3.025e-9, "minus": 7.025e-9}


def simulate(tmp_path, deck=None, **fake):
    """The settling deck on the stand-ins. Its parameters follow the include, so they override its defaults."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    body = (deck or DECK.read_text()).splitlines()[1:]
    body = [re.sub(r"^\.include (netlist|benches)/", rf".include {ROOT}/\1/", line) for line in body]
    header = ["* settling on stand-in blocks", ".temp 27", ".param vdd=1.2", f".include {FAKES}"]
    header += [f".param {name}={value:.12g}" for name, value in dict(DEFAULTS, **fake).items()]
    path = tmp_path / "settling.sp"
    path.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=600)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def run_settling(tmp_path, **fake):
    result, figures = simulate(tmp_path, **fake)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return figures


def ramp_response(time, tau):
    """A single pole's response to a unit-slope ramp starting at zero."""
    return time - tau * (1 - math.exp(-time / tau)) if time > 0 else 0.0


def filtered_input(time, tau):
    """inp - inn through one pole of time constant tau, each step a 50 ps ramp."""
    value = LEVELS[0]
    for start, before, after in zip(MOVES, LEVELS, LEVELS[1:]):
        value += (after - before) / RAMP * (ramp_response(time - start, tau) - ramp_response(time - start - RAMP, tau))
    return value


def fractions(tau, offset):
    """Each sign's fraction, with the stand-in's offset (input-referred) in the strobe and in the settled value."""
    plus = (filtered_input(STROBES["plus"], tau) - offset) / (1.95e-3 - offset)
    minus = (filtered_input(STROBES["minus"], tau) - offset) / (-1.95e-3 - offset)
    return plus, minus


def assert_fraction(measured, expected):
    # the unsettled part to 2 %, since 10 ps steps leave about 0.6 % in it
    assert 1 - measured == pytest.approx(1 - expected, rel=0.02, abs=1e-4)


def corner_frequency(tau_p, tau_n):
    """-3 dB frequency of the mean of two single-pole responses, by bisection."""
    def magnitude(frequency):
        omega = 2 * math.pi * frequency
        return abs(0.5 / (1 + 1j * omega * tau_p) + 0.5 / (1 + 1j * omega * tau_n))

    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 / math.sqrt(2) else (low, middle)
    return math.sqrt(low * high)


@pytest.mark.parametrize("gm, load, capacitance", [(2e-3, 2e3, 80e-15), (2e-3, 2e3, 30e-15), (1e-3, 3e3, 50e-15)])
def test_fraction_gain_and_time_constant_of_one_pole(tmp_path, gm, load, capacitance):
    figures = run_settling(tmp_path, fake_gm=gm, fake_load_r=load, fake_preamp_cp=capacitance,
                           fake_preamp_cn=capacitance)
    tau = load * (capacitance + WIRE)
    # the trim DAC at code 64 sinks one more I_LSB from pp, an offset of I_LSB/gm at the input
    plus, minus = fractions(tau, DEFAULTS["fake_ilsb"] / gm)
    assert_fraction(figures["fraction_plus"], plus)
    assert_fraction(figures["fraction_minus"], minus)
    assert_fraction(figures["settled_fraction"], min(plus, minus))
    assert figures["gain"] == pytest.approx(gm * load, rel=1e-3)
    assert figures["tau_pre_ps"] == pytest.approx(tau * 1e12, rel=5e-3)
    assert figures["cap_pp_ff"] == pytest.approx((capacitance + WIRE) * 1e15, rel=5e-3)
    assert figures["cap_pn_ff"] == pytest.approx((capacitance + WIRE) * 1e15, rel=5e-3)
    assert figures["settled_plus_mv"] == pytest.approx(gm * load * (1.95e-3 - DEFAULTS["fake_ilsb"] / gm) * 1e3, rel=1e-3)


@pytest.mark.parametrize("offset, worse", [(0.5e-3, "plus"), (-0.5e-3, "minus")])
def test_the_worse_sign_is_taken(tmp_path, offset, worse):
    # the offset shrinks one sign's settled value and grows the other's
    figures = run_settling(tmp_path, fake_offset=offset, fake_ilsb=0, fake_preamp_cp=80e-15, fake_preamp_cn=80e-15)
    plus, minus = fractions(2e3 * 90e-15, offset)
    assert abs(plus - minus) > 0.05
    assert_fraction(figures["fraction_plus"], plus)
    assert_fraction(figures["fraction_minus"], minus)
    assert figures["settled_fraction"] == figures[f"fraction_{worse}"]
    assert_fraction(figures["settled_fraction"], min(plus, minus))


def test_each_output_has_its_own_capacitance(tmp_path):
    figures = run_settling(tmp_path, fake_preamp_cp=80e-15, fake_preamp_cn=20e-15)
    assert figures["cap_pp_ff"] == pytest.approx(90, rel=5e-3)
    assert figures["cap_pn_ff"] == pytest.approx(30, rel=5e-3)
    frequency = corner_frequency(2e3 * 90e-15, 2e3 * 30e-15)
    assert figures["tau_pre_ps"] == pytest.approx(1e12 / (2 * math.pi * frequency), rel=5e-3)


@pytest.mark.parametrize("old, new, message", [
    ("vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)", "vclk clk_drive 0 {vdd}", "no falling clk edge"),
    ("ac dec 100 1k 100G", "ac dec 100 1k 1meg", "no -3 dB frequency"),
])
def test_a_measure_that_cannot_run_fails(tmp_path, old, new, message):
    # clk never falls, or the ac sweep stops below the preamplifier's pole
    text = DECK.read_text()
    assert text.count(old) == 1
    result, figures = simulate(tmp_path, deck=text.replace(old, new), fake_preamp_cp=80e-15, fake_preamp_cn=80e-15)
    assert result.returncode != 0
    assert message in result.stdout
    assert "settled_fraction" not in figures


def test_a_settled_value_against_its_input_fails(tmp_path):
    # a 3 mV offset turns the settled value at +1.95 mV negative, so there is no fraction
    result, figures = simulate(tmp_path, fake_offset=3e-3, fake_preamp_cp=80e-15, fake_preamp_cn=80e-15)
    assert result.returncode != 0
    assert "where each must have its input's sign" in result.stdout
    assert "settled_fraction" not in figures
