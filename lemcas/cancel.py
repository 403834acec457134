"""Bit-exact reference of the cancellation logic."""

import numpy as np

# One LSB of y is 1/7168 of the reference
SCALE = 7 * 1024
WIDTH = 18

# Edges from the one that registers y1[n] and t[n] to the one that puts Y[n] on y
LATENCY = 1


def counts(words):
    """Number of ones in each 7-bit word of t[6:0]."""
    words = np.asarray(words, dtype=np.int64)
    if np.any((words < 0) | (words > 127)):
        raise ValueError("t must hold 7 bits")
    return np.array([bin(int(word)).count("1") for word in words.ravel()], dtype=np.int64).reshape(words.shape)


def reference(y1_bits, count, code=0, previous_y1=-1):
    """yq[n] = 7168 Y1[n-1] + 1024 u[n] - (2048 - code) u[n-1] + (1024 - code) u[n-2].

    u[n] = 7 Y1[n-1] + 2 (2 k[n] - 7), with u = 0 before the first sample
    and Y1 = previous_y1 before it.
    """
    bits = np.asarray(y1_bits, dtype=np.int64)
    k = np.asarray(count, dtype=np.int64)
    if bits.shape != k.shape or bits.ndim != 1:
        raise ValueError("y1 and the counts must be equal-length vectors")
    if np.any((bits != 0) & (bits != 1)) or np.any((k < 0) | (k > 7)):
        raise ValueError("y1 must be 0 or 1 and each count 0 to 7")
    if not 0 <= code <= 63:
        raise ValueError("code must be 0 to 63")

    y1 = 2 * bits - 1
    delayed = np.concatenate(([previous_y1], y1[:-1]))
    u = 7 * delayed + 2 * (2 * k - 7)
    u1 = np.concatenate(([0], u[:-1]))
    u2 = np.concatenate(([0, 0], u[:-2]))[:len(u)]
    return SCALE * delayed + 1024 * u - (2048 - code) * u1 + (1024 - code) * u2


def after_reset(y1_bits, count, code=0):
    """Value of y after each of the len(y1_bits) + 1 clock edges out of reset.

    The input registers come out of reset holding y1 = 0 and t = 0, so the
    datapath sees that sample ahead of the first one registered.
    """
    bits = np.concatenate(([0], np.asarray(y1_bits, dtype=np.int64)))
    k = np.concatenate(([0], np.asarray(count, dtype=np.int64)))
    return reference(bits, k, code, previous_y1=-1)


def to_unsigned(values, width=WIDTH):
    return np.asarray(values, dtype=np.int64) & ((1 << width) - 1)


def to_signed(words, width=WIDTH):
    words = np.asarray(words, dtype=np.int64)
    return np.where(words >= 1 << (width - 1), words - (1 << width), words)
