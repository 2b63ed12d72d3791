"""Tests of benches/sinc3_ref.py, the decimator's reference words."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sinc3_ref as ref  # noqa: E402

R = 128


def test_kernel_taps_and_gain():
    h = ref.kernel()
    assert len(h) == 3 * (R - 1) + 1
    assert h.sum() == 2**21
    assert h[0] == 1 and h[-1] == 1
    # the middle tap of (sum of z^-k, k < R)^3 is its largest: R(R+1)/2 + ... known 12288 for R=128
    assert h.max() == h[len(h) // 2] == 12288


def test_full_scale_saturates_both_ways():
    ones = ref.run_words(np.ones(5 * R, np.int8))
    zeros = ref.run_words(np.zeros(5 * R, np.int8))
    assert [w for _, w in ones] == [32767] * 3  # +2^21 would be 32768: saturated, not wrapped
    assert [w for _, w in zeros] == [-32768] * 3


def test_half_scale_patterns_know_their_word():
    # a repeating 1,1,1,0 is x = +0.5: y = 2^20, 16384 counts; 0,0,0,1 gives -16384
    up = np.tile([1, 1, 1, 0], 2 * R)
    down = 1 - up
    assert [w for _, w in ref.run_words(up)] == [16384] * 6
    assert [w for _, w in ref.run_words(down)] == [-16384] * 6


def test_rounding_is_half_up():
    assert ref.pcm_of(31) == 0 and ref.pcm_of(32) == 1 and ref.pcm_of(-32) == 0
    assert ref.pcm_of(-33) == -1
    assert ref.pcm_of(2**21) == 32767 and ref.pcm_of(-(2**21)) == -32768


def test_first_word_and_rate():
    words = ref.run_words(np.ones(6 * R + 5, np.int8))
    assert [n for n, _ in words] == [3 * R - 1, 4 * R - 1, 5 * R - 1, 6 * R - 1]


def test_partial_window_is_not_flagged():
    assert ref.run_words(np.ones(3 * R - 1, np.int8)) == []


def test_window_ends_and_middle():
    # one +1 among -1s moves y by 2 h[n - k]: h = 1 at both ends of the 382-tap window (the
    # newest sample n and the oldest n - 381), 12288 in the middle, nothing one sample earlier.
    n = 3 * R - 1
    for k, delta in ((n, 2), (n - 381, 2), (n - 191, 2 * 12288), (n - 382, 0)):
        bits = np.zeros(3 * R, np.int8)
        bits[k] = 1
        assert ref.run_outputs(bits) == [(n, -(2**21) + delta)]


def test_reset_midstream_restarts_the_window():
    valid = np.r_[np.ones(R * 3 + 50, np.int8), np.zeros(7, np.int8), np.ones(R * 4, np.int8)]
    bs = valid.copy()
    words = ref.expected(valid, bs)
    start2 = R * 3 + 50 + 7
    assert [c for c, _ in words] == [3 * R - 1, start2 + 3 * R - 1, start2 + 4 * R - 1]


@pytest.mark.parametrize(
    "valid, bs, match",
    [
        ([1, 1, 0], [1, 0, 1], "bs is high while valid is low"),
        ([1, 2, 1], [1, 0, 1], "0 or 1"),
        ([1, 1], [1, 0, 1], "equal length"),
    ],
)
def test_garbled_stream_fails(valid, bs, match):
    with pytest.raises(ref.StreamError, match=match):
        ref.expected(np.array(valid), np.array(bs))


def test_missing_outdir_argument_fails():
    r = subprocess.run([sys.executable, str(ROOT / "benches/sinc3_ref.py")], capture_output=True)
    assert r.returncode != 0


def test_written_files(tmp_path):
    cycles, words = ref.write(tmp_path)
    stim = (tmp_path / "sinc3_stim.txt").read_text().split("\n")[:-1]
    exp = (tmp_path / "sinc3_expect.txt").read_text().split("\n")[:-1]
    assert len(stim) == cycles and len(exp) == words > 30
    values = [int(line.split()[1]) for line in exp]
    assert 32767 in values and -32768 in values  # both full scales reach the bench
