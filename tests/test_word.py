#==============================================================================
# test_word.py       Tests of the pass-word decoder
#==============================================================================
"""Tests of meas/word.py: the sequencer's sdo frame decoded from sampled waveforms."""

import numpy as np
import pytest

from meas import MeasureError
from meas.word import UnknownBit, decode, decode_bits, frame_bits

VDD = 1.2
PERIOD = 100e-9


def waveform(bits, idle_before=4, idle_after=4, edge=1e-9, step=5e-9):
    """Time, sdo and clk as a bench would record them: sdo changes just after each rising clock
    edge, 1 ns edges, one bit a period."""
    stream = [0] * idle_before + list(bits) + [0] * idle_after
    n = len(stream)
    time = np.arange(0, n * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clk = np.clip(phase / edge, 0, 1) * VDD
    clk = np.where(phase >= PERIOD / 2, np.clip(1 - (phase - PERIOD / 2) / edge, 0, 1) * VDD, clk)
    index = np.minimum((time // PERIOD).astype(int), n - 1)
    level = np.array([np.nan if b is None else b for b in stream])[index] * VDD
    level = np.where(np.isnan(level), 0.5 * VDD, level)  # an unknown bit sits mid-rail
    sdo = level.copy()
    # a 2 ns ramp after each rising edge, from the previous bit's level
    prev = np.concatenate([[level[0]], level[:-1]])
    ramp = phase < 2 * edge
    sdo[ramp] = prev[ramp] + (level[ramp] - prev[ramp]) * phase[ramp] / (2 * edge)
    return time, sdo, clk


def test_frame_bits_known():
    # 0x01: one data one (bit 0 first), odd parity then 0
    assert frame_bits(0x01) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    assert frame_bits(0xFF) == [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0]
    assert frame_bits(0x00) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("word", [255, 251, 223, 0, 1, 0x80, 0x5A])
def test_known_words(word):
    time, sdo, clk = waveform(frame_bits(word))
    assert decode(time, sdo, clk, VDD) == [word]


def test_bit_order():
    # 0x06 and 0x60 are mirror images: a decoder reading bit 7 first would swap them
    for word, other in ((0x06, 0x60), (0x60, 0x06), (0xFB, 0xDF), (0xDF, 0xFB)):
        time, sdo, clk = waveform(frame_bits(word))
        got = decode(time, sdo, clk, VDD)
        assert got == [word] and got != [other]


def test_two_frames_in_order():
    bits = frame_bits(0x12) + [0, 0, 0] + frame_bits(0xF0)
    time, sdo, clk = waveform(bits)
    assert decode(time, sdo, clk, VDD, frames=2) == [0x12, 0xF0]
    bits = frame_bits(0xF0) + [0, 0, 0] + frame_bits(0x12)
    time, sdo, clk = waveform(bits)
    assert decode(time, sdo, clk, VDD, frames=2) == [0xF0, 0x12]


def test_missing_stream():
    time, sdo, clk = waveform([0] * 20)
    with pytest.raises(MeasureError, match="0 frames"):
        decode(time, sdo, clk, VDD)


def test_frame_cut_short():
    bits = frame_bits(0xFF)[:7]
    time, sdo, clk = waveform(bits, idle_after=0)
    with pytest.raises(MeasureError, match="cut short"):
        decode(time, sdo, clk, VDD)
    # the parity bit is there but no stop bit: still too short
    with pytest.raises(MeasureError, match="cut short"):
        decode_bits([0, 0] + frame_bits(0xFF)[:10])


def test_wrong_parity_and_garbled_bit():
    bits = frame_bits(0xFB)
    bits[9] ^= 1
    with pytest.raises(MeasureError, match="parity"):
        decode_bits([0] + bits + [0])
    bits = frame_bits(0xFB)
    bits[3] ^= 1  # one data bit flipped in transit
    with pytest.raises(MeasureError, match="parity"):
        decode_bits([0] + bits + [0])


def test_stop_bit_must_be_low():
    bits = frame_bits(0x0F)
    bits[10] = 1
    with pytest.raises(MeasureError):
        decode_bits([0] + bits + [0] * 12)


def test_extra_or_missing_frames():
    with pytest.raises(MeasureError, match="more than"):
        decode_bits(frame_bits(1) + frame_bits(2))
    with pytest.raises(MeasureError, match="1 frames"):
        decode_bits(frame_bits(1) + [0, 0], frames=2)


def test_mid_rail_sample_is_unknown():
    bits = frame_bits(0xFF)
    bits[4] = None
    time, sdo, clk = waveform(bits)
    with pytest.raises(UnknownBit):
        decode(time, sdo, clk, VDD)
    assert issubclass(UnknownBit, MeasureError)


def test_garbled_input_arrays():
    time, sdo, clk = waveform(frame_bits(3))
    with pytest.raises(MeasureError):
        decode(time, sdo[:-1], clk, VDD)
    with pytest.raises(MeasureError, match="no falling edge"):
        decode(time, sdo, np.zeros_like(clk), VDD)
    bad = sdo.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        decode(time, bad, clk, VDD)
    with pytest.raises(MeasureError):
        decode(time[:2], sdo[:2], clk[:2], VDD)
    with pytest.raises(MeasureError, match="increase"):
        decode(time[::-1], sdo, clk, VDD)


def test_threshold_scales_with_vdd():
    # a 1.2 V stream read as if vdd were 3.3 V: its ones sit at 36 % of 3.3 V, unknown
    time, sdo, clk = waveform(frame_bits(0xFF))
    with pytest.raises(MeasureError):
        decode(time, sdo, clk * 3.3 / VDD, 3.3)
