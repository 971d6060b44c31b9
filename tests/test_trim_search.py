# ---------------------------------------------------------------------------
# test_trim_search.py - trim search logic, driver and script
# ---------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conftest import CASES, ROOT, SCRIPTS, kit_ngspice

import ngspice_shared
import trim_fit
import trim_search
from ngspice_shared import NgspiceError, Session
from trim_search import MeasurementError

STEP_MV      = -0.42
CURVATURE_MV = 0.002


def planted(offset_mv, step_mv=STEP_MV, curvature_mv=CURVATURE_MV,
            supply_mv=0.0, thermal_mv=0.0):
    """Held error in mV of a stand-in macro."""
    def error(code, vdd=3.3, temp=27.0):
        x = code - 16
        return (offset_mv + step_mv * x + curvature_mv * x * x
                + supply_mv * (vdd - 3.3) + thermal_mv * (temp - 27.0))
    return error


class Recorder:
    """A measure function that keeps the transients it was asked for."""

    def __init__(self, error):
        self.error = error
        self.calls = []

    def __call__(self, codes):
        self.calls.append(list(codes))
        return {c: self.error(c) for c in codes}


def table(values):
    def error(code):
        return values[code]
    return Recorder(error)


def best_of_all(error):
    return min(range(32), key=lambda c: abs(error(c)))


# ---------------------------------------------------------------------------
# Search logic
# ---------------------------------------------------------------------------

def test_planted_offset_gives_hand_computed_code():
    # 2.1 mV at code 16 and -0.42 mV a code put the zero at code 21.
    measure = Recorder(planted(2.1))
    found = trim_fit.search(measure)
    assert found.code == 21
    assert found.error_mv == pytest.approx(0.05, abs=1e-9)
    assert measure.calls[0] == [8, 24]
    assert measure.calls[1] == [21]
    assert not found.neighbours
    assert len(measure.calls) == 2


@pytest.mark.parametrize("offset_mv", [-5.9, -4.1, -2.0, -0.63, -0.2, 0.0,
                                       0.11, 0.37, 1.05, 2.9, 4.4, 6.3])
def test_planted_offset_gives_best_code(offset_mv):
    error = planted(offset_mv)
    found = trim_fit.search(Recorder(error))
    assert found.code == best_of_all(error)
    assert abs(found.error_mv) == pytest.approx(abs(error(found.code)))


def test_planted_offset_sweep_never_misses():
    for offset_mv in numpy.linspace(-6.5, 6.5, 521):
        error = planted(offset_mv)
        measure = Recorder(error)
        found = trim_fit.search(measure)
        assert found.code == best_of_all(error), offset_mv
        assert len(measure.calls) <= 3


@pytest.mark.parametrize("offset_mv", [-3.7, -1.3, 0.21, 0.8, 2.55, 5.0])
def test_codes_in_either_order_give_same_code(offset_mv):
    error = planted(offset_mv)
    forward = Recorder(error)
    backward = Recorder(error)
    first = trim_fit.search(forward, first_codes=(8, 24))
    second = trim_fit.search(backward, first_codes=(24, 8))
    assert backward.calls[0] == [24, 8]
    assert first.code == second.code
    assert first.predicted == second.predicted
    assert first.line.slope == second.line.slope
    assert first.line.intercept == second.line.intercept
    assert sorted(first.errors) == sorted(second.errors)


def test_neighbours_skipped_at_or_below_threshold():
    for residual in (0.14, 0.15, -0.15):
        # The line through 8 and 24 crosses zero at code 18.
        measure = table({8: 4.2, 24: -2.52, 18: residual, 17: 9.0, 19: 9.0})
        found = trim_fit.search(measure)
        assert measure.calls == [[8, 24], [18]], residual
        assert not found.neighbours
        assert found.code == 18


def test_neighbours_tried_above_threshold():
    measure = table({8: 4.2, 24: -2.52, 18: 0.16, 17: 0.58, 19: -0.26})
    found = trim_fit.search(measure)
    assert measure.calls == [[8, 24], [18], [17, 19]]
    assert found.neighbours
    assert found.code == 18


