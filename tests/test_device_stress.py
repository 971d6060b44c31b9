# ---------------------------------------------------------------------------
# test_device_stress.py - device spans and well bias from saved waveforms
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, SCRIPTS

import device_stress

POINTS   = 12
VDD_V    = 3.0
MIDDLE_V = 1.5

# every net that a device of the small cells touches, as the deck saves it
NETS = ("vdd", "vss", "vin", "vout", "vcm",
        "xdut.bot", "xdut.x", "xdut.phi1", "xdut.phi1b", "xdut.phi2", "xdut.phi2b",
        "xdut.xswitch.g", "xdut.xswitch.gb", "xdut.xswitch.well", "xdut.xswitch.a2",
        "xdut.xhold.park")


def waves():
    vectors = {"time": numpy.linspace(0.0, 11e-9, POINTS)}
    for net in NETS:
        vectors[net] = numpy.full(POINTS, MIDDLE_V)
    vectors["vdd"][:] = VDD_V
    vectors["vss"][:] = 0.0
    return vectors


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    lines = ["Title: stress test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {POINTS}",
             "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{k}\t{name if name == 'time' else f'v({name})'}\t{kind}")
    table = numpy.column_stack([vectors[name] for name in names])
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        for row, values in enumerate(table):
            lines.append(f" {row}\t{values[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in values[1:]]
        path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path):
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "stress_run.sp", tmp_path / "run.sp")
    return tmp_path


def run(folder, vectors, capsys, binary=True):
    if vectors is not None:
        write_raw(folder / "stress.raw", vectors, binary)
    status = device_stress.main({"SIGNOFF_DIR": str(folder)})
    out = capsys.readouterr()
    figures = {}
    notes = []
    for line in out.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            notes.append(line)
    return status, figures, notes, out.err


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_terminals_map_to_saved_nets(folder):
    subckts, top = device_stress.read_design(folder)
    devices, instances = device_stress.find_devices(subckts, top, ("switch_boot", "hold"))
    byname = {device.name: device for device in devices}
    assert byname["xdut.xswitch.xs1"].terminals == {
        "d": "vin", "g": "xdut.xswitch.g", "s": "xdut.bot", "b": "xdut.xswitch.well"}
    assert byname["xdut.xswitch.xiso"].terminals == {
        "isosub": "xdut.xswitch.well", "nwell": "vdd", "bn": "vss"}
    assert byname["xdut.xswitch.xbi"].terminals["g"] == "xdut.xswitch.gb"
    assert byname["xdut.xhold.xs5n"].terminals["b"] == "0"
    assert byname["xdut.xhold.xrpd"].terminals == {"1": "xdut.xhold.park", "2": "vss", "bulk": "vss"}
    assert "xdut.xswitch.xwg" not in byname
    assert not any(name.startswith("xdut.xamp") for name in byname)
    assert [i.path for i in instances["hold"]] == [("xdut", "xhold")]


def test_plate_and_rails(folder):
    subckts, top = device_stress.read_design(folder)
    _, instances = device_stress.find_devices(subckts, top, ("switch_boot", "hold"))
    assert device_stress.plate_nets(instances) == ("xdut.x", "vdd", "vss")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_known_span(folder, capsys):
    vectors = waves()
    vectors["xdut.xswitch.g"][4] = 6.0
    status, figures, notes, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["max_device_v"] == pytest.approx(4.5, abs=1e-4)
    assert "xdut.xswitch.xs1" in notes[0] and "g to" in notes[0]


