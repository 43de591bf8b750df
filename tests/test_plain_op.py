#==============================================================================
# test_plain_op.py   Tests of the plain deck's operating-point bench
#==============================================================================

import re

import pytest

from meas import MeasureError, plain_op


def currents(total_ma):
    return [total_ma / 8 * 1e-3] * 8


# ---- figures ---------------------------------------------------------------------------------

def test_known_distance():
    values = plain_op.figures(currents(27.0), currents(26.9))
    assert values["plain_iq_ma"] == pytest.approx(27.0)
    assert values["mission_iq_ma"] == pytest.approx(26.9)
    assert values["iq_dist_pct"] == pytest.approx(0.37175, rel=1e-4)


def test_distance_has_no_sign():
    assert plain_op.figures(currents(26.9), currents(27.0))["iq_dist_pct"] == pytest.approx(0.37037, rel=1e-4)


def test_dead_array_fails():
    with pytest.raises(MeasureError):
        plain_op.figures(currents(0.0), currents(26.9))


# ---- decks -----------------------------------------------------------------------------------

def test_plain_deck_has_no_start_point(tmp_path):
    text = plain_op.plain_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert not re.search(r"(?im)^\s*\.(nodeset|ic)\b", text)
    assert "mission.inc" not in text and "start.inc" not in text and "ramp" not in text
    assert re.search(r"(?m)^Vcc vcc 0 \{vdd\}$", text)
    assert re.search(r"(?m)^Vio vddio 0 \{vddio\}$", text)
    assert re.search(r"(?m)^Rsrc rfin 0 50$", text) and re.search(r"(?m)^Rld rfout 0 50$", text)


def test_mission_deck_takes_the_start_point(tmp_path):
    text = plain_op.mission_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {plain_op.ROOT}/benches/start.inc" in text
    assert "alterparam start_temp" in text


# ---- failed runs -----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: The operating point could not be simulated successfully.",
    "op simulation(s) aborted",
    "Note: Transient op started",
])
def test_failed_op_in_the_log_fails(line):
    with pytest.raises(MeasureError):
        plain_op.check_log(f"Circuit: plain\n{line}\n", "plain")


def test_clean_log_passes():
    plain_op.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "plain")


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert plain_op.main() == 1
    assert "not set" in capsys.readouterr().err


def test_missing_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert plain_op.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    (tmp_path / "plain.txt").write_text("ic0 ic0 ic1\n0.003 nan\n")
    with pytest.raises(MeasureError):
        plain_op.cell_currents(plain_op.wrdata.read(tmp_path / "plain.txt"))
