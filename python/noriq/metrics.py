# ----------------------------------------------------------------------------
# metrics.py  Quality figures of keys and random streams
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def _binary(values, what):
    """values as uint8 after checking that it holds only 0 and 1."""
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{what} is not numeric ({array.dtype})")
    numbers = array.astype(float)
    if np.isnan(numbers).any():
        raise ValueError(f"{what} holds NaN")
    bad = ~np.isin(numbers, (0.0, 1.0))
    if bad.any():
        raise ValueError(f"{what} holds {numbers[bad][0]:g}, not 0 or 1")
    return numbers.astype(np.uint8)


def _entropy(counts):
    p = counts[counts > 0] / counts.sum()
    return float(-(p * np.log2(p)).sum())


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def check_keys(keys):
    """Keys as a (dies, bits) uint8 array of 0 and 1."""
    array = np.asarray(keys)
    if array.ndim != 2:
        raise ValueError(f"keys have {array.ndim} dimensions, not 2 (dies, bits)")
    if array.size == 0:
        raise ValueError("keys are empty")
    dies, bits = array.shape
    if dies < 2 or bits < 2:
        raise ValueError(f"keys are {dies} dies of {bits} bits, at least 2 of each needed")
    return _binary(array, "keys")


def inter_hd(keys):
    """Mean fractional Hamming distance over every pair of distinct dies."""
    keys = check_keys(keys)
    dies, bits = keys.shape

    # Each bit differs in exactly (ones x zeros) of the die pairs.
    set_count = keys.sum(axis=0, dtype=np.int64)
    differing = (set_count * (dies - set_count)).sum()
    pairs = dies * (dies - 1) // 2
    return float(differing / (pairs * bits))


def ones(keys):
    """Fraction of ones over every bit of every die."""
    return float(check_keys(keys).mean())


def die_ones(keys):
    """Fraction of ones of each die."""
    return check_keys(keys).mean(axis=1)


def ones_worst_die(keys):
    """Fraction of ones of the die farthest from one half."""
    keys = check_keys(keys)
    bits = keys.shape[1]

    # Compare in whole counts so that 0.3 and 0.7 tie exactly.
    set_count = keys.sum(axis=1, dtype=np.int64)
    worst = int(np.argmax(np.abs(2 * set_count - bits)))
    return float(set_count[worst] / bits)


def joint_entropy(keys):
    """Entropy of adjacent bit pairs: mean over dies and each die's own."""
    keys = check_keys(keys).astype(np.int64)
    symbols = 2 * keys[:, :-1] + keys[:, 1:]
    per_die = np.array([_entropy(np.bincount(row, minlength=4)) for row in symbols])
    return float(per_die.mean()), per_die


def intra_hd(enrolled, keys_at_points):
    """Worst mean distance to enrollment, its point index and every point's."""
    enrolled = check_keys(enrolled)
    points = np.asarray(keys_at_points)
    if points.ndim != 3 or points.shape[0] == 0:
        raise ValueError(f"keys at points have shape {points.shape}, not (points, dies, bits)")
    if points.shape[1:] != enrolled.shape:
        raise ValueError(f"keys at points are {points.shape[1]} x {points.shape[2]}, "
                         f"enrollment is {enrolled.shape[0]} x {enrolled.shape[1]}")

    per_point = np.array([(check_keys(point) != enrolled).mean() for point in points])
    worst = int(np.argmax(per_point))
    return float(per_point[worst]), worst, per_point


# ----------------------------------------------------------------------------
# Streams
# ----------------------------------------------------------------------------

def check_bits(bits):
    """Stream as a 1-D uint8 array of 0 and 1."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"stream has {array.ndim} dimensions, not 1")
    return _binary(array, "stream")


def block_entropy(bits, width=8):
    """Entropy of the non-overlapping width-bit blocks, MSB first."""
    bits = check_bits(bits)
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits are not whole blocks of {width}")
    blocks = len(bits) // width
    if blocks < 2 ** width:
        raise ValueError(f"{blocks} blocks are too few for {2 ** width} values")

    weights = 1 << np.arange(width - 1, -1, -1, dtype=np.int64)
    values = bits.reshape(blocks, width).astype(np.int64) @ weights
    return _entropy(np.bincount(values, minlength=2 ** width))


def autocorr_max(bits, lags=range(1, 17)):
    """Largest |r| over the lags, its lag and r at every lag."""
    bits = check_bits(bits)
    lags = [int(lag) for lag in lags]
    if not lags:
        raise ValueError("no lags given")
    for lag in lags:
        if not 1 <= lag < len(bits):
            raise ValueError(f"lag {lag} is outside 1 to {len(bits) - 1}")

    x = bits - bits.mean()
    power = float((x * x).sum())
    if power == 0:
        raise ValueError("stream is constant")

    r = np.array([(x[:-lag] * x[lag:]).sum() / power for lag in lags])
    peak = int(np.argmax(np.abs(r)))
    return float(abs(r[peak])), lags[peak], r


def write_stream(path, bits):
    """Stream packed eight bits to a byte, first bit in the MSB."""
    bits = check_bits(bits)
    if len(bits) % 8:
        raise ValueError(f"{len(bits)} bits are not whole bytes")
    Path(path).write_bytes(np.packbits(bits).tobytes())


def read_stream(path, count=None):
    """Stream written by write_stream, checked against count if given."""
    bits = np.unpackbits(np.frombuffer(Path(path).read_bytes(), dtype=np.uint8))
    if count is not None and len(bits) != count:
        raise ValueError(f"{path} holds {len(bits)} bits, not {count}")
    return bits
