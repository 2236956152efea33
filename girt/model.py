"""Girt's model: decision delay and error probability from block runs at one corner.

    t_d(v) = t_0 + tau * ln(V_trip / (G * |v|))
    v_meta = (V_trip / G) * exp(-(t_limit - t_0) / tau)
    P(v)   = Phi((v_meta - v) / sigma_n)

v is the input above the threshold, so the offset is taken out before the model sees it, and
v_meta is the smallest input that resolves within t_limit (1.0 ns). Every parameter comes from a
block run at the same corner:

| parameter | run | how |
|---|---|---|
| t_0 | reset bench, regeneration run | the clk level where the reset conductance changes sign, timed on the strobe edge |
| G, sigma_n | noise bench | the two-phase gains A_t + A_r to x - y, and vn_mv |
| tau | regeneration run | the growth of x - y from 5 to 50 mV at a 1.5 mV input |
| V_trip | regeneration run | x - y carried along the exponential from t_0 to the output's half-supply crossing |
| offset, trim step | trim DAC bench | the threshold at mid code, and the span over 127 steps |

    python3 -m girt.model bench          block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
    python3 -m girt.model at FILE --vin V   delay and error probability of saved parameters at one input
"""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from girt import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
T_LIMIT = 1.0e-9
REFERENCE_INPUT = 2e-3
REGEN_INPUT = 1.5e-3
STEPS = 127


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    tau: float
    gain: float
    t0: float
    v_trip: float
    offset: float
    trim_step: float
    sigma: float


# Equations

def delay(parameters: Parameters, vin: float) -> float:
    """Strobe to valid output (s) at an input vin above the threshold (V)."""
    if vin == 0:
        return math.inf
    return parameters.t0 + parameters.tau * math.log(parameters.v_trip / (parameters.gain * abs(vin)))


def v_meta(parameters: Parameters, t_limit: float = T_LIMIT) -> float:
    return parameters.v_trip / parameters.gain * math.exp(-(t_limit - parameters.t0) / parameters.tau)


def error_probability(parameters: Parameters, vin: float, t_limit: float = T_LIMIT) -> float:
    """Probability that noise leaves the input under v_meta, so the decision is wrong or late."""
    return 0.5 * math.erfc((abs(vin) - v_meta(parameters, t_limit)) / (parameters.sigma * math.sqrt(2)))


def v_trip_from(output_time: float, t0: float, tau: float, gain: float, vin: float) -> float:
    """The split that x - y, growing from G*vin at t_0 with tau, reaches when the output is valid."""
    return gain * abs(vin) * math.exp((output_time - t0) / tau)


# Block runs

def parameters_from_runs(runs: dict[str, dict[str, float]], regen_input: float = REGEN_INPUT) -> Parameters:
    noise, regen, trimdac = runs["noise"], runs["regen"], runs["trimdac"]
    offset = trimdac["threshold_mid_mv"] * 1e-3
    tau, t0 = regen["tau_ps"] * 1e-12, regen["start_ps"] * 1e-12
    gain = noise["gain_track"] + noise["gain_regen"]
    if not (tau > 0 and gain > 0 and noise["vn_mv"] > 0):
        raise ModelError(f"tau {tau:g} s, G {gain:g} and sigma {noise['vn_mv']:g} mV must be positive")

    if regen_input - offset <= 0:
        raise ModelError(f"the regeneration input {regen_input * 1e3:g} mV is not above the mid-code threshold "
                         f"{offset * 1e3:.3f} mV, so its run decides the other way")
    return Parameters(tau=tau, gain=gain, t0=t0,
                      v_trip=v_trip_from(regen["output_ps"] * 1e-12, t0, tau, gain, regen_input - offset),
                      offset=offset,
                      trim_step=(trimdac["span_low_mv"] + trimdac["span_high_mv"]) * 1e-3 / STEPS,
                      sigma=noise["vn_mv"] * 1e-3)


def reference_delay(parameters: Parameters) -> float:
    """The model's delay at +-2 mV and mid code, the worse sign, as the delay bench strobes it."""
    return delay(parameters, REFERENCE_INPUT - abs(parameters.offset))


def comparator(setup: spice.Setup) -> tuple[float, float]:
    """Offset at mid code and input noise (V) of a behavioural comparator, from the DAC and noise benches."""
    trimdac = setup.run(BENCHES / "trimdac.sp", "model_trimdac", ["threshold_mid_mv"])
    noise = setup.run(BENCHES / "noise.sp", "model_noise", ["vn_mv"])
    if not noise["vn_mv"] > 0:
        raise ModelError(f"the noise bench gave {noise['vn_mv']:g} mV, which is no noise")
    return trimdac["threshold_mid_mv"] * 1e-3, noise["vn_mv"] * 1e-3


def run_blocks(setup: spice.Setup) -> dict[str, dict[str, float]]:
    runs = {}
    runs["reset"] = setup.run(BENCHES / "reset.sp", "model_reset", ["clk_zero_v"])
    runs["noise"] = setup.run(BENCHES / "noise.sp", "model_noise", ["gain_track", "gain_regen", "vn_mv"])
    runs["trimdac"] = setup.run(BENCHES / "trimdac.sp", "model_trimdac",
                                ["threshold_mid_mv", "span_low_mv", "span_high_mv"])
    runs["regen"] = setup.run(BENCHES / "regen.sp", "model_regen", ["tau_ps", "start_ps", "output_ps"],
                              {"clk_zero={vdd/2}": f"clk_zero={runs['reset']['clk_zero_v']:.6g}",
                               "vsmall=1.5m": f"vsmall={REGEN_INPUT * 1e3:g}m"})
    runs["delay"] = setup.run(BENCHES / "delay.sp", "model_delay", ["delay_ns"])
    return runs


def report(parameters: Parameters, transistor_delay: float) -> dict[str, str]:
    model_delay = reference_delay(parameters)
    return {
        "delay_ns": f"{model_delay * 1e9:.4f}",
        "transistor_delay_ns": f"{transistor_delay * 1e9:.4f}",
        "delay_error_pct": f"{abs(model_delay - transistor_delay) / transistor_delay * 100:.2f}",
        "trim_step_mv": f"{parameters.trim_step * 1e3:.4f}",
        "error_prob": f"{error_probability(parameters, REFERENCE_INPUT):.4g}",
        "v_meta_mv": f"{v_meta(parameters) * 1e3:.4f}",
        "tau_ps": f"{parameters.tau * 1e12:.2f}",
        "gain": f"{parameters.gain:.4f}",
        "t0_ps": f"{parameters.t0 * 1e12:.2f}",
        "v_trip_mv": f"{parameters.v_trip * 1e3:.4g}",
        "offset_mv": f"{parameters.offset * 1e3:.4f}",
        "sigma_mv": f"{parameters.sigma * 1e3:.4f}",
    }


def load(path: Path) -> Parameters:
    try:
        data = json.loads(Path(path).read_text())
        return Parameters(**{key: float(data[key]) for key in Parameters.__dataclass_fields__})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path} holds no model parameters: {error}") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.model", description="Girt's delay and error model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs at the corner that the sign-off tool sets, then the model")
    at = commands.add_parser("at", help="delay and error probability of saved parameters at one input")
    at.add_argument("parameters", type=Path)
    at.add_argument("--vin", type=float, default=REFERENCE_INPUT, help="input above the threshold, volts")
    options = parser.parse_args(argv)

    try:
        if options.command == "bench":
            setup = spice.Setup.from_environment()
            runs = run_blocks(setup)
            parameters = parameters_from_runs(runs)
            (setup.folder / "model.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")
            for name, value in report(parameters, runs["delay"]["delay_ns"] * 1e-9).items():
                print(f"{name} = {value}", flush=True)
        else:
            parameters = load(options.parameters)
            print(f"delay_ns = {delay(parameters, options.vin) * 1e9:.4f}")
            print(f"error_prob = {error_probability(parameters, options.vin):.4g}")
    except (ModelError, spice.SimulationError, OSError) as error:
        print(f"girt.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
