#==============================================================================
# test_margins_table.py    Tests of the per-cell margins table
#==============================================================================
"""tools/margins_table.py on made-up sample logs: the least margins and counts by corner, in
either sample order, and a missing or garbled figure, which must fail."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def log(healthy, short, double, extra=""):
    lines = ["note: not a figure = 3", "healthy_word = 255", "short_word = 0", "double_word = 0",
             "lo_offset_mv = 2.1", "lo_hysteresis_mv = 2.3", "hi_offset_mv = -1.4", "hi_hysteresis_mv = 2.7"]
    for k in range(8):
        lines += [f"cell{k}_healthy_mv = {healthy[k]}", f"cell{k}_short_mv = {short[k]}",
                  f"cell{k}_double_mv = {double[k]}"]
    return "\n".join(lines) + "\n" + extra


GOOD = ([30] * 8, [500] * 8, [20] * 8)
LOW = ([30, 30, 30, 12.5, 30, 30, 30, 30], [500] * 7 + [-1], [20, 20, 20, 20, 20, 7.25, 20, 20])


def make(tmp_path, logs):
    for (corner, sample), text in logs.items():
        folder = tmp_path / "spec" / "testmode_margins" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    (tmp_path / "spec" / "testmode_check" / "tt_sample_1").mkdir(parents=True)


def run(folder):
    return subprocess.run([sys.executable, "tools/margins_table.py", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("order", [("good", "low"), ("low", "good")])
def test_summary_picks_least_and_counts(tmp_path, order):
    by_name = {"good": log(*GOOD), "low": log(*LOW)}
    make(tmp_path, {("fast_hot", 1): log(*GOOD), ("tt", 1): by_name[order[0]],
                    ("tt", 2): by_name[order[1]], ("tt", 10): log(*GOOD)})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    low_sample = 1 if order[0] == "low" else 2
    assert lines[2] == (f"| tt | 3 | 12.50 ({low_sample}, 3) | -1.00 ({low_sample}, 7) "
                        f"| 7.25 ({low_sample}, 5) | 0 | 1 |")
    assert lines[3] == "| fast_hot | 1 | 30.00 (1, 0) | 500.00 (1, 0) | 20.00 (1, 0) | 0 | 0 |"
    # cell rows in corner and numeric sample order
    rows = [line for line in lines if line.startswith("| tt | ") and line.count("|") == 7]
    assert [row.split("|")[2].strip() for row in rows[::8]] == ["1", "2", "10"]
    assert "| tt | 1 | 2.100 | 2.300 | -1.400 | 2.700 | 255, 0, 0 |" in lines


def test_a_failing_healthy_cell_is_counted(tmp_path):
    healthy = [30] * 8
    healthy[0] = -0.5
    make(tmp_path, {("slow_cold", 3): log(healthy, *GOOD[1:])})
    lines = run(tmp_path).stdout.splitlines()
    assert lines[2] == "| slow_cold | 1 | -0.50 (3, 0) | 500.00 (3, 0) | 20.00 (3, 0) | 1 | 0 |"


def test_missing_or_garbled_fails(tmp_path):
    assert "no such folder" in run(tmp_path).stderr
    make(tmp_path, {("tt", 1): log(*GOOD).replace("cell6_double_mv = 20\n", "")})
    done = run(tmp_path)
    assert done.returncode != 0 and "cell6_double_mv" in done.stderr
    other = tmp_path / "other"
    make(other, {("tt", 1): log(*GOOD).replace("cell2_short_mv = 500", "cell2_short_mv = 5o0")})
    done = run(other)
    assert done.returncode != 0 and "not a number" in done.stderr
    empty = tmp_path / "empty"
    (empty / "spec" / "testmode_margins").mkdir(parents=True)
    assert "no sample folder" in run(empty).stderr
