#==============================================================================
# test_p1db_settle.py    Tests of the long copy of rf_p1db
#==============================================================================
"""The copy's second pass at five levels 0.25 dB apart, held long; a deck it can't edit fails."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from meas import MeasureError  # noqa: E402
from p1db_settle import settled_deck  # noqa: E402


def test_five_long_levels_and_include_absolute():
    text = (ROOT / "benches/rf_p1db.sp").read_text()
    deck = settled_deck(text)
    assert ".param ss=24 step=21 q={step+1} hold_lo=600 hold_hi=200" in deck
    assert "ss + hold_lo + 4*hold_hi + 5}" in deck
    vtwo = next(line for line in deck.splitlines() if line.startswith("VTWO"))
    assert [vtwo.count(f"{{lo*(hi/lo)**{x}}}") for x in ("0.25", "0.5", "0.75")] == [2, 2, 2]
    assert "(place - 0.5)/20" in deck and "(place + 0.5)/20" in deck
    assert f".include {ROOT}/benches/mission.inc" in deck
    assert len(deck.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("old, new", [("hold_lo=", "hold_low="), (".include mission.inc", ".include other.inc"),
                                      ("(place - 0.4)/20", "(place - 0.3)/20"), ("VTWO two", "VTWO  two")])
def test_deck_it_cannot_edit_fails(old, new):
    text = (ROOT / "benches/rf_p1db.sp").read_text()
    assert old in text
    with pytest.raises(MeasureError, match="matched 0 times"):
        settled_deck(text.replace(old, new))
