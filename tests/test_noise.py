import math

import numpy as np
import pytest

from tis import noise
from tis.spice import SimulationError

KT = noise.BOLTZMANN * 300.0


def write_raw(path, frequency, density, binary=True):
    header = ("Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              f"No. Variables: 2\nNo. Points: {len(frequency)}\nVariables:\n"
              "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\n")
    table = np.column_stack([frequency, density]).astype("<f8")
    if binary:
        path.write_bytes((header + "Binary:\n").encode() + table.tobytes())
    else:
        rows = "".join(f" {k}\t{f:.15e}\n\t{d:.15e}\n" for k, (f, d) in enumerate(table))
        path.write_text(header + "Values:\n" + rows)
    return path


def rc_spectrum(resistance, capacitance, start=1e3, stop=100e9, per_decade=10):
    """Output density of a resistor's noise across a capacitor, as ngspice lists it."""
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return frequency, np.sqrt(4 * KT * resistance / (1 + (frequency / corner) ** 2))


def test_ktc_of_a_pair():
    assert noise.ktc(1e-12, 300.0) == pytest.approx(91.02e-6, rel=1e-3)
    assert noise.ktc(0.7e-12, 400.15) == pytest.approx(math.sqrt(2 * noise.BOLTZMANN * 400.15 / 0.7e-12), rel=1e-12)


def test_temperature_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 125\n.param vdd=1.08\n")
    assert noise.temperature(header) == pytest.approx(398.15)
    header.write_text(".option seed=1\n")
    with pytest.raises(SimulationError):
        noise.temperature(header)


def test_band_power_of_power_laws():
    frequency = np.logspace(3, 11, 81)
    assert noise.band_power(frequency, np.full(81, 2e-9), 1e6, 1e9) == pytest.approx(4e-18 * (1e9 - 1e6), rel=1e-9)
    flicker = np.sqrt(1e-12 / frequency)
    assert noise.band_power(frequency, flicker, 1e3, 1e11) == pytest.approx(1e-12 * math.log(1e8), rel=1e-9)
    falling = np.sqrt(1e-6 / frequency ** 2)
    assert noise.band_power(frequency, falling, 2.03e6, 1e11) == pytest.approx(1e-6 * (1 / 2.03e6 - 1 / 1e11), rel=1e-6)


def test_band_power_of_an_rc_is_ktc():
    frequency, density = rc_spectrum(1e3, 1e-12, stop=1e14)
    assert noise.band_power(frequency, density, 1e3, 1e14) == pytest.approx(KT / 1e-12, rel=0.005)


def test_band_power_refuses_a_bad_spectrum():
    frequency = np.logspace(3, 11, 81)
    density = np.full(81, 1e-9)
    with pytest.raises(SimulationError):
        noise.band_power(frequency, density, 1e2, 1e11)
    density[40] = np.nan
    with pytest.raises(SimulationError):
        noise.band_power(frequency, density, 1e3, 1e11)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_both_formats(tmp_path, binary):
    frequency, density = rc_spectrum(300.0, 0.7e-12)
    vectors = noise.read_raw(write_raw(tmp_path / "spectrum.raw", frequency, density, binary))
    assert np.allclose(vectors["frequency"], frequency, rtol=1e-12)
    assert np.allclose(vectors["onoise_spectrum"], density, rtol=1e-12)


def test_raw_file_truncated_or_missing(tmp_path):
    frequency, density = rc_spectrum(300.0, 0.7e-12)
    path = write_raw(tmp_path / "spectrum.raw", frequency, density)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SimulationError):
        noise.read_raw(path)
    path.write_text("garbage\n")
    with pytest.raises(SimulationError):
        noise.read_raw(path)
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "absent.raw")


def test_sampled_sigma_of_a_switch_and_capacitor(tmp_path):
    frequency, density = rc_spectrum(300.0, 0.7e-12)
    sigma = noise.sampled_sigma(write_raw(tmp_path / "rc.raw", frequency, density))
    assert sigma == pytest.approx(math.sqrt(KT / 0.7e-12), rel=0.01)


def test_sampled_sigma_leaves_out_the_held_circuit_random_walk(tmp_path):
    frequency, density = rc_spectrum(300.0, 0.7e-12)
    walk = 1e-3 / frequency
    with_walk = noise.sampled_sigma(write_raw(tmp_path / "walk.raw", frequency, np.hypot(density, walk)))
    walk_alone = 1e-6 * (1 / noise.LOW_HZ - 1 / noise.HIGH_HZ)
    assert with_walk ** 2 == pytest.approx(KT / 0.7e-12 + walk_alone, rel=0.01)


def test_sampled_sigma_refuses_a_spectrum_that_has_not_converged(tmp_path):
    frequency = np.logspace(3, 11, 81)
    with pytest.raises(SimulationError):
        noise.sampled_sigma(write_raw(tmp_path / "flat.raw", frequency, np.full(81, 1e-9)))


def test_level_check():
    good = {"output_cm_v": 0.601, "output_diff_v": 0.0006, "summing_cm_v": 0.301}
    noise.check_levels(good)
    with pytest.raises(SimulationError):
        noise.check_levels(dict(good, output_cm_v=1.04))
    with pytest.raises(SimulationError):
        noise.check_levels(dict(good, output_diff_v=-0.08))
    with pytest.raises(SimulationError):
        noise.check_levels({"output_cm_v": 0.6, "output_diff_v": 0.0})


def test_sampled_check_catches_a_factor_of_two():
    reference = noise.ktc(0.7e-12, 300.0)
    good = {"cs_v": 1.04 * reference, "cs_ktc_v": reference, "calpha_v": 1.02 * reference, "calpha_ktc_v": reference}
    noise.check_sampled(good)
    for group in ("cs", "calpha"):
        for factor in (2.0, 0.5, math.sqrt(2)):
            with pytest.raises(SimulationError):
                noise.check_sampled(dict(good, **{f"{group}_v": factor * reference}))


def test_current_into_a_floating_node_counts_one_sample(tmp_path):
    frequency = np.logspace(3, 11, 81)
    current, capacitance = 1e-24, 2.8e-12
    density = math.sqrt(current) / (2 * math.pi * frequency * capacitance)
    path = write_raw(tmp_path / "walk.raw", frequency, density)
    assert noise.sampled_sigma(path) ** 2 == pytest.approx(current * 25e-9 / 2 / capacitance ** 2, rel=0.01)


def test_second_resonator_is_a_quarter_scale_copy():
    kelvin = 398.15
    first = {f"{group}_ktc_v": noise.ktc(units * noise.UNIT, kelvin) for group, units in noise.GROUPS.items()}
    first["cs_v"] = 1.2e-4
    second = noise.second_resonator(first)
    for group, units in noise.GROUPS.items():
        assert second[f"r2_{group}_ktc_v"] == pytest.approx(noise.ktc(units * noise.UNIT / 4, kelvin), rel=1e-12)
    assert second["r2_cs_v"] == pytest.approx(2.4e-4)
    assert set(second) == {f"r2_{key}" for key in first}
