# ---------------------------------------------------------------------------
# test_loop_gain.py - double-injection loop gain and margins
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_gain  # noqa: E402

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(frequency, unity, second):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * second))


def injections(frequency, amplifier, c_series, c_shunt, c_input):
    # loaded feedback network driven by an ideal amplifier output
    s = 2j * np.pi * frequency
    z_series = 1 / (s * c_series)
    y_shunt = s * c_shunt
    y_input = s * c_input
    # voltage run: v_j = v_fb + 1, i_y = -v_j * y_input
    v_fb = (-amplifier / z_series - y_input) / (y_shunt + 1 / z_series + amplifier / z_series + y_input)
    v_j = v_fb + 1
    # current run: v_j = v_fb = v, one unit injected
    v = 1 / (y_shunt + 1 / z_series + amplifier / z_series + y_input)
    i_forward = v * y_input
    i_return = 1 - i_forward
    z_parallel = 1 / (y_shunt + y_input)
    true_gain = amplifier * z_parallel / (z_series + z_parallel)
    return v_j, v_fb, i_return, i_forward, true_gain


def test_double_injection_matches_loaded_loop():
    amplifier = two_pole(FREQUENCY, 10e6, 60e6) * 1.0
    v_j, v_fb, i_return, i_forward, true_gain = injections(FREQUENCY, amplifier, 2e-12, 0.2e-12, 0.4e-12)
    gain = loop_gain.loop_gain(v_j, v_fb, i_return, i_forward)
    assert np.allclose(gain, true_gain, rtol=1e-9)
    # the voltage ratio alone misses the input loading by a visible amount
    assert not np.allclose(-v_fb / v_j, true_gain, rtol=0.05)


@pytest.mark.parametrize("second", [20e6, 40e6, 100e6])
def test_margin_of_two_pole_loop(second):
    unity = 10e6
    gain = two_pole(FREQUENCY, unity, second)
    crossover, phase_margin = loop_gain.margin(FREQUENCY, gain)
    # exact crossover of the two-pole loop
    ratio = unity / second
    exact = second * np.sqrt((-1 + np.sqrt(1 + 4 * ratio**2)) / 2)
    assert crossover == pytest.approx(exact, rel=0.01)
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(exact / second)), abs=0.3)


def test_positive_feedback_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margin(FREQUENCY, -two_pole(FREQUENCY, 10e6, 40e6))


def test_gain_below_one_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY))


def test_lag_of_one_pole_response():
    s = 2j * np.pi * FREQUENCY
    response = 3 / (1 + s / (2 * np.pi * 50e6))
    assert loop_gain.lag(FREQUENCY, response, 50e6) == pytest.approx(45.0, abs=0.2)
    assert loop_gain.lag(FREQUENCY, response, 25e6) == pytest.approx(26.57, abs=0.2)


def test_lag_of_pole_zero_pair_stays_small():
    s = 2j * np.pi * FREQUENCY
    response = (1 + s / (2 * np.pi * 120e6)) / (1 + s / (2 * np.pi * 100e6))
    assert 0 < loop_gain.lag(FREQUENCY, response, 100e6) < 6


def test_lag_outside_the_sweep_fails():
    with pytest.raises(loop_gain.LoopError, match="outside"):
        loop_gain.lag(FREQUENCY, np.ones_like(FREQUENCY), FREQUENCY[-1] * 2)


def write_run(folder, stem, vectors):
    with open(os.path.join(folder, stem), "w") as handle:
        for k, f in enumerate(FREQUENCY):
            parts = []
            for vector in vectors:
                parts += [f, vector[k].real, vector[k].imag]
            handle.write(" ".join(f"{value:.10e}" for value in parts) + "\n")


def make_folder(tmp_path, margin_second=60e6):
    amplifier = two_pole(FREQUENCY, 10e6, margin_second)
    v_j, v_fb, i_return, i_forward, _ = injections(FREQUENCY, amplifier, 2e-12, 0.2e-12, 0.4e-12)
    s = 2j * np.pi * FREQUENCY
    node = v_j * 5 / (1 + s / (2 * np.pi * 80e6))
    for loop in loop_gain.LOOPS:
        for level in loop_gain.levels(loop):
            voltages = [v_j, v_fb, node, node] if loop == "hold" else [v_j, v_fb]
            write_run(tmp_path, f"loop_{loop}_{level}_v.txt", voltages)
            write_run(tmp_path, f"loop_{loop}_{level}_i.txt", [i_return, i_forward])
    return tmp_path


def test_folder_reads_worst_level(tmp_path):
    make_folder(tmp_path)
    results = loop_gain.analyse(str(tmp_path))
    crossover = results[("hold", 0)]["crossover"]
    expected = np.degrees(np.arctan(crossover / 80e6))
    assert results[("hold", 0)]["mirror_lag"] == pytest.approx(expected, abs=0.1)
    assert 60 < results[("lower", 2)]["margin"] < 90


def test_worst_of_levels_in_both_orders(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    weak_amplifier = two_pole(FREQUENCY, 10e6, 4e6)
    v_j, v_fb, i_return, i_forward, _ = injections(FREQUENCY, weak_amplifier, 2e-12, 0.2e-12, 0.4e-12)
    margins = []
    for weak_level in (0, 2):
        make_folder(tmp_path)
        write_run(tmp_path, f"loop_upper_{weak_level}_v.txt", [v_j, v_fb])
        write_run(tmp_path, f"loop_upper_{weak_level}_i.txt", [i_return, i_forward])
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert loop_gain.main() == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        margins.append(float(printed["booster_margin_deg"]))
    assert margins[0] == pytest.approx(margins[1], abs=1e-6)
    assert margins[0] < 45


def test_missing_run_fails(tmp_path, monkeypatch):
    make_folder(tmp_path)
    os.remove(tmp_path / "loop_lower_1_i.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 1


def test_garbled_run_fails(tmp_path, monkeypatch):
    make_folder(tmp_path)
    with open(tmp_path / "loop_hold_1_v.txt", "a") as handle:
        handle.write("1e9 nan nan 1e9 0 0 1e9 0 0 1e9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 1
    (tmp_path / "loop_hold_1_v.txt").write_text("not a number\n")
    assert loop_gain.main() == 1


def test_follower_margin_is_its_own(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    weak_amplifier = two_pole(FREQUENCY, 10e6, 4e6)
    v_j, v_fb, i_return, i_forward, _ = injections(FREQUENCY, weak_amplifier, 2e-12, 0.2e-12, 0.4e-12)
    write_run(tmp_path, "loop_follower_1_v.txt", [v_j, v_fb])
    write_run(tmp_path, "loop_follower_1_i.txt", [i_return, i_forward])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["follower_margin_deg"]) < 45
    assert float(printed["booster_margin_deg"]) > 60
    assert float(printed["phase_margin_deg"]) > 60
    os.remove(tmp_path / "loop_follower_1_i.txt")
    assert loop_gain.main() == 1
