#==============================================================================
# test_seq_bench.py    Tests of the sequencer bench's output reading
#==============================================================================
"""Known counts from recorded bench output, the order of the two kept, bad output refused."""

from pathlib import Path

import pytest

from meas import MeasureError
from meas.seq_bench_run import parse

CASES = Path(__file__).parent / "cases"


def test_passing_bench():
    assert parse((CASES / "seq_bench_pass.txt").read_text()) == {"failures": 0, "checks": 63}


def test_failing_bench():
    assert parse((CASES / "seq_bench_fail.txt").read_text()) == {"failures": 2, "checks": 63}


def test_order_of_prints():
    text = "checks = 12\nfailures = 3\nseq_tb: end\n"
    assert parse(text) == {"failures": 3, "checks": 12}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\nchecks = 63\n",                      # no end mark: a timeout or a crash
    "checks = 63\nseq_tb: end\n",                       # failures missing
    "failures = 0\nseq_tb: end\n",                      # checks missing
    "failures = 0\nfailures = 0\nchecks = 9\nseq_tb: end\n",
    "failures = x\nchecks = 63\nseq_tb: end\n",
    "failures = -1\nchecks = 63\nseq_tb: end\n",
    "failures = 0.5\nchecks = 63\nseq_tb: end\n",
    "failures = 9\nchecks = 8\nseq_tb: end\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(MeasureError):
        parse(text)
