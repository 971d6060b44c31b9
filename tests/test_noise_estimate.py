# ---------------------------------------------------------------------------
# test_noise_estimate.py - held-output noise estimate
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from conftest import CASES

import noise_estimate
from noise_estimate import NoiseError

BOLTZMANN = 1.380649e-23


def logspace(low, high, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return numpy.logspace(math.log10(low), math.log10(high), count)


def single_pole(resistance, capacitance, temperature_k=300.15):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = logspace(corner * 1e-4, corner * 1e4)
    density = numpy.sqrt(4 * BOLTZMANN * temperature_k * resistance
                         / (1 + (frequency / corner) ** 2))
    return frequency, density


def run_log(level=1.65, gain=1.05, cs=2e-12, temp=27.0, end=True):
    lines = [f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000",
             f"noise_level {level}", f"noise_gain {gain}", f"noise_cs {cs:g}"]
    return lines + (["noise_end"] if end else [])


def white(total_v, low=1.0, high=1e10):
    frequency = logspace(low, high)
    density = numpy.full(frequency.shape, total_v / math.sqrt(high - low))
    return frequency, density


def totals(generators):
    return math.sqrt(sum(v * v for v in generators.values())), dict(generators)


GENERATORS = {"n.xbuffer.x9.nsg13_hv_pmos_idid": 150e-6,
              "n.xbuffer.x140.nr1_body thermal noise": 2e-6,
              "n.xhold.xs3n.nsg13_hv_nmos_idid": 20e-6}


def band_of(generators, factor):
    return {n: v * factor for n, v in generators.items()}


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def test_single_pole_white_noise_gives_ktc():
    frequency, density = single_pole(10e3, 2e-12)
    expected = BOLTZMANN * 300.15 / 2e-12
    assert noise_estimate.integrate_power(frequency, density) == pytest.approx(expected, rel=0.02)


def test_single_pole_catches_a_factor_of_two_in_capacitance():
    frequency, density = single_pole(10e3, 4e-12)
    assert noise_estimate.integrate_power(frequency, density) != pytest.approx(
        BOLTZMANN * 300.15 / 2e-12, rel=0.2)


def test_flicker_density_integrates_to_a_logarithm():
    frequency = logspace(1, 1e3, per_decade=3)
    density = numpy.sqrt(1e-12 / frequency)
    assert noise_estimate.integrate_power(frequency, density) == pytest.approx(
        1e-12 * math.log(1e3), rel=1e-9)


def test_band_starts_inside_the_spectrum():
    frequency, density = white(1e-4, low=1, high=1e6)
    full = noise_estimate.integrate_power(frequency, density)
    upper = noise_estimate.integrate_power(frequency, density, low=1e3)
    assert upper == pytest.approx(full * (1e6 - 1e3) / (1e6 - 1), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-9]),
    ([1.0, 1.0], [1e-9, 1e-9]),
    ([10.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 10.0], [1e-9, float("nan")]),
])
def test_unusable_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        noise_estimate.integrate_power(frequency, density)


def test_band_outside_the_spectrum_fails():
    frequency, density = white(1e-4, low=10, high=1e6)
    with pytest.raises(NoiseError):
        noise_estimate.integrate_power(frequency, density, low=1)


def test_sampled_noise_is_ktc_through_one_over_beta():
    plain = noise_estimate.sampled_noise(27.0, 2e-12, 1.0)
    assert math.sqrt(plain) == pytest.approx(45.5e-6, rel=0.01)
    assert noise_estimate.sampled_noise(27.0, 2e-12, 1.1) == pytest.approx(plain * 1.1, rel=1e-9)
    hot = noise_estimate.sampled_noise(125.0, 2e-12, 1.0)
    assert hot / plain == pytest.approx(398.15 / 300.15, rel=1e-9)


def test_sampled_noise_refuses_a_gain_below_one():
    with pytest.raises(NoiseError):
        noise_estimate.sampled_noise(27.0, 2e-12, 0.5)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_records_are_read():
    records = noise_estimate.read_records(run_log())
    assert records == {"noise_level": 1.65, "noise_gain": 1.05, "noise_cs": 2e-12}