def test_better_neighbour_is_kept():
    measure = table({8: 4.2, 24: -2.52, 18: 0.30, 17: 0.72, 19: -0.05})
    found = trim_fit.search(measure)
    assert found.code == 19
    assert found.error_mv == -0.05
    assert found.predicted == 18


def test_threshold_is_an_option():
    measure = table({8: 4.2, 24: -2.52, 18: 0.14, 17: 0.56, 19: -0.28})
    found = trim_fit.search(measure, threshold_mv=0.1)
    assert measure.calls[-1] == [17, 19]
    assert found.code == 18


def test_prediction_clipped_to_code_range():
    measure = Recorder(planted(9.0, curvature_mv=0.0))
    found = trim_fit.search(measure)
    assert found.predicted == 31
    assert measure.calls == [[8, 24], [31], [30]]
    assert found.code == 31


def test_predicted_code_already_measured_is_not_repeated():
    measure = Recorder(planted(-3.36, curvature_mv=0.0))
    found = trim_fit.search(measure)
    assert found.predicted == 8
    assert measure.calls == [[8, 24]]
    assert found.code == 8


def test_flat_error_fails():
    with pytest.raises(trim_fit.SearchError, match="does not move"):
        trim_fit.search(Recorder(lambda code: 1.0))


@pytest.mark.parametrize("codes", [(8, 8), (8,), (8, 24, 16), (-1, 24), (8, 32)])
def test_bad_first_codes_fail(codes):
    with pytest.raises(trim_fit.SearchError):
        trim_fit.search(Recorder(planted(1.0)), first_codes=codes)


@pytest.mark.parametrize("garble", ["nan", "missing", "extra"])
def test_garbled_measure_fails_search(garble):
    def measure(codes):
        result = {c: planted(1.0)(c) for c in codes}
        if garble == "nan":
            result[codes[0]] = math.nan
        elif garble == "missing":
            del result[codes[0]]
        else:
            result[5] = 0.0
        return result
    with pytest.raises(trim_fit.SearchError):
        trim_fit.search(measure)


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

GOOD = ["r1_s0_held          =  -3.21e+00",
        "trim_record r1 0 -3.21 0.0001 8 3.3 1.65 done",
        "trim_record r1 1 3.51 -2E-05 24 3.3 1.65 done"]


def test_records_read():
    rows = trim_search.parse_records(GOOD, "trim_record", "r1", 2, 5)
    assert rows == [[-3.21, 0.0001, 8, 3.3, 1.65], [3.51, -2e-05, 24, 3.3, 1.65]]


@pytest.mark.parametrize("lines, reason", [
    (GOOD[:2], "no trim_record line"),
    (GOOD + [GOOD[2]], "repeats"),
    ([GOOD[1], "trim_record r1 1 abc 0 24 3.3 1.65 done"], "not a number"),
    ([GOOD[1], "trim_record r1 1 nan 0 24 3.3 1.65 done"], "value is nan"),
    ([GOOD[1], "trim_record r1 1 inf 0 24 3.3 1.65 done"], "value is inf"),
    ([GOOD[1], "trim_record r1 1  0 24 3.3 1.65 done"], "holds 4 values"),
    ([GOOD[1], "trim_record r1 1 3.5 0 24 3.3 1.65 7 done"], "holds 6 values"),
    ([GOOD[1], "trim_record r2 1 3.5 0 24 3.3 1.65 done"], "does not belong"),
    ([GOOD[1], "trim_record r1 2 3.5 0 24 3.3 1.65 done"], "out of range"),
    ([GOOD[1], "trim_record r1 x 3.5 0 24 3.3 1.65 done"], "no index"),
])
def test_garbled_records_fail(lines, reason):
    with pytest.raises(MeasurementError, match=reason):
        trim_search.parse_records(lines, "trim_record", "r1", 2, 5)


@pytest.mark.parametrize("cut", [
    "trim_record r1 1 3.51 -2E-05 24 3.3 1.6",
    "trim_record r1 1 3.51 -2E-05 24 3.3 1.65 d",
    "trim_record r1 1 3.51 -2E-05 24 3.3",
    "trim_record r1 1",
    "trim_record r1",
    "trim_record",
])
def test_cut_record_fails_as_cut(cut):
    with pytest.raises(MeasurementError, match="cut short"):
        trim_search.parse_records([GOOD[1], cut], "trim_record", "r1", 2, 5)