def test_span_is_taken_at_one_time(folder, capsys):
    # the gate is high and the well low at different times: no span of 4 V
    vectors = waves()
    vectors["xdut.xswitch.g"][3] = 4.0
    vectors["xdut.xswitch.well"][6] = 0.0
    status, figures, _, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["max_device_v"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("gate, phase, device, worst", [
    (6.0, 5.5, "xdut.xswitch.xs1", 4.5),
    (5.0, 6.5, "xdut.xhold.xs3p", 5.0),
])
def test_worst_in_both_orders(folder, capsys, gate, phase, device, worst):
    vectors = waves()
    vectors["xdut.xswitch.g"][4] = gate
    vectors["xdut.phi2b"][7] = phase
    status, figures, notes, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["max_device_v"] == pytest.approx(worst, abs=1e-4)
    assert f" {device} " in notes[0]


def test_ascii_raw_reads_alike(folder, capsys):
    vectors = waves()
    vectors["xdut.xswitch.g"][4] = 6.0
    _, binary, _, _ = run(folder, vectors, capsys, binary=True)
    _, text, _, _ = run(folder, vectors, capsys, binary=False)
    assert binary == text


@pytest.mark.parametrize("well, vin, expected, label", [
    (1.75, 1.6, 0.25, "well to s of xdut.xswitch.xs1"),
    (1.75, 1.4, 0.35, "well to d of xdut.xswitch.xs1"),
])
def test_well_forward_bias(folder, capsys, well, vin, expected, label):
    vectors = waves()
    vectors["xdut.xswitch.well"][7] = well
    vectors["vin"][7] = vin
    status, figures, notes, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["well_forward_v"] == pytest.approx(expected, abs=1e-4)
    assert any(label in note for note in notes)


def test_bias_after_the_supply_settles(folder, capsys):
    # the ring supply ramps over the first four points
    vectors = waves()
    vectors["vdd"][:4] = [2.0, 2.5, 2.8, 2.9]
    vectors["xdut.xswitch.well"][:] = 1.0
    vectors["xdut.xswitch.well"][2] = 1.7
    vectors["xdut.xswitch.well"][9] = 1.6
    status, figures, notes, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["well_forward_v"] == pytest.approx(0.2, abs=1e-4)
    assert any("at 0.0020 us" in note for note in notes)
    assert any(note.startswith("after the supply has settled 0.1000 V") for note in notes)


def test_well_ring_forward_bias(folder, capsys):
    vectors = waves()
    vectors["xdut.xswitch.well"][:] = 0.5
    vectors["vdd"][5] = 0.3
    status, figures, notes, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["well_forward_v"] == pytest.approx(0.2, abs=1e-4)
    assert any("well to NWell" in note for note in notes)


def test_reverse_bias_reads_zero(folder, capsys):
    vectors = waves()
    vectors["xdut.xswitch.well"][:] = 1.0
    status, figures, _, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["well_forward_v"] == 0.0


@pytest.mark.parametrize("above, below, expected", [(3.05, -0.08, 0.08), (3.12, -0.02, 0.12)])
def test_top_plate_excursion(folder, capsys, above, below, expected):
    vectors = waves()
    vectors["xdut.x"][8] = above
    vectors["xdut.x"][9] = below
    status, figures, _, _ = run(folder, vectors, capsys)
    assert status == 0
    assert figures["x_excursion_v"] == pytest.approx(expected, abs=1e-4)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def check_fails(folder, vectors, capsys, words, binary=True):
    status, figures, _, err = run(folder, vectors, capsys, binary)
    assert status == 1
    assert figures == {}
    assert words in err


@pytest.mark.parametrize("device", ["xs3p", "xiso", "xbl2"])
def test_missing_device_fails(folder, capsys, device):
    cells = folder / "cells.spice"
    lines = cells.read_text().splitlines()
    cells.write_text("\n".join(l for l in lines if not l.startswith(device + " ")) + "\n")
    check_fails(folder, waves(), capsys, f"lacks {device}")


def test_missing_waveform_fails(folder, capsys):
    vectors = waves()
    del vectors["xdut.xswitch.well"]
    check_fails(folder, vectors, capsys, "no waveform of net xdut.xswitch.well")


def test_missing_raw_fails(folder, capsys):
    check_fails(folder, None, capsys, "cannot read")


def test_missing_netlist_fails(folder, capsys):
    (folder / "cells.spice").unlink()
    check_fails(folder, waves(), capsys, "cannot read")


def test_unknown_device_in_cell_fails(folder, capsys):
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("xs2    x     phi1   vcm   vss  sg13_hv_nmos",
                                               "xs2    x     phi1   vcm   vss  nokit_nmos"))
    check_fails(folder, waves(), capsys, "nokit_nmos")


def test_plain_element_in_cell_fails(folder, capsys):
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace(".ends hold", "r9 x bot 1k\n.ends hold"))
    check_fails(folder, waves(), capsys, "not a kit device instance")


def test_truncated_raw_fails(folder, capsys):
    write_raw(folder / "stress.raw", waves())
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data[:-8])
    check_fails(folder, None, capsys, "bytes of data")


def test_raw_without_data_fails(folder, capsys):
    (folder / "stress.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\n")
    check_fails(folder, None, capsys, "no data section")


def test_non_finite_value_fails(folder, capsys):
    vectors = waves()
    vectors["xdut.bot"][3] = numpy.nan
    check_fails(folder, vectors, capsys, "non-finite")


def test_garbled_ascii_fails(folder, capsys):
    write_raw(folder / "stress.raw", waves(), binary=False)
    text = (folder / "stress.raw").read_text().replace("1.500000000000e+00", "1.5x", 1)
    (folder / "stress.raw").write_text(text)
    check_fails(folder, None, capsys, "unreadable values")


def test_unset_folder_fails(capsys):
    assert device_stress.main({}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_script_exit_status(folder):
    write_raw(folder / "stress.raw", waves())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPTS / "device_stress.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert "max_device_v = 3.0000" in done.stdout
    (folder / "stress.raw").unlink()
    done = subprocess.run([sys.executable, str(SCRIPTS / "device_stress.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout
