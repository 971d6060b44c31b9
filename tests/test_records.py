# ---------------------------------------------------------------------------
# test_records.py - wrdata records of the post scripts
# ---------------------------------------------------------------------------
import numpy
import pytest

import records


class Broken(RuntimeError):
    pass


def write(path, rows):
    numpy.savetxt(path, rows)
    return path


def record(stop=1e-6, count=200):
    time = numpy.linspace(0.0, stop, count)
    return numpy.column_stack([time, 2 * time, -time])


def test_columns_come_back_in_order(tmp_path):
    data = records.read_columns(write(tmp_path / "r.txt", record()),
                                ("time", "a", "b"), 1e-6, Broken)
    assert data.shape == (200, 3)
    assert data[-1, 1] == pytest.approx(2e-6)
    assert data[-1, 2] == pytest.approx(-1e-6)


@pytest.mark.parametrize("rows, words", [
    (record()[:, :2], "columns, not time, a and b"),
    (record(count=50), "rows"),
    (record(stop=0.4e-6), "ends at"),
    (record()[::-1], "does not rise"),
])
def test_wrong_records_fail(tmp_path, rows, words):
    with pytest.raises(Broken, match=words):
        records.read_columns(write(tmp_path / "r.txt", rows), ("time", "a", "b"), 1e-6, Broken)


def test_garbled_and_missing_records_fail(tmp_path):
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(Broken, match="cannot read"):
        records.read_columns(garbled, ("time", "a", "b"), 1e-6, Broken)
    with pytest.raises(Broken, match="cannot read"):
        records.read_columns(tmp_path / "none.txt", ("time", "a", "b"), 1e-6, Broken)


def test_value_that_is_not_finite_fails(tmp_path):
    rows = record()
    rows[10, 1] = numpy.nan
    with pytest.raises(Broken, match="not finite"):
        records.read_columns(write(tmp_path / "r.txt", rows), ("time", "a", "b"), 1e-6, Broken)


def test_finished_run_gives_its_folder(tmp_path):
    (tmp_path / "run.log").write_text("tran done\nbench_end\n")
    environment = {"SIGNOFF_DIR": str(tmp_path)}
    assert records.finished_run(environment, "bench_end", Broken) == tmp_path


@pytest.mark.parametrize("log, words", [
    (None, "cannot read"),
    ("tran stopped\n", "no 'bench_end'"),
    ("bench_ended\n", "no 'bench_end'"),
])
def test_unfinished_run_fails(tmp_path, log, words):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(Broken, match=words):
        records.finished_run({"SIGNOFF_DIR": str(tmp_path)}, "bench_end", Broken)
    with pytest.raises(Broken, match="SIGNOFF_DIR"):
        records.finished_run({}, "bench_end", Broken)