def test_record_cut_at_every_place_fails():
    whole = GOOD[2]
    for length in range(len("trim_record") + 1, len(whole)):
        with pytest.raises(MeasurementError):
            trim_search.parse_records([GOOD[1], whole[:length]], "trim_record", "r1", 2, 5)


@pytest.mark.parametrize("line", [
    "Error: RHS \" r1_s0_held\" invalid",
    "meas tran r1_s0_held find r1_error at=2901n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "tran simulation(s) aborted",
    "Error on line 12 or its substitute:",
    "Warning from checkvalid: vector r1_error is not available or has zero length.",
    "Error: &r1_s0_held: no such variable.",
])
def test_error_lines_are_fatal(line):
    with pytest.raises(NgspiceError):
        ngspice_shared.check_lines(["No. of Data Rows : 3047", line], "tran")


def test_ordinary_lines_pass():
    ngspice_shared.check_lines(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                                "Using SPARSE 1.3 as Direct Linear Solver",
                                "r1_s0_held          =  -3.210000e+00",
                                "Reset re-loads circuit dolhold trim search",
                                "Warning: vsplit: no DC value, transient time 0 value used"],
                               "tran")


def test_deck_holds_harness_and_code_sources(tmp_path):
    deck = trim_search.build_deck(Path("/h.spice"), Path("/c.spice"),
                                  ".subckt dolhold a\n.ends dolhold\n", 1e-5, 3)
    assert deck.splitlines()[0] == "dolhold trim search"
    assert ".option method=gear reltol=1e-05" in deck
    assert "vcmsrc  vcmsrc 0     {vdd/2}" in deck
    assert "iref    vref   iref  dc 10u" in deck
    assert "xdut vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss dolhold" in deck
    assert "pwl(0 {vdd*trim4_seg0} 2950n {vdd*trim4_seg0} 2952n {vdd*trim4_seg1}" in deck
    assert ".param trim4_seg2=1" in deck and ".param trim0_seg2=0" in deck
    assert deck.rstrip().endswith(".end")


def test_sample_instants():
    assert trim_search.sample_time(0, 3) == pytest.approx(2.901e-6)
    assert trim_search.sample_time(1, 3) == pytest.approx(5.901e-6)
    assert trim_search.stop_time(2, 3) == pytest.approx(5.910e-6)


# ---------------------------------------------------------------------------
# Script on a stand-in for libngspice
# ---------------------------------------------------------------------------

