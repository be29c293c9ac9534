"""Per-sample noise of the resonators, from ngspice .noise of R1 held in its first switch state by dc lines.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here
is an estimate from .noise: the circuit is frozen in the switch state that ends a sampling or a
transfer phase, and the output density is integrated up to 100 GHz. A phase lasts 21.9 ns, long
against every time constant that it closes, so the integral is the variance that the opening switch
freezes.

The integral starts at 2 MHz, not at the 1 kHz where the spectrum starts. The held circuit has no dc
path at its summing nodes, so the white currents into them (the channels of the off switches, gate
and junction leakage) pile up there as a 1/f^2 density that grows without bound towards dc. In
operation a sample collects such a current for T = 25 ns only, and the variance of that charge is
what the 1/f^2 density gives above 1/(2 pi^2 T) = 2 MHz. Voltage noise has nothing of weight below
2 MHz; the OTA's flicker noise below it lies under the lowest band (2.87 MHz) and is left out.

Each figure is the sigma (V) of the differential voltage across a group pair, or of the output:

    cs, calpha   across Cs0 and Calpha1 while they sample the input
    cf           across Cf1 while it samples the OTA's output, so the OTA's noise, as Cf1's
                 switches pass it 3 ns before the transfer ends, is in it
    ci           across Ca1 and Ca2 at the end of the transfer: the charge that becomes the state
    ota          the OTA's output at the end of the transfer, with Ci in feedback, the injecting
                 capacitors at its summing nodes and R2's sampling capacitors at its output
    *_zero       the same at code 0, where the alpha paths are open

R2 is R1 with quarter units, a quarter of the switches and a quarter of the OTA, so each of its
impedances is four times R1's and each capacitance a quarter: its figures (r2_*) are R1's doubled.
The wire loads, which halve rather than quarter, and R2's own loads are not scaled.

Left out or approximate:
    the correlation of PSP's induced gate noise with its drain noise, which ngspice does not apply,
    so those terms read high
    the charge that moves between Cs0 and Calpha1 through their shared bottom plate after it opens:
    in a passive network at equilibrium this leaves each capacitor's variance as it was with every
    switch closed, so the closed-switch figure stands
    noise in the states in which a capacitor holds or injects, other than the transfer
"""
import math
import re
import resource

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23
UNIT = 70e-15
TRIM = 0.0045
SAMPLE_S = 25e-9
LOW_HZ = 1 / (2 * math.pi ** 2 * SAMPLE_S)
HIGH_HZ = 100e9
SECOND = 2.0
TAIL = 0.1
VCM, VCMX = 0.6, 0.3
LEVEL_ERROR = 0.05

# units of one half's group
GROUPS = {"cs": 10, "calpha": 9, "cf": 72 * (1 + TRIM), "ci": 40}
TERMS = {"cs": ("cs", "alpha"), "calpha": ("calpha", "alpha"), "cf": ("cf", "alpha"), "ci": ("ci", "alpha"),
         "ota": ("ota", "alpha"), "ci_zero": ("ci", "zero"), "ota_zero": ("ota", "zero")}

# a sampled RC reads kT/C within a few per cent, and the cap corners move C by several more
SAMPLED_RANGE = (0.9, 1.25)


def temperature(header):
    """The .temp of a corner header, in kelvin."""
    match = re.search(r"^\s*\.temp\s+(\S+)", open(header).read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"no .temp line in {header}")
    return float(match.group(1)) + 273.15


def ktc(capacitance, kelvin):
    """Sigma of the differential voltage across a pair of equal capacitors, each sampled once."""
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def read_raw(path):
    """The vectors of a real raw file, binary or ascii, as ngspice writes it: {name: array}."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise spice.SimulationError(f"no noise output {path}: {error}") from None
    binary = data.find(b"Binary:\n")
    ascii_values = data.find(b"Values:\n")
    end = binary if binary >= 0 else ascii_values
    if end < 0:
        raise spice.SimulationError(f"{path}: no data section")
    header = data[:end].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [line.split("\t")[2] for line in header[first:first + count]]
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path}: header not understood") from None
    if "Flags: real" not in header:
        raise spice.SimulationError(f"{path}: not real data")
    if binary >= 0:
        values = np.frombuffer(data[binary + len(b"Binary:\n"):], dtype="<f8")
    else:
        words = data[ascii_values + len(b"Values:\n"):].decode().split()
        try:
            values = np.array([float(word) for k, word in enumerate(words) if k % (count + 1)])
        except ValueError:
            raise spice.SimulationError(f"{path}: values not understood") from None
    if len(names) != count or values.size != count * points:
        raise spice.SimulationError(f"{path}: {values.size} values for {count} vectors of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def band_power(frequency, density, low, high):
    """Integral of density**2 (density in V/sqrt(Hz)) from low to high, power law between points."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise spice.SimulationError(f"band {low:.3g} to {high:.3g} Hz is outside the spectrum")
    if not np.all(np.isfinite(power)) or np.any(power <= 0) or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("noise spectrum has a value that is not a positive number")
    edges = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    levels = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(power)))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def sampled_sigma(path):
    """Sigma (V) of one probe's spectrum from LOW_HZ to HIGH_HZ.

    The density, carried on at its slope over the last decade, must put less than 10 % of the
    variance above HIGH_HZ. The stored charges (cs, calpha, cf, ci) put 0.1 to 1.5 % there, the
    output node 4 to 7 %, from the channel noise of its switches and PSP's induced gate noise.
    """
    vectors = read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError(f"{path}: no frequency or onoise_spectrum")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"]
    variance = band_power(frequency, density, LOW_HZ, HIGH_HZ)
    last = frequency >= HIGH_HZ / 10
    slope = np.polyfit(np.log(frequency[last]), 2 * np.log(density[last]), 1)[0]
    if slope >= -1 or density[-1] ** 2 * frequency[-1] / -(slope + 1) > TAIL * variance:
        raise spice.SimulationError(f"{path}: the noise has not converged by {HIGH_HZ:.0e} Hz")
    return math.sqrt(variance)


def check_levels(figures):
    """A SimulationError unless the held resonator sits at its output and summing-node levels."""
    output_cm, output_diff, summing_cm = spice.need(figures, "output_cm_v", "output_diff_v", "summing_cm_v")
    if abs(output_cm - VCM) > LEVEL_ERROR or abs(output_diff) > LEVEL_ERROR or abs(summing_cm - VCMX) > LEVEL_ERROR:
        raise spice.SimulationError(f"held resonator off its levels: output {output_cm:.3f} V common mode, "
                                    f"{output_diff:.3f} V differential, summing nodes {summing_cm:.3f} V")


def check_sampled(result):
    """A SimulationError unless cs and calpha, which sample through switches alone, read about kT/C."""
    for group in ("cs", "calpha"):
        ratio = result[f"{group}_v"] / result[f"{group}_ktc_v"]
        if not SAMPLED_RANGE[0] <= ratio <= SAMPLED_RANGE[1]:
            raise spice.SimulationError(f"{group} reads {ratio:.2f} times kT/C")


def second_resonator(first):
    """R2's figures from R1's: a quarter of every capacitance and four times every impedance."""
    return {f"r2_{key}": SECOND * value for key, value in first.items()}


def terms(folder, header=None, netlist=None):
    """Noise sigmas (V, differential) of R1 (plain keys) and R2 (r2_ keys), with kT/C references (*_ktc_v).

    cpu_s is the CPU time of the ngspice process.
    """
    if header is None or netlist is None:
        header, netlist, _ = spice.environment()
    kelvin = temperature(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = spice.run("noise_resonators.spice", folder, "noise", header=header, netlist=netlist,
                        includes=["spice/resonator.spice"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_levels(figures)

    result = {}
    for term, (probe, code) in TERMS.items():
        result[f"{term}_v"] = sampled_sigma(f"{folder}/noise_{probe}_{code}.raw")
    for group, units in GROUPS.items():
        result[f"{group}_ktc_v"] = ktc(units * UNIT, kelvin)
    check_sampled(result)

    result.update(second_resonator(result))
    result["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result
