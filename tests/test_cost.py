import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import cost  # noqa: E402

START = 1_000_000.0


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (START + seconds, START + seconds))


def run_folder(root, seconds_from, seconds_to):
    touch(root / "run.log.cmd", seconds_from)
    touch(root / "run.log", seconds_to)


def whole_run(tmp_path, read_spans=((60, 180), (60, 660))):
    runs = tmp_path / "signoff"
    for index, (first, last) in enumerate(read_spans):
        run_folder(runs / "ticsa" / "spec" / "read" / f"c{index}", first, last)
    run_folder(runs / "ticsa" / "spec" / "pattern" / "tt", 60, 1260)
    run_folder(runs / "ticsa" / "faults" / "slip" / "run" / "spec" / "read" / "tt", 1300, 1420)
    run_folder(runs / "ticsa_bitcell" / "spec" / "hold" / "tt", 1440, 1470)
    run_folder(runs / "ticsa_slice" / "spec" / "offset" / "tt", 1500, 1530)
    (tmp_path / "start").write_text(f"{START}\n")
    return runs


@pytest.mark.parametrize("spans", [((60, 180), (60, 660)), ((60, 660), (60, 180))])
def test_costs_of_each_bench(tmp_path, spans):
    runs = whole_run(tmp_path, spans)
    rows = {bench: (count, minutes, longest) for bench, count, minutes, longest in cost.bench_costs(runs / "ticsa" / "spec")}
    assert rows["read"] == (2, pytest.approx(12.0), pytest.approx(10.0))
    assert rows["pattern"] == (1, pytest.approx(20.0), pytest.approx(20.0))


def test_phase_walls(tmp_path):
    runs = whole_run(tmp_path)
    walls = dict(cost.phases(runs, START))
    assert walls["build and unit tests"] == pytest.approx(1.0)
    assert walls["macro rows"] == pytest.approx(20.0)
    assert walls["macro faults"] == pytest.approx(2.0)
    assert walls["bitcell configuration"] == pytest.approx(0.5)
    assert walls["slice configuration"] == pytest.approx(0.5)
    assert walls["whole run"] == pytest.approx(25.5)


def test_table_counts_faults(tmp_path):
    runs = whole_run(tmp_path)
    text = cost.table(runs, START)
    assert "| read (fault slip) | 1 | 2.0 | 2.0 |" in text
    assert "| hold (ticsa_bitcell) | 1 | 0.5 | 0.5 |" in text
    assert "| all runs | | 35.0 | |" in text


def test_phases_out_of_order_fail(tmp_path):
    runs = whole_run(tmp_path)
    with pytest.raises(cost.CostError):
        cost.phases(runs, START + 100)


def test_missing_folder_fails(tmp_path):
    runs = whole_run(tmp_path)
    for path in sorted((runs / "ticsa_slice").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(cost.CostError):
        cost.table(runs, START)


def test_garbled_start_fails(tmp_path):
    runs = whole_run(tmp_path)
    (tmp_path / "start").write_text("yesterday\n")
    assert cost.main([str(runs), str(tmp_path / "start")]) == 1
    (tmp_path / "start").write_text(f"{START}\n")
    assert cost.main([str(runs), str(tmp_path / "start")]) == 0