class FakeLibrary:
    """Answers the bench's commands from a planted held error."""

    def __init__(self, error, fault=None):
        self.error = error
        self.fault = fault
        self.params = {}
        self.temp = None
        self.stop = None
        self.running = False
        self.transients = 0
        self.commands = []

    def ngSpice_Init(self, printer, status, exit_request, data, init_data,
                     thread, user):
        self.printer = printer
        self.exit_request = exit_request
        self.thread = thread
        self.say("** ngspice-45 shared library")
        return 0

    def say(self, text, stream="stdout"):
        self.printer(f"{stream} {text}".encode(), 0, None)

    def replay(self, name):
        for line in (CASES / name).read_text().splitlines():
            self.say(line, "stderr")

    def ngSpice_running(self):
        return self.running

    def ngSpice_Command(self, raw):
        text = raw.decode()
        self.commands.append(text)
        if text == "bg_halt":
            self.running = False
            self.say("tran simulation interrupted", "stderr")
        elif text.startswith("source ") and self.fault == "model":
            self.replay("trim_unknown_model.log")
        elif text.startswith("alterparam "):
            name, value = text.split(None, 1)[1].split("=")
            self.params[name] = float(value)
        elif text.startswith("option temp="):
            self.temp = float(text.split("=")[1])
        elif text == "reset" and self.fault == "status":
            return 1
        elif text.startswith("bg_tran "):
            return self.transient(text.split()[2])
        elif text.startswith('echo "trim_record'):
            self.record(text)
        elif text.startswith('echo "trim_end'):
            tag = text.split()[2]
            self.say(f"trim_end {tag} 0 {self.stop:g} done")
        return 0

    def transient(self, stop):
        self.transients += 1
        assert stop.endswith("n")
        self.stop = float(stop[:-1]) * 1e-9
        temp = 27.0 if self.fault == "temperature" and self.transients > 1 else self.temp
        self.say(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        if self.fault == "timestep" or (self.fault == "timestep_once" and self.transients == 1):
            self.replay("trim_timestep.log")
        elif self.fault == "exit":
            self.exit_request(1, False, False, 0, None)
        elif self.fault == "error":
            self.say("Error: unknown subckt: xdut.xhold", "stderr")
        elif self.fault == "hang":
            self.running = True
            return 0
        self.say("No. of Data Rows : 3047")
        self.thread(True, 0, None)
        return 0

    def record(self, text):
        fields = text.split('"')[1].split()
        tag, segment = fields[1], int(fields[2])
        code = sum(int(self.params[f"trim{b}_seg{segment}"]) << b for b in (4, 3, 2, 1, 0))
        vdd = self.params["vdd"]
        values = [f"{self.error(code, vdd, self.temp):.6g}", "1E-05", f"{code:g}",
                  f"{vdd:g}", f"{vdd / 2:g}"]
        first = tag == "r1" and segment == 0
        if first and self.fault == "missing":
            return
        if first and self.fault == "text":
            values[0] = "r1_s0_held"
        if first and self.fault == "nan":
            values[0] = "nan"
        if first and self.fault == "pins":
            values[2] = f"{code ^ 1:g}"
        if vdd != 3.3 and self.fault == "supply":
            values[3] = "3.3"
        if first and self.fault == "cut":
            self.say(" ".join(["trim_record", tag, str(segment)] + values)[:-3])
            return
        self.say(" ".join(["trim_record", tag, str(segment)] + values + ["done"]))


def run_script(tmp_path, fake_kit, library, extra=()):
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_hot\n.lib {fake_kit / 'models' / 'cornerMOShv.lib'} mos_ss\n"
                      ".option seed=1 method=gear reltol=1e-4\n.temp 125\n.param vdd=2.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench trim\n")
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "ss_hot",
                   "SIGNOFF_VDD": "2.7", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": "1",
                   "SIGNOFF_PROCESS": "ss"}
    argv = ["--macro", str(CASES / "stub_dolhold.spice"), *extra]
    return trim_search.main(argv, environment,
                            lambda **kw: Session(library=library, **kw))


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def test_script_prints_three_figures(tmp_path, fake_kit, capsys):
    error = planted(2.1, supply_mv=0.4, thermal_mv=0.002)
    library = FakeLibrary(error)
    assert run_script(tmp_path, fake_kit, library) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == [
        f"error_before_mv = {abs(error(16, 2.7, 125)):.4f}",
        f"error_after_mv = {abs(error(21, 2.7, 125)):.4f}",
        "trim_code = 21"]
    assert figure_lines(out.err) == []
    assert library.transients == 3
    assert "option temp=27" in library.commands
    assert "option temp=125" in library.commands
    assert "alterparam vdd=2.7" in library.commands
    assert "bg_tran 2n 5910n uic" in library.commands


def test_script_measures_named_conditions(tmp_path, fake_kit, capsys):
    error = planted(2.1, supply_mv=0.4, thermal_mv=0.01)
    library = FakeLibrary(error)
    assert run_script(tmp_path, fake_kit, library,
                      ["--measure-at", "hot:3.6:125,cold:2.7:-40"]) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == [
        f"error_before_hot_mv = {abs(error(16, 3.6, 125)):.4f}",
        f"error_after_hot_mv = {abs(error(21, 3.6, 125)):.4f}",
        f"error_before_cold_mv = {abs(error(16, 2.7, -40)):.4f}",
        f"error_after_cold_mv = {abs(error(21, 2.7, -40)):.4f}",
        "trim_code = 21"]
    assert library.transients == 4
    assert "option temp=-40" in library.commands
    assert "alterparam vdd=3.6" in library.commands


