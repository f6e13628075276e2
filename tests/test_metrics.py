# ----------------------------------------------------------------------------
# test_metrics.py  Tests of the key and stream figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from noriq import metrics

GARBLED_KEYS = [
    [0, 1, 1, 0],
    [[[0, 1], [1, 0]]],
    [[0, 1, 1, 0]],
    [[0], [1]],
    [[0, 1], [1, 2]],
    [[0, 1], [1, np.nan]],
    [[0, 1], [1, -1]],
    np.zeros((0, 128)),
    [["0", "1"], ["1", "0"]],
]

GARBLED_BITS = [
    [[0, 1], [1, 0]],
    [],
    [0, 1, 2, 1],
    [0, 1, np.nan, 1],
]


def one_hot(dies, bits):
    keys = np.zeros((dies, bits), dtype=np.uint8)
    keys[np.arange(dies), np.arange(dies)] = 1
    return keys


def with_ones(counts, bits=8):
    return [[1] * count + [0] * (bits - count) for count in counts]


def lag_three_stream(sign, chunks=2000):
    """Six-bit chunks whose second half repeats or inverts the first."""
    first = np.random.default_rng(1).integers(0, 2, size=(chunks, 3))
    second = first if sign > 0 else 1 - first
    return np.hstack([first, second]).ravel()


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def test_keys_are_uint8():
    keys = metrics.check_keys([[True, False], [1.0, 0.0]])
    assert keys.dtype == np.uint8
    assert keys.tolist() == [[1, 0], [1, 0]]


@pytest.mark.parametrize("keys", GARBLED_KEYS)
def test_garbled_keys_fail(keys):
    with pytest.raises(ValueError):
        metrics.check_keys(keys)


@pytest.mark.parametrize("function", [metrics.inter_hd, metrics.ones, metrics.die_ones,
                                      metrics.ones_worst_die, metrics.joint_entropy])
def test_key_figures_check_keys(function):
    with pytest.raises(ValueError, match="holds 2"):
        function([[0, 1], [1, 2]])


def test_inter_hd_one_hot():
    assert metrics.inter_hd(one_hot(4, 8)) == pytest.approx(0.25)


def test_inter_hd_staircase():
    keys = [[0, 0, 0, 0], [0, 0, 0, 1], [0, 0, 1, 1]]
    assert metrics.inter_hd(keys) == pytest.approx(1 / 3)


def test_inter_hd_every_pair():
    keys = np.random.default_rng(1).integers(0, 2, size=(40, 128))
    distances = [np.mean(keys[i] != keys[j]) for i in range(40) for j in range(i + 1, 40)]
    assert len(distances) == 780
    assert metrics.inter_hd(keys) == pytest.approx(np.mean(distances), abs=1e-12)


def test_ones_pooled_and_per_die():
    keys = [[1, 1, 1, 0], [0, 0, 0, 0]]
    assert metrics.ones(keys) == pytest.approx(0.375)
    assert metrics.die_ones(keys).tolist() == [0.75, 0.0]


@pytest.mark.parametrize("counts, worst", [
    ([5, 2, 4], 0.25),
    ([2, 5, 4], 0.25),
    ([3, 7, 4], 0.875),
    ([7, 3, 4], 0.875),
    ([2, 6], 0.25),
    ([6, 2], 0.75),
])
def test_ones_worst_die(counts, worst):
    assert metrics.ones_worst_die(with_ones(counts)) == worst


def test_ones_worst_die_tie_in_tenths():
    assert metrics.ones_worst_die(with_ones([3, 7], bits=10)) == pytest.approx(0.3)
    assert metrics.ones_worst_die(with_ones([7, 3], bits=10)) == pytest.approx(0.7)


def test_joint_entropy_known_keys():
    keys = [[0, 0, 1, 1, 0], [0, 1, 0, 1, 0], [1, 1, 1, 1, 1]]
    mean, per_die = metrics.joint_entropy(keys)
    assert per_die == pytest.approx([2.0, 1.0, 0.0])
    assert mean == pytest.approx(1.0)


def test_joint_entropy_uneven_pairs():
    mean, _ = metrics.joint_entropy([[0, 0, 0, 1], [0, 0, 0, 1]])
    expected = -(2 / 3) * np.log2(2 / 3) - (1 / 3) * np.log2(1 / 3)
    assert mean == pytest.approx(expected)


def test_joint_entropy_random_keys_below_two():
    keys = np.random.default_rng(1).integers(0, 2, size=(40, 128))
    mean, per_die = metrics.joint_entropy(keys)
    assert per_die.shape == (40,)
    assert 1.9 < mean < 2.0


# ----------------------------------------------------------------------------
# Intra-die distance
# ----------------------------------------------------------------------------

def flipped(enrolled, counts):
    keys = enrolled.copy()
    for die, count in enumerate(counts):
        keys[die, :count] ^= 1
    return keys


@pytest.mark.parametrize("order, worst_index", [((0, 1, 2), 1), ((2, 1, 0), 1),
                                                ((1, 0), 0), ((0, 1), 1)])
