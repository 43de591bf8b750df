#==============================================================================
# test_datasheet_tables.py    Tests of the datasheet's table generator
#==============================================================================
"""Known rows from a small run; a missing or garbled values file fails; splicing."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES = """row,where,value,unit,netlist
gain,tt temp=-20,24.5,dB,schematic
gain,tt temp=85,21.25,dB,schematic
gain,slow_cold temp=85,20.0,dB,schematic
main,fast_hot,9.2,dBm,schematic
mismatch,tt sample 1,2.5,%,schematic
mismatch,tt sample 2,1.0,%,schematic
bias_mismatch,"tt, sigma/mean of 2 samples",0.022,,schematic
"""
REPORT = {"verdict": "FAIL", "checks": {"spec": {
    "items": [{"name": "gain", "status": "pass"}, {"name": "main", "status": "fail"},
              {"name": "mismatch", "status": "pass"}, {"name": "test_healthy", "status": "error"}],
    "notes": []}}}
EXTRACTED = "* The cells of bench rf_sp\n* pa_array, extracted by the project\n"


def make_run(folder, values=VALUES):
    run = folder / "spec"
    run.mkdir(parents=True)
    if values is not None:
        (run / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(REPORT))
    (run / "rf_sp/tt_temp_85").mkdir(parents=True)
    (run / "rf_sp/tt_temp_85/cells.spice").write_text(EXTRACTED)
    (run / "testmode/tt").mkdir(parents=True)
    (run / "testmode/tt/command.log").write_text("note: words\nhealthy_word = 255\n")
    (run / "rf_p1db/fast_hot_temp_-20").mkdir(parents=True)
    (run / "rf_p1db/fast_hot_temp_-20/post.log").write_text("p1db_dbm = 9.8\nvce_peak_v = 2.008\neff_pct = 21.5\n")
    (run / "rf_p1db/slow_cold_temp_85").mkdir(parents=True)
    (run / "rf_p1db/slow_cold_temp_85/post.log").write_text("p1db_dbm = 7.06\neff_pct = 17.6\n")
    return run


def generate(*args):
    return subprocess.run([sys.executable, "tools/datasheet_tables.py", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def test_rows_with_corners_source_and_status(tmp_path):
    done = generate(make_run(tmp_path), "--tag", "ci9")
    assert done.returncode == 0, done.stderr
    gain = [cell.strip() for cell in line_of(done.stdout, "| gain ").split("|")[1:-1]]
    assert gain[3:] == ["24.5 (-20 C) / 21.25 (85 C)", "20 (85 C)", "-", "extracted array, ci9", "met"]
    main = [cell.strip() for cell in line_of(done.stdout, "| main ").split("|")[1:-1]]
    assert main[3:] == ["-", "-", "9.2", "-", "MISSED"]
    assert "1 to 2.5 (2 samples)" in line_of(done.stdout, "| mismatch ")
    assert "0.022 (sigma/mean of 2 samples)" in line_of(done.stdout, "| bias_mismatch ")
    assert "255 (log)" in line_of(done.stdout, "| test_healthy ")
    assert line_of(done.stdout, "| test_healthy ").rstrip(" |").endswith("not measured")
    assert line_of(done.stdout, "| test_short ").rstrip(" |").endswith("not run")
    stress = [cell.strip() for cell in line_of(done.stdout.split("datasheet_tables.py stress")[1], "| fast_hot ")
              .split("|")[1:-1]]
    assert stress == ["fast_hot", "-20 C", "1.26 V", "9.80", "2.008", "-"]


def test_efficiency_at_every_run_against_the_stretch_figure(tmp_path):
    done = generate(make_run(tmp_path), "--tag", "ci9")
    assert done.returncode == 0, done.stderr
    block = done.stdout.split("datasheet_tables.py efficiency")[1].split("end generated")[0]
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in block.splitlines()
            if line.startswith("| slow_cold") or line.startswith("| fast_hot")]
    assert rows == [["slow_cold", "85 C", "1.14 V", "7.06", "17.60", "UNDER"],
                    ["fast_hot", "-20 C", "1.26 V", "9.80", "21.50", "at or above"]]


def test_missing_or_garbled_values_fail(tmp_path):
    done = generate(make_run(tmp_path / "a", values=None))
    assert done.returncode != 0 and "no such file" in done.stderr
    for garbled, word in [(VALUES.replace("24.5", "2x.5"), "not a number"),
                          (VALUES.replace("gain,tt", "no_such_row,tt"), "no_such_row"),
                          (VALUES.replace("slow_cold temp=85,20.0,", "slow_cold temp=85,"), "fields"),
                          (VALUES.replace("row,where,value", "row,place,value"), "header"),
                          (VALUES.replace("main,fast_hot", "main,fast"), "corner")]:
        folder = tmp_path / f"g{abs(hash(garbled))}"
        done = generate(make_run(folder, garbled))
        assert done.returncode != 0 and word in done.stderr, (word, done.stderr)


def test_splice_replaces_blocks_and_refuses_unknown(tmp_path):
    run = make_run(tmp_path)
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# sheet\n\n<!-- generated: tools/datasheet_tables.py locked -->\nstale text\n"
                     "<!-- end generated -->\n\ntext after\n")
    done = generate(run, "--splice", sheet)
    assert done.returncode == 0, done.stderr
    text = sheet.read_text()
    assert "stale text" not in text and "| gain " in text and text.endswith("<!-- end generated -->\n\ntext after\n")
    sheet.write_text("<!-- generated: tools/datasheet_tables.py nothing -->\nstale text\n<!-- end generated -->\n")
    assert generate(run, "--splice", sheet).returncode != 0
    sheet.write_text("<!-- generated: tools/datasheet_tables.py locked -->\nstale text\n")
    done = generate(run, "--splice", sheet)
    assert done.returncode != 0 and "end marker" in done.stderr


def test_model_figures_beside_the_transistors(tmp_path):
    run = make_run(tmp_path)
    done = generate(run, "--tag", "ci9")
    assert "The model bench did not run in ci9." in done.stdout
    (run / "model/slow_cold").mkdir(parents=True)
    (run / "model/slow_cold/command.log").write_text("note: parameters\np1db_delta_db = 0.25\n")
    (run / "rf_p1db/slow_cold").mkdir(parents=True)
    (run / "rf_p1db/slow_cold/post.log").write_text("p1db_dbm = 7.5\n")
    done = generate(run, "--tag", "ci9")
    cells = [cell.strip() for cell in line_of(done.stdout, "| model.p1db_delta_db ").split("|")[1:-1]]
    assert cells == ["model.p1db_delta_db", "-", "0.25", "-"]
    assert "| 7.5 " in line_of(done.stdout, "| rf_p1db.p1db_dbm (transistors) ")
    (run / "model/slow_cold/command.log").write_text("p1db_delta_db = 0.2.5\n")
    done = generate(run)
    assert done.returncode != 0 and "not a number" in done.stderr