@pytest.mark.parametrize("text", ["hot:3.6", "hot:3.6:x", "Hot:3.6:125", "hot:0:125",
                                  "hot:3.6:125,hot:2.7:-40", "hot:nan:125"])
def test_garbled_conditions_fail(text):
    with pytest.raises(SystemExit):
        trim_search.arguments(["--measure-at", text])


def test_script_orders_first_codes_either_way(tmp_path, fake_kit, capsys):
    printed = []
    for codes in ("8,24", "24,8"):
        assert run_script(tmp_path, fake_kit, FakeLibrary(planted(-1.7)),
                          ["--codes", codes]) == 0
        printed.append(capsys.readouterr().out)
    assert printed[0] == printed[1]
    assert printed[0].splitlines()[-1] == "trim_code = 12"


def test_operating_point_start_is_an_option(tmp_path, fake_kit, capsys):
    library = FakeLibrary(planted(1.0))
    assert run_script(tmp_path, fake_kit, library, ["--operating-point"]) == 0
    transients = [c for c in library.commands if c.startswith("bg_tran")]
    assert transients and not any(c.endswith("uic") for c in transients)


def test_reltol_is_an_option(tmp_path, fake_kit, capsys):
    assert run_script(tmp_path, fake_kit, FakeLibrary(planted(1.0)),
                      ["--reltol", "1e-6"]) == 0
    deck = (tmp_path / "run" / "trim_search.sp").read_text()
    assert ".option method=gear reltol=1e-06" in deck


@pytest.mark.parametrize("fault, reason", [
    ("missing", "no trim_record line"),
    ("text", "not a number"),
    ("nan", "value is nan"),
    ("cut", "cut short"),
    ("pins", "trim pins read code"),
    ("supply", "VDD is 3.3 V"),
    ("temperature", "analysis temperatures"),
    ("timestep", "Timestep too small"),
    ("error", "unknown subckt"),
    ("model", "Error on line 12"),
    ("exit", "exited with status 1"),
    ("status", "returned 1"),
])
def test_failed_run_exits_non_zero(tmp_path, fake_kit, capsys, fault, reason):
    assert run_script(tmp_path, fake_kit, FakeLibrary(planted(1.0), fault)) == 1
    out = capsys.readouterr()
    assert figure_lines(out.out) == []
    assert len(out.err.splitlines()) == 1
    assert reason in out.err


def test_timestep_failure_is_repeated_once_at_a_tenth_of_reltol(tmp_path, fake_kit, capsys):
    library = FakeLibrary(planted(1.0), "timestep_once")
    assert run_script(tmp_path, fake_kit, library, ["--reltol", "1e-4"]) == 0
    out = capsys.readouterr()
    assert figure_lines(out.out)
    tightened = library.commands.index("option reltol=1e-05")
    restored = library.commands.index("option reltol=0.0001")
    first, second = [i for i, c in enumerate(library.commands) if c.startswith("bg_tran ")][:2]
    assert first < tightened < second < restored
    log = (tmp_path / "run" / "trim_search.log").read_text()
    assert "r1: " in log and "repeated at reltol 1e-05" in log


def test_timestep_failure_on_the_repeat_fails(tmp_path, fake_kit, capsys):
    library = FakeLibrary(planted(1.0), "timestep")
    assert run_script(tmp_path, fake_kit, library, ["--reltol", "1e-4"]) == 1
    out = capsys.readouterr()
    assert "Timestep too small" in out.err
    assert library.transients == 2
    assert "option reltol=0.0001" in library.commands


def test_time_out_exits_non_zero(tmp_path, fake_kit, capsys):
    library = FakeLibrary(planted(1.0), "hang")
    assert run_script(tmp_path, fake_kit, library, ["--timeout", "0.2"]) == 1
    out = capsys.readouterr()
    assert "no result within 0.2 s" in out.err
    assert "bg_halt" in library.commands
    assert out.out == ""


def test_missing_environment_fails(tmp_path, fake_kit, capsys):
    assert trim_search.main(["--macro", str(CASES / "stub_dolhold.spice")], {},
                            lambda **kw: pytest.fail("no session expected")) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Real ngspice on the stand-in macro