@pytest.mark.parametrize("lines", [
    run_log(end=False),
    run_log()[:2] + run_log()[3:],
    run_log() + ["noise_gain 1.2"],
    [line.replace("1.05", "1.05x") for line in run_log()],
    [line.replace("1.05", "nan") for line in run_log()],
])
def test_missing_or_garbled_records_fail(lines):
    with pytest.raises(NoiseError):
        noise_estimate.read_records(lines)


def test_totals_keep_generators_and_drop_device_lines():
    total, generators = noise_estimate.read_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(39.038442592e-6)
    assert "n.xbuffer.x9.nsg13_hv_pmos" not in generators
    assert "n.xbuffer.x140.nr1" not in generators
    assert generators["n.xbuffer.x9.nsg13_hv_pmos_flicker"] == pytest.approx(12e-6)
    assert generators["n.xbuffer.x140.nr1_body thermal noise"] == pytest.approx(4e-6)
    assert math.sqrt(sum(v * v for v in generators.values())) == pytest.approx(total, rel=1e-6)


def test_totals_without_a_total_fail(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text("".join(line + "\n" for line in
                            (CASES / "noise_totals.txt").read_text().splitlines()
                            if not line.startswith("onoise_total =")))
    with pytest.raises(NoiseError):
        noise_estimate.read_totals(path)


def test_garbled_totals_fail(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text((CASES / "noise_totals.txt").read_text().replace("1.6000000000e-05", "1.6e-0x"))
    with pytest.raises(NoiseError):
        noise_estimate.read_totals(path)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_estimate_adds_sampled_and_loop_noise():
    full = totals(GENERATORS)
    frequency, density = white(full[0], low=1, high=1e10)
    # the band totals follow the white spectrum's power above 1 kHz
    band = totals(band_of(GENERATORS, math.sqrt((1e10 - 1e3) / (1e10 - 1))))
    figures = noise_estimate.estimate(run_log(), (frequency, density), full, band, vdd=3.3)
    ktc = math.sqrt(BOLTZMANN * 300.15 * 1.05 / 2e-12)
    assert figures["ktc_noise_uv"] == pytest.approx(ktc * 1e6, rel=1e-6)
    assert figures["buffer_noise_uv"] == pytest.approx(math.hypot(150, 2), rel=1e-6)
    assert figures["total_noise_uv"] == pytest.approx(
        math.hypot(ktc * 1e6, full[0] * 1e6), rel=1e-3)
    assert figures["top_plate_pf"] == pytest.approx(0.1, rel=1e-6)
    assert figures["poly_noise_uv"] == pytest.approx(2.0)


def test_hold_noise_below_1khz_is_left_out_and_buffer_flicker_kept():
    # spectrum: about 600 uV below 1 kHz, the generators' power above it
    band_total = totals(GENERATORS)[0]
    frequency = logspace(1, 1e10)
    density = numpy.where(frequency < 1e3, 600e-6 / math.sqrt(1e3),
                          band_total / math.sqrt(1e10 - 1e3))
    full_power = noise_estimate.integrate_power(frequency, density)
    band_power = noise_estimate.integrate_power(frequency, density, low=1e3)
    band_generators = band_of(GENERATORS, math.sqrt(band_power) / band_total)
    low_power = full_power - band_power
    full_generators = dict(band_generators)
    full_generators["n.xhold.xs5p.nsg13_hv_pmos_ibd"] = math.sqrt(low_power * 0.9)
    full_generators["n.xbuffer.x9.nsg13_hv_pmos_flicker"] = math.sqrt(low_power * 0.1)
    figures = noise_estimate.estimate(run_log(), (frequency, density),
                                      totals(full_generators), totals(band_generators))
    assert figures["buffer_flicker_below_1khz_uv"] == pytest.approx(
        math.sqrt(low_power * 0.1) * 1e6, rel=1e-6)
    assert figures["hold_noise_below_1khz_uv"] == pytest.approx(
        math.sqrt(low_power * 0.9) * 1e6, rel=1e-6)
    assert figures["hold_loop_noise_uv"] == pytest.approx(
        math.sqrt(band_power + low_power * 0.1) * 1e6, rel=1e-6)
    assert figures["hold_loop_noise_uv"] < 0.5 * math.sqrt(full_power) * 1e6


def test_gate_junction_noise_is_left_out_below_1khz():
    # the held gate's junction shot noise below 1 kHz against buffer flicker
    band_total = totals(GENERATORS)[0]
    frequency = logspace(1, 1e10)
    density = numpy.where(frequency < 1e3, 600e-6 / math.sqrt(1e3),
                          band_total / math.sqrt(1e10 - 1e3))
    full_power = noise_estimate.integrate_power(frequency, density)
    band_power = noise_estimate.integrate_power(frequency, density, low=1e3)
    band_generators = band_of(GENERATORS, math.sqrt(band_power) / band_total)
    low_power = full_power - band_power
    junction = "n.xbuffer.xvr.xsample.nsg13_hv_pmos_ibd"
    full_generators = dict(band_generators)
    full_generators[junction] = math.sqrt(low_power * 0.9)
    full_generators["n.xbuffer.x9.nsg13_hv_pmos_flicker"] = math.sqrt(low_power * 0.1)
    figures = noise_estimate.estimate(run_log(), (frequency, density),
                                      totals(full_generators), totals(band_generators))
    assert figures["gate_junction_below_1khz_uv"] == pytest.approx(
        math.sqrt(low_power * 0.9) * 1e6, rel=1e-6)
    assert figures["buffer_flicker_below_1khz_uv"] == pytest.approx(
        math.sqrt(low_power * 0.1) * 1e6, rel=1e-6)
    assert figures["hold_loop_noise_uv"] == pytest.approx(
        math.sqrt(band_power + low_power * 0.1) * 1e6, rel=1e-6)


def test_gate_junction_is_a_buffer_junction_generator():
    assert noise_estimate.is_gate_junction("n.xbuffer.x257.nsg13_hv_pmos_ibd")
    assert noise_estimate.is_gate_junction("n.xbuffer.xvr.xsample.nsg13_hv_pmos_ibs")
    assert not noise_estimate.is_gate_junction("n.xbuffer.x257.nsg13_hv_pmos_idid")
    assert not noise_estimate.is_gate_junction("n.xhold.xs5n.nsg13_hv_nmos_ibd")


def test_negative_generator_fails():
    generators = dict(GENERATORS)
    generators["n.xhold.xs3n.nsg13_hv_nmos_idid"] = -20e-6
    full = (math.sqrt(150e-6 ** 2 + 2e-6 ** 2), generators)
    frequency, density = white(full[0])
    with pytest.raises(NoiseError, match="negative"):
        noise_estimate.estimate(run_log(), (frequency, density), full, full)


def test_spectrum_that_disagrees_with_ngspice_fails():
    full = totals(GENERATORS)
    frequency, density = white(2 * full[0])
    with pytest.raises(NoiseError, match="integrates"):
        noise_estimate.estimate(run_log(), (frequency, density), full, full)


def test_missing_poly_noise_fails():
    generators = {n: v for n, v in GENERATORS.items() if "nr1" not in n}
    full = totals(generators)
    frequency, density = white(full[0])
    band = totals(band_of(generators, math.sqrt((1e10 - 1e3) / (1e10 - 1))))
    with pytest.raises(NoiseError, match="poly"):
        noise_estimate.estimate(run_log(), (frequency, density), full, band)


def test_output_away_from_mid_scale_fails():
    full = totals(GENERATORS)
    frequency, density = white(full[0])
    with pytest.raises(NoiseError, match="mid|sits"):
        noise_estimate.estimate(run_log(level=0.2), (frequency, density), full, full, vdd=3.3)


def test_main_fails_without_its_files(tmp_path, capsys):
    (tmp_path / "run.log").write_text("\n".join(run_log()) + "\n")
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"}) == 1
    assert "noise_spectrum" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    full = totals(GENERATORS)
    band = totals(band_of(GENERATORS, math.sqrt((1e10 - 1e3) / (1e10 - 1))))
    frequency, density = white(full[0])
    (tmp_path / "run.log").write_text("\n".join(run_log()) + "\n")
    numpy.savetxt(tmp_path / "noise_spectrum.txt", numpy.column_stack([frequency, density]))
    for name, (total, generators) in (("noise_totals.txt", full),
                                      ("noise_totals_1khz.txt", band)):
        lines = [f"onoise_total = {total:.10e}"]
        lines += [f"onoise_total_{n} = {v:.10e}" for n, v in generators.items()]
        (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["buffer_noise_uv"]) == pytest.approx(150.0, rel=1e-3)
