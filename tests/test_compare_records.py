# ----------------------------------------------------------------------------
# test_compare_records.py  known-answer tests of the record comparison
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import compare_records
from measure import MeasureError

START = 1.7e9


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_run(root, bench, corner, sample, text, seconds, log="post.log"):
    """One run folder as signoff leaves it, with its start and end times."""
    folder = Path(root) / "spec" / bench / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("No. of Data Rows : 2501\n")
    (folder / log).write_text(text)
    os.utime(folder / "run.log.cmd", (START, START))
    os.utime(folder / "run.log", (START + seconds, START + seconds))
    return folder


def write_record(root, values, seconds, bench="thd", figure="thd_db"):
    for corner, samples in values.items():
        for sample, value in enumerate(samples, 1):
            write_run(root, bench, corner, sample, f"{figure} = {value}\nvout_vpp = 0.2\n", seconds)


def run_script(*args):
    return subprocess.run([sys.executable, "scripts/compare_records.py", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


OLD = {"tt": [-44.80, -43.51, -44.10], "slow": [-43.05, -44.00, -43.70]}
NEW = {"tt": [-44.79, -43.52, -44.13], "slow": [-43.06, -44.00, -43.50]}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    write_record(tmp_path / "old", OLD, 46.0)
    write_record(tmp_path / "new", NEW, 12.0)
    old = compare_records.collect(tmp_path / "old", "thd", "thd_db")
    new = compare_records.collect(tmp_path / "new", "thd", "thd_db")
    rows = {row.corner: row for row in compare_records.compare(old, new, "max")}

    assert rows["tt"].samples == 3
    assert rows["tt"].largest_diff == pytest.approx(0.03, abs=1e-9)
    assert rows["tt"].worst_old == pytest.approx(-43.51)
    assert rows["tt"].worst_new == pytest.approx(-43.52)
    assert rows["slow"].largest_diff == pytest.approx(0.20, abs=1e-9)
    assert rows["slow"].cpu_old_s == pytest.approx(46.0, abs=0.01)
    assert rows["slow"].cpu_new_s == pytest.approx(12.0, abs=0.01)


def test_mean_cpu_time(tmp_path):
    for sample, seconds in enumerate([10.0, 20.0, 60.0], 1):
        write_run(tmp_path / "old", "thd", "tt", sample, "thd_db = -44\n", seconds)
        write_run(tmp_path / "new", "thd", "tt", sample, "thd_db = -44\n", seconds / 4)
    rows = compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                   compare_records.collect(tmp_path / "new", "thd", "thd_db"), "max")
    assert rows[0].cpu_old_s == pytest.approx(30.0, abs=0.01)
    assert rows[0].cpu_new_s == pytest.approx(7.5, abs=0.01)


# ----------------------------------------------------------------------------
# Worst of the samples, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, worst, expected", [
    ([-41.0, -43.0], [-41.2, -42.9], "max", (-41.0, -41.2)),
    ([-43.0, -41.0], [-42.9, -41.2], "max", (-41.0, -41.2)),
    ([53.2, 60.0], [53.5, 59.0], "min", (53.2, 53.5)),
    ([60.0, 53.2], [59.0, 53.5], "min", (53.2, 53.5)),
])
def test_worst_both_orders(tmp_path, old, new, worst, expected):
    write_record(tmp_path / "old", {"tt": old}, 5.0)
    write_record(tmp_path / "new", {"tt": new}, 5.0)
    rows = compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                   compare_records.collect(tmp_path / "new", "thd", "thd_db"), worst)
    assert (rows[0].worst_old, rows[0].worst_new) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(-44.0, -44.3), (-44.3, -44.0)])
def test_largest_difference_either_sign(tmp_path, first, second):
    write_record(tmp_path / "old", {"tt": [first, -43.0]}, 5.0)
    write_record(tmp_path / "new", {"tt": [second, -43.0]}, 5.0)
    rows = compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                   compare_records.collect(tmp_path / "new", "thd", "thd_db"), "max")
    assert rows[0].largest_diff == pytest.approx(0.3, abs=1e-9)


# ----------------------------------------------------------------------------
# Command line and criteria
# ----------------------------------------------------------------------------

def test_script_table_and_pass(tmp_path):
    write_record(tmp_path / "old", OLD, 46.0)
    write_record(tmp_path / "new", {"tt": NEW["tt"], "slow": OLD["slow"]}, 12.0)
    result = run_script("thd", "thd_db", tmp_path / "old", tmp_path / "new", "--worst", "max",
                        "--each", 0.1, "--worst-within", 0.05)
    assert result.returncode == 0, result.stderr
    assert "| tt | 3 | 0.0300 | -43.5100 | -43.5200 | 46.0 s | 12.0 s |" in result.stdout
    assert "miss" not in result.stdout


