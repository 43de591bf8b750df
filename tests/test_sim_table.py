#==============================================================================
# test_sim_table.py    Tests of the labelled table of a signoff sim run
#==============================================================================
"""Rows with their corner, temperature and limit; a missing or foreign record fails."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES = """row,where,value,unit,netlist
main,slow_cold,6.81,dBm,schematic
p1db_temps_slow,slow_cold temp=85 vdd=1.26,6.5,dBm,schematic
mismatch,tt sample 4,3.2,%,schematic
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power at 1 dB compression into 50 ohm, whole circuit | at least 6 | 6.81 | dBm | slow_cold | 6.81 | 6.81 | met on the schematic |
"""


def run(*folders):
    return subprocess.run([sys.executable, "tools/sim_table.py", "signoff/leybal.toml", *map(str, folders)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_rows_with_temperature_and_limit(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(VALUES)
    (tmp_path / "spec/table.md").write_text(TABLE)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[2] == "| main | rf_p1db.p1db_dbm | slow_cold | -20 C | - | 6.81 | dBm | >= 6 | met on the schematic |"
    assert lines[3] == "| p1db_temps_slow | rf_p1db.p1db_dbm | slow_cold | 85 C | vdd 1.26 | 6.5 | dBm | >= 6 | - |"
    assert lines[4] == "| mismatch | mismatch.ic_sigma_pct | tt | 27 C | sample 4 | 3.2 | % | <= 5 | - |"


def test_missing_or_foreign_record_fails(tmp_path):
    assert "no such file" in run(tmp_path).stderr
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(VALUES.replace("p1db_temps_slow", "no_such_row"))
    (tmp_path / "spec/table.md").write_text(TABLE)
    done = run(tmp_path)
    assert done.returncode != 0 and "no_such_row" in done.stderr