# ---------------------------------------------------------------------------

def have_ngspice():
    try:
        ngspice_shared.find_library()
    except NgspiceError:
        return False
    return (kit_ngspice() / "models" / "cornerMOShv.lib").is_file()


def needs_ngspice(test):
    # a missing simulator or kit fails these tests; it never skips them
    return test


def test_ngspice_and_kit_are_installed():
    assert have_ngspice(), "libngspice or the IHP kit under PDK_ROOT is missing"

PROBE = """
import json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
import trim_search
from ngspice_shared import Session
deck, folder, osdi = Path(sys.argv[2]), sys.argv[3], sys.argv[4].split(",")
cycles, steps = int(sys.argv[5]), json.loads(sys.argv[6])
bench = trim_search.HeldErrorBench(Session(workdir=folder), deck, cycles, "2n", 120)
bench.start([Path(p) for p in osdi])
print(json.dumps([bench.measure(codes, vdd, temp) for codes, vdd, temp in steps]))
"""


def real_header(folder, seed, vdd=2.7, temp=-40):
    models = kit_ngspice() / "models"
    header = folder / f"header{seed}.spice"
    header.write_text(f".lib {models / 'cornerMOShv.lib'} mos_tt_mismatch\n"
                      f".lib {models / 'cornerRES.lib'} res_typ\n"
                      f".option seed={seed} method=gear reltol=1e-4\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    return header


def probe(tmp_path, deck, steps, cycles=2):
    osdi = ",".join(str(kit_ngspice() / "osdi" / n) for n in trim_search.OSDI_FILES)
    folder = tmp_path / "probe"
    folder.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, "-c", PROBE, str(SCRIPTS), str(deck),
                             str(folder), osdi, str(cycles), json.dumps(steps)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return [{int(k): v for k, v in step.items()} for step in json.loads(result.stdout)]


def stub_deck(tmp_path, seed):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench trim\n")
    deck = tmp_path / f"deck{seed}.sp"
    deck.write_text(trim_search.build_deck(real_header(tmp_path, seed), netlist,
                                           (CASES / "stub_dolhold.spice").read_text(),
                                           1e-5, 2))
    return deck


@needs_ngspice
def test_sample_kept_across_supply_and_temperature(tmp_path):
    steps = [[[16, 20], 3.3, 27], [[16, 20], 2.7, 125], [[16, 20], 3.3, 27]]
    first, corner, again = probe(tmp_path, stub_deck(tmp_path, 1), steps)
    assert again == first
    assert corner[16] != first[16]


@needs_ngspice
def test_new_process_same_seed_same_sample(tmp_path):
    steps = [[[16], 3.3, 27]]
    one = probe(tmp_path, stub_deck(tmp_path, 1), steps)
    same = probe(tmp_path, stub_deck(tmp_path, 1), steps)
    other = probe(tmp_path, stub_deck(tmp_path, 2), steps)
    assert same == one
    assert other[0][16] != pytest.approx(one[0][16], abs=1e-4)


@needs_ngspice
def test_script_on_stub_macro(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench trim\n")
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(real_header(tmp_path, 3)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD="2.7", SIGNOFF_TEMP="-40", SIGNOFF_SEED="3")
    result = subprocess.run([sys.executable, str(SCRIPTS / "trim_search.py"),
                             "--macro", str(CASES / "stub_dolhold.spice")],
                            capture_output=True, text=True, timeout=120,
                            cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "error_before_mv", "error_after_mv", "trim_code"]
    code = int(lines[2].split(" = ")[1])

    # The code kept beats its neighbours in a later process of the same sample.
    around = [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]
    trim_point = probe(tmp_path, folder / "trim_search.sp", [[around, 3.3, 27]], 3)[0]
    assert min(around, key=lambda c: abs(trim_point[c])) == code
    corner = probe(tmp_path, folder / "trim_search.sp", [[[16, code], 2.7, -40]], 3)[0]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(abs(corner[16]), abs=1e-4)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(abs(corner[code]), abs=1e-4)
