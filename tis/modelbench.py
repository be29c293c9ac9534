"""Command benches of the model: its SNDR at the three codes, and its centre against the transistors."""
import argparse
import os
import sys
import time
from pathlib import Path

from . import blocks, model, noise, offset, post, spice
from .estimators import EstimatorError
from .loop import centre

TRANSISTOR_RINGDOWNS = {"ap9": 0.9, "am9": -0.9}


def parameters(folder, header, netlist, sndr_terms=True):
    """The model's parameters from this run's block simulations, and the CPU s each took.

    The centre needs the capacitors, the OTA's transfer and R1's settling; the SNDR runs also take
    R2's settling, the switch charge, the noise and the comparator offsets.
    """
    cpu = {}
    caps, cpu["capacitors"] = blocks.capacitors(folder)
    fits, gains, cpu["ota_gain"] = blocks.transfers(folder)
    settling, cpu["settle"] = blocks.settling(folder)
    result = {
        "r1": model.state_groups(caps, "xr1"),
        "r2": model.state_groups(caps, "xr2"),
        "dac2": model.state_groups(caps, "xr2", branch="xdac2"),
        "settling": settling,
        "settling_r2": dict.fromkeys(settling, 0.0),
        "charge": [0.0] * 4,
        "offsets": [0.0, 0.0],
        "noise": {resonator: dict.fromkeys(("cf", "calpha", "cs", "ota", "ota_zero"), 0.0) for resonator in ("r1", "r2")},
        "gains_db": gains,
        **fits,
    }
    if sndr_terms:
        result["settling_r2"], cpu["r2_settle"] = blocks.settling(folder, "r2")
        result["charge"], cpu["r1_charge"] = blocks.charge(folder)
        sigmas = noise.terms(folder, header, netlist)
        cpu["noise"] = sigmas.pop("cpu_s")
        result["noise"] = {resonator: paths(sigmas, prefix) for resonator, prefix in (("r1", ""), ("r2", "r2_"))}
        result["noise_estimate"] = sigmas
        found = offset.offsets(folder, header, netlist)
        cpu["comparator_offset"] = found["cpu_s"]
        result["offsets"] = [found["offset_a_v"], found["offset_b_v"]]
    return result, cpu


def paths(sigmas, prefix):
    """Noise of each path in the model's equation, from the sigmas of .noise.

    The state carries Ci's charge noise; Cf's own share is what its sample holds beyond the
    OTA noise that the state already carries.
    """
    return {
        "cs": sigmas[f"{prefix}cs_v"],
        "calpha": sigmas[f"{prefix}calpha_v"],
        "cf": max(sigmas[f"{prefix}cf_v"] ** 2 - sigmas[f"{prefix}ci_v"] ** 2, 0.0) ** 0.5,
        "ota": sigmas[f"{prefix}ci_v"],
        "ota_zero": sigmas[f"{prefix}ci_zero_v"],
    }


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def model_bench(folder, header, netlist, n_samples):
    figures = {}
    found, cpu = parameters(folder, header, netlist)
    model.save(found, Path(folder) / "parameters.json")
    started = time.process_time()
    for code, alpha in model.CODES.items():
        figures[f"sndr_{code}_db"] = model.sndr_db(found, alpha, n_samples=n_samples, seed=seed())
        figures[f"centre_{code}_error_pct"] = abs(model.ring_centre(found, alpha) / centre(alpha) - 1) * 100
    cpu["loop"] = time.process_time() - started
    figures.update({f"settling_{code}_pct": fraction * 100 for code, fraction in found["settling"].items()})
    figures.update({f"settling_r2_{code}_pct": fraction * 100 for code, fraction in found["settling_r2"].items()})
    figures["charge_peak_mv"] = max(abs(e) for e in found["charge"]) * 1e3
    figures["offset_a_mv"], figures["offset_b_mv"] = (value * 1e3 for value in found["offsets"])
    figures["ota_gain_db"] = min(found["gains_db"].values())
    figures.update({f"noise_{path}_uv": sigma * 1e6 for path, sigma in found["noise"]["r1"].items()})
    figures["samples"] = n_samples
    figures.update({f"cpu_s_{name}": seconds for name, seconds in cpu.items()})
    figures["cpu_min"] = sum(cpu.values()) / 60
    return figures


def agreement_bench(folder, header, netlist):
    figures = {}
    found, cpu = parameters(folder, header, netlist, sndr_terms=False)
    errors = []
    for code, alpha in TRANSISTOR_RINGDOWNS.items():
        run = Path(folder) / f"ringdown_{code}"
        cpu[f"ringdown_{code}"] = spice.run(f"benches/ringdown_{code}.spice", run, "ringdown")["cpu_s"]
        try:
            transistors = post.ringdown_figures(run / "ringdown.dat", alpha)["centre_mhz"] * 1e6
        except EstimatorError as error:
            raise spice.SimulationError(f"ringdown_{code}: {error}") from None
        behavioural = model.ring_centre(found, alpha)
        figures[f"transistor_{code}_mhz"] = transistors / 1e6
        figures[f"model_{code}_mhz"] = behavioural / 1e6
        errors.append(abs(behavioural - transistors) / transistors * 100)
    figures["centre_pct"] = max(errors)
    figures.update({f"cpu_s_{name}": seconds for name, seconds in cpu.items()})
    figures["cpu_min"] = sum(cpu.values()) / 60
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tis.modelbench")
    parser.add_argument("bench", choices=["model", "agreement"])
    parser.add_argument("--samples", type=int, default=model.RECORD, help="record length of each SNDR run")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = spice.environment()
        if arguments.bench == "model":
            figures = model_bench(folder, header, netlist, arguments.samples)
        else:
            figures = agreement_bench(folder, header, netlist)
    except (spice.SimulationError, EstimatorError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.bench == "model":
        print("note: the noise terms are an estimate from .noise of each path, because ngspice has no "
              "periodic noise analysis and its devices are silent in transient", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