def test_intra_hd_worst_point(order, worst_index):
    enrolled = np.zeros((2, 8), dtype=np.uint8)
    candidates = [flipped(enrolled, [1, 0]), flipped(enrolled, [2, 2]), flipped(enrolled, [1, 1])]
    values = [0.0625, 0.25, 0.125]
    worst, index, per_point = metrics.intra_hd(enrolled, [candidates[i] for i in order])
    assert per_point == pytest.approx([values[i] for i in order])
    assert index == worst_index
    assert worst == pytest.approx(max(values[i] for i in order))


@pytest.mark.parametrize("points", [
    np.zeros((1, 3, 8)),
    np.zeros((1, 2, 7)),
    np.zeros((2, 8)),
    np.zeros((0, 2, 8)),
    np.full((1, 2, 8), 2),
    np.full((1, 2, 8), np.nan),
])
def test_intra_hd_garbled_points_fail(points):
    with pytest.raises(ValueError):
        metrics.intra_hd(np.zeros((2, 8)), points)


# ----------------------------------------------------------------------------
# Streams
# ----------------------------------------------------------------------------

def test_bits_are_uint8():
    bits = metrics.check_bits([True, 0, 1.0])
    assert bits.dtype == np.uint8
    assert bits.tolist() == [1, 0, 1]


@pytest.mark.parametrize("bits", GARBLED_BITS)
@pytest.mark.parametrize("function", [metrics.check_bits, metrics.block_entropy,
                                      metrics.autocorr_max])
def test_garbled_bits_fail(function, bits):
    with pytest.raises(ValueError):
        function(bits)


def every_byte(times=1):
    values = np.tile(np.arange(256, dtype=np.uint8), times)
    np.random.default_rng(1).shuffle(values)
    return np.unpackbits(values)


def test_block_entropy_every_byte():
    assert metrics.block_entropy(every_byte()) == pytest.approx(8.0)
    assert metrics.block_entropy(every_byte(3)) == pytest.approx(8.0)


def test_block_entropy_constant_byte():
    assert metrics.block_entropy(np.unpackbits(np.full(256, 0xA5, dtype=np.uint8))) == 0.0


def test_block_entropy_two_values():
    bits = np.tile([0, 0, 1, 1], 4)
    assert metrics.block_entropy(bits, width=2) == pytest.approx(1.0)


def test_block_entropy_odd_or_short_fails():
    with pytest.raises(ValueError, match="whole blocks"):
        metrics.block_entropy(np.concatenate([every_byte(), [0, 1, 1]]))
    with pytest.raises(ValueError, match="too few"):
        metrics.block_entropy(every_byte()[:-8])


def test_autocorr_alternating():
    peak, lag, r = metrics.autocorr_max(np.tile([0, 1], 32))
    assert peak == pytest.approx(63 / 64)
    assert lag == 1
    assert r[0] == pytest.approx(-63 / 64)
    assert r[1] == pytest.approx(62 / 64)
    assert len(r) == 16


@pytest.mark.parametrize("sign", [1, -1])
def test_autocorr_lag_three(sign):
    peak, lag, r = metrics.autocorr_max(lag_three_stream(sign))
    assert lag == 3
    assert peak == pytest.approx(0.5, abs=0.05)
    assert np.sign(r[2]) == sign
    assert np.abs(np.delete(r, 2)).max() < 0.05


def test_autocorr_lags_in_reverse():
    peak, lag, r = metrics.autocorr_max(lag_three_stream(1), lags=range(16, 0, -1))
    assert lag == 3
    assert r[13] == pytest.approx(peak)


def test_autocorr_constant_or_long_lag_fails():
    with pytest.raises(ValueError, match="constant"):
        metrics.autocorr_max(np.ones(64))
    with pytest.raises(ValueError, match="lag 8 is outside"):
        metrics.autocorr_max([0, 1, 1, 0, 1, 0, 0, 1])


# ----------------------------------------------------------------------------
# Stream files
# ----------------------------------------------------------------------------

def test_stream_bytes_msb_first(tmp_path):
    path = tmp_path / "stream.bin"
    metrics.write_stream(path, [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1])
    assert path.read_bytes() == b"\x80\x01"


def test_stream_round_trip(tmp_path):
    path = tmp_path / "stream.bin"
    bits = np.random.default_rng(1).integers(0, 2, size=4096)
    metrics.write_stream(path, bits)
    assert path.stat().st_size == 512
    assert metrics.read_stream(path, count=4096).tolist() == bits.tolist()
    assert metrics.read_stream(path).tolist() == bits.tolist()


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 1, 2, 0, 1, 0, 0, 1], []])
def test_garbled_stream_not_written(tmp_path, bits):
    path = tmp_path / "stream.bin"
    with pytest.raises(ValueError):
        metrics.write_stream(path, bits)
    assert not path.exists()


def test_stream_of_wrong_length_fails(tmp_path):
    path = tmp_path / "stream.bin"
    path.write_bytes(bytes(63))
    with pytest.raises(ValueError, match="holds 504 bits, not 512"):
        metrics.read_stream(path, count=512)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(OSError):
        metrics.read_stream(tmp_path / "missing.bin")