def test_script_reports_misses(tmp_path):
    write_record(tmp_path / "old", OLD, 46.0)
    write_record(tmp_path / "new", NEW, 12.0)
    result = run_script("thd", "thd_db", tmp_path / "old", tmp_path / "new", "--worst", "max",
                        "--each", 0.1, "--worst-within", 0.05)
    assert result.returncode == 1
    assert "miss: slow: a sample moved 0.2, more than 0.1" in result.stdout
    assert "worst moved" not in result.stdout


def test_script_worst_shift_miss(tmp_path):
    write_record(tmp_path / "old", {"tt": [-41.00, -44.0]}, 5.0)
    write_record(tmp_path / "new", {"tt": [-41.07, -44.0]}, 5.0)
    result = run_script("thd", "thd_db", tmp_path / "old", tmp_path / "new", "--worst", "max",
                        "--each", 0.1, "--worst-within", 0.05)
    assert result.returncode == 1
    assert "miss: tt: the worst moved 0.07, more than 0.05" in result.stdout


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------

def test_sample_count_mismatch_fails(tmp_path):
    write_record(tmp_path / "old", {"tt": [-44.0, -43.0, -42.0]}, 5.0)
    write_record(tmp_path / "new", {"tt": [-44.0, -43.0]}, 5.0)
    result = run_script("thd", "thd_db", tmp_path / "old", tmp_path / "new", "--worst", "max")
    assert result.returncode == 2
    assert "corner tt: 3 old and 2 new samples (old only [3], new only [])" in result.stderr
    assert result.stdout == ""


def test_missing_sample_fails(tmp_path):
    write_record(tmp_path / "old", {"tt": [-44.0, -43.0]}, 5.0)
    write_run(tmp_path / "new", "thd", "tt", 1, "thd_db = -44.0\n", 5.0)
    write_run(tmp_path / "new", "thd", "tt", 3, "thd_db = -43.0\n", 5.0)
    with pytest.raises(MeasureError, match=r"old only \[2\], new only \[3\]"):
        compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                compare_records.collect(tmp_path / "new", "thd", "thd_db"), "max")


def test_missing_corner_fails(tmp_path):
    write_record(tmp_path / "old", OLD, 5.0)
    write_record(tmp_path / "new", {"tt": NEW["tt"]}, 5.0)
    with pytest.raises(MeasureError, match="corners differ"):
        compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                compare_records.collect(tmp_path / "new", "thd", "thd_db"), "max")
    with pytest.raises(MeasureError, match="corner slow: no runs in the new record"):
        compare_records.compare(compare_records.collect(tmp_path / "old", "thd", "thd_db"),
                                compare_records.collect(tmp_path / "new", "thd", "thd_db"), "max",
                                ["tt", "slow"])


def test_run_without_figure_fails(tmp_path):
    write_record(tmp_path / "old", {"tt": [-44.0]}, 5.0)
    folder = write_run(tmp_path / "new", "thd", "tt", 1, "", 5.0)
    (folder / "run.log").write_text("error: reference current 1900 nA is above 1200 nA\n")
    with pytest.raises(MeasureError, match="no thd_db in post.log or run.log"):
        compare_records.collect(tmp_path / "new", "thd", "thd_db")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path / "new", "thd", "tt", 1, "thd_db = -44.1x\n", 5.0)
    with pytest.raises(MeasureError, match="thd_db is not a number"):
        compare_records.collect(tmp_path / "new", "thd", "thd_db")


def test_two_values_fail(tmp_path):
    folder = write_run(tmp_path / "new", "thd", "tt", 1, "thd_db = -44.1\n", 5.0)
    (folder / "run.log").write_text("thd_db = -43.0\n")
    with pytest.raises(MeasureError, match="2 different values"):
        compare_records.collect(tmp_path / "new", "thd", "thd_db")


def test_run_without_start_time_fails(tmp_path):
    folder = write_run(tmp_path / "new", "thd", "tt", 1, "thd_db = -44.1\n", 5.0)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(MeasureError, match="run.log.cmd: no such file"):
        compare_records.collect(tmp_path / "new", "thd", "thd_db")


def test_other_bench_not_taken(tmp_path):
    write_run(tmp_path / "new", "ripple", "tt", 1, "rej_db = 60\n", 5.0)
    result = run_script("thd", "thd_db", tmp_path / "new", tmp_path / "new", "--worst", "max")
    assert result.returncode == 2
    assert "no sample runs of bench thd" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run_script("thd", "thd_db", tmp_path / "old", tmp_path / "new", "--worst", "max")
    assert result.returncode == 2
    assert "old: no such folder" in result.stderr
