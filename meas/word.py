#==============================================================================
# word.py            Pass word decoded from sdo and clock
#==============================================================================
"""Decode the test sequencer's pass word from the sdo and clock waveforms of a transient.

rtl/seq.sv shifts each word out on sdo, one bit a clock, changing sdo on the clock's rising edge:

    idle 0 | start 1 | bit 0 .. bit 7 | parity (odd over the eight bits) | stop 0 | idle 0

The decoder reads sdo at every falling clock edge (mid-bit), so each sample is one bit. A sample
between the low and high thresholds is an unknown bit (the bridge writes an unknown level
mid-rail); it raises UnknownBit. A stream with no frame, a frame cut short, a wrong parity or stop
bit, or a different number of frames than asked for raises MeasureError: never a guessed word.
"""

import numpy as np

from . import MeasureError

FRAME_BITS = 11  # start, eight data bits, parity, stop


class UnknownBit(MeasureError):
    """sdo was neither low nor high where a bit was read."""


def frame_bits(word):
    """The eleven bits that seq sends for word, in time order (start first, stop last)."""
    if not 0 <= int(word) <= 255:
        raise ValueError(f"word {word} is not 8 bits")
    data = [(int(word) >> i) & 1 for i in range(8)]
    parity = 1 - (sum(data) & 1)  # odd parity: data plus parity hold an odd count of ones
    return [1] + data + [parity, 0]


def falling_edges(time, clk, vdd):
    """Times at which clk falls through vdd/2 (linear interpolation)."""
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    half = 0.5 * vdd
    above = clk > half
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[idx], time[idx + 1], clk[idx], clk[idx + 1]
    return t0 + (v0 - half) * (t1 - t0) / (v0 - v1)


def sample_bits(time, sdo, clk, vdd, low=0.3, high=0.7):
    """sdo read at each falling clock edge: a list of 0, 1 or None (unknown, between the thresholds).

    low and high are fractions of vdd.
    """
    time = np.asarray(time, dtype=float)
    sdo = np.asarray(sdo, dtype=float)
    clk = np.asarray(clk, dtype=float)
    if not (time.ndim == sdo.ndim == clk.ndim == 1) or not (len(time) == len(sdo) == len(clk)):
        raise MeasureError("time, sdo and clk must be 1-D arrays of one length")
    if len(time) < 3:
        raise MeasureError("the waveform has fewer than 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(sdo)) and np.all(np.isfinite(clk))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time does not increase (ngspice may repeat a time point, not go back)")
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd} is not positive")
    edges = falling_edges(time, clk, vdd)
    if len(edges) == 0:
        raise MeasureError("the clock has no falling edge")
    values = np.interp(edges, time, sdo)
    bits = []
    for value in values:
        if value <= low * vdd:
            bits.append(0)
        elif value >= high * vdd:
            bits.append(1)
        else:
            bits.append(None)
    return bits, edges


def decode_bits(bits, frames=1):
    """The words in a sampled bit stream; exactly `frames` frames must be there, nothing else."""
    if frames < 1:
        raise ValueError("frames must be 1 or more")
    if any(bit is None for bit in bits):
        first = next(i for i, bit in enumerate(bits) if bit is None)
        raise UnknownBit(f"sample {first} of {len(bits)} is neither low nor high")
    words, i = [], 0
    while i < len(bits):
        if bits[i] == 0:
            i += 1
            continue
        # a start bit
        if len(words) == frames:
            raise MeasureError(f"a frame more than the {frames} expected starts at sample {i}")
        if i + FRAME_BITS > len(bits):
            raise MeasureError(
                f"the frame at sample {i} is cut short: {len(bits) - i} of {FRAME_BITS} bits")
        frame = bits[i:i + FRAME_BITS]
        data = frame[1:9]
        word = sum(bit << n for n, bit in enumerate(data))
        if frame != frame_bits(word):
            raise MeasureError(f"the frame at sample {i} ({frame}) has a wrong parity or stop bit")
        words.append(word)
        i += FRAME_BITS
    if len(words) != frames:
        raise MeasureError(f"{len(words)} frames in the stream, {frames} expected")
    return words


def decode(time, sdo, clk, vdd, frames=1, low=0.3, high=0.7):
    """The words sent on sdo (list of ints, in time order), read at the falling edges of clk."""
    bits, _ = sample_bits(time, sdo, clk, vdd, low, high)
    return decode_bits(bits, frames)
