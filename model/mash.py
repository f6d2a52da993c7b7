"""Cycle-exact model of rtl/mash3.sv and the quantization phase it leaves on the divider."""

from fractions import Fraction

import numpy as np

WIDTH = 24
MODULUS = 1 << WIDTH
RESET_RATIO = 16
LFSR_MASK = (1 << 23) - 1


class ChannelError(ValueError):
    pass


def check_channel(n_int, n_frac):
    if not (0 <= int(n_int) < 32 and 0 <= int(n_frac) < MODULUS) or int(n_int) != n_int or int(n_frac) != n_frac:
        raise ChannelError(f"channel word n_int={n_int!r} n_frac={n_frac!r} does not fit 5 + 24 bits")
    return int(n_int), int(n_frac)


def frac_word(fraction):
    """The 24-bit n_frac that is nearest to a fraction of one."""
    word = round(Fraction(fraction) * MODULUS)
    if not 0 <= word < MODULUS:
        raise ChannelError(f"fraction {fraction} is outside 0 to 1")
    return word


def channel(ratio):
    """(n_int, n_frac) for a total division ratio such as 12.8 or Fraction(49, 3)."""
    ratio = Fraction(ratio).limit_denominator(MODULUS)
    n_int = int(ratio)
    n_frac = frac_word(ratio - n_int)
    if n_frac == MODULUS:
        n_int, n_frac = n_int + 1, 0
    return check_channel(n_int, n_frac)


def start_state(n_frac, dither=1):
    """First and second accumulators and the first carries at reset and while held: the first accumulator
    two edges ahead of the others, as a MASH with its adders chained in one cycle stands after two edges."""
    random_lsb = int(bool(dither) and n_frac != 0)
    first = n_frac + int(dither) + random_lsb
    second = 2 * n_frac + int(dither) + random_lsb
    carry1_last = first >> WIDTH
    carry1 = (second >> WIDTH) - carry1_last
    return second & (MODULUS - 1), first & (MODULUS - 1), carry1, carry1_last


def ratios(n_int, n_frac, cycles, dither=1):
    """Ratio register after each of the first `cycles` rising clock edges that follow reset or a hold's
    release. Each accumulator adds the sum that the one before held ahead of the edge, and the first
    two carries reach the sum through two and one delays. The first accumulator starts two edges ahead
    (start_state), with the LFSR two steps on, so the sequence is exactly that of the chained MASH whose
    first accumulator starts at 1 and, on a fractional channel, adds the LSB of a 23-bit LFSR
    (x^23 + x^18 + 1, seeded with 1) every cycle; dither=0 gives the plain MASH for comparison."""
    n_int, n_frac = check_channel(n_int, n_frac)
    acc1, acc2, carry1, carry1_last = start_state(n_frac, dither)
    acc3 = carry2 = carry3 = 0
    carry2_last = carry3_last = 0
    carry1_prior = carry2_prior = carry3_prior = 0
    lfsr = 4
    random_lsb = bool(dither) and n_frac != 0
    out = np.empty(int(cycles), dtype=np.int64)

    for k in range(int(cycles)):
        out[k] = n_int + carry1_prior + carry2_last - carry2_prior + carry3 - 2 * carry3_last + carry3_prior

        sum1 = acc1 + n_frac + (lfsr & 1 if random_lsb else 0)
        sum2 = acc2 + acc1
        sum3 = acc3 + acc2
        carry1_prior, carry2_prior, carry3_prior = carry1_last, carry2_last, carry3_last
        carry1_last, carry2_last, carry3_last = carry1, carry2, carry3
        carry1, carry2, carry3 = sum1 >> WIDTH, sum2 >> WIDTH, sum3 >> WIDTH
        acc1, acc2, acc3 = sum1 & (MODULUS - 1), sum2 & (MODULUS - 1), sum3 & (MODULUS - 1)
        lfsr = ((lfsr << 1) | ((lfsr >> 22 ^ lfsr >> 17) & 1)) & LFSR_MASK

    return out


def quantization_phase(n_int, n_frac, cycles):
    """s_k, the running sum of (ratio - N) over the first k + 1 cycles, in oscillator periods."""
    n_int, n_frac = check_channel(n_int, n_frac)
    sequence = ratios(n_int, n_frac, cycles)

    # Integer arithmetic first, so that a long run keeps no rounding drift.
    excess = np.cumsum(sequence - n_int) * MODULUS - n_frac * np.arange(1, sequence.size + 1, dtype=np.int64)
    return excess / MODULUS


def mean_quantization_phase(n_int, n_frac, cycles=1 << 16, settle=64):
    """Long-run mean of s_k, skipping the first `settle` cycles after reset."""
    phase = quantization_phase(n_int, n_frac, cycles + settle)
    return float(np.mean(phase[settle:]))


def first_repeat(sequence, least_period=1):
    """Smallest period p >= least_period with which the second half of the sequence repeats, or None."""
    tail = np.asarray(sequence)[len(sequence) // 2:]
    probe = min(64, tail.size)
    for period in range(least_period, tail.size // 2 + 1):
        # cheap look at the head first, since almost every period fails there
        if np.array_equal(tail[period:period + probe], tail[:probe]) and np.array_equal(tail[period:], tail[:-period]):
            return period
    return None
