# ----------------------------------------------------------------------------
# test_run_cost.py  CPU time of the benches from run folders
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import run_cost  # noqa: E402

START = 1_800_000_000.0


def make_run(spec, bench, name, seconds):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    for file, offset in (("run.log.cmd", 0.0), ("run.sp", -1.0), ("run.log", seconds)):
        path = folder / file
        path.write_text("x\n")
        os.utime(path, (START + offset, START + offset))
    return folder


def test_seconds_from_start_to_last_file(tmp_path):
    folder = make_run(tmp_path, "thd", "tt_sample_1", 42.5)
    assert run_cost.run_seconds(folder) == pytest.approx(42.5)


def test_corners_and_totals(tmp_path):
    make_run(tmp_path, "thd", "tt_sample_1", 40.0)
    make_run(tmp_path, "thd", "slow_sample_1", 100.0)
    make_run(tmp_path, "thd", "slow_sample_2", 140.0)
    make_run(tmp_path, "ac", "fast", 3.0)
    costs = run_cost.bench_costs(tmp_path)
    assert costs["thd"] == {"tt": [40.0], "slow": [100.0, 140.0]}
    rows = run_cost.table(costs, unit=10.0)
    bench, count, corners, means, longest, total, in_r = rows[0]
    assert (bench, count, corners) == ("thd", 3, "tt, slow")
    assert means == "40.0 s, 120.0 s"
    assert longest == 140.0
    assert total == pytest.approx(280.0)
    assert in_r == pytest.approx(28.0)
    assert rows[1][0] == "ac"


@pytest.mark.parametrize("first, second", [(5.0, 50.0), (50.0, 5.0)])
def test_longest_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "junction", "fast_temp_70_vdd_0.81_sample_1", first)
    make_run(tmp_path, "junction", "fast_temp_70_vdd_0.81_sample_2", second)
    rows = run_cost.table(run_cost.bench_costs(tmp_path), unit=1.0)
    assert rows[0][4] == 50.0
    assert rows[0][2] == "fast"


def test_command_bench(tmp_path):
    folder = tmp_path / "model" / "slow"
    (folder / "ac").mkdir(parents=True)
    for file, offset in (("command.log.cmd", 0.0), ("ac/run.log", 80.0), ("command.log", 90.0)):
        path = folder / file
        path.write_text("x\n")
        os.utime(path, (START + offset, START + offset))
    assert run_cost.bench_costs(tmp_path) == {"model": {"slow": [90.0]}}


def test_missing_start_fails(tmp_path):
    folder = make_run(tmp_path, "ac", "tt", 3.0)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(run_cost.CostError):
        run_cost.run_seconds(folder)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(run_cost.CostError):
        run_cost.bench_costs(tmp_path)
    with pytest.raises(run_cost.CostError):
        run_cost.bench_costs(tmp_path / "absent")
