"""Background calibration of the jitter mapping table"""

from dataclasses import dataclass

import numpy as np

ENTRIES = 64
STEP = 2.0**-13

# The power estimate of Du / eu is a running mean with this step. The fixed-step update is held
# for the first WARMUP samples, because the estimate starts from zero and would blow up the
# normalized step until it has settled (to 98% after 2^12 samples).
POWER_STEP = 2.0**-10
WARMUP = 2**12

# Each entry's sum of g^2 starts at this value rather than zero, so a first update with g near
# zero cannot set the entry to (Dr - Di) / g. Without it, one such entry at 2 M samples read 134 ps
# against -16 ps and carried 92% of a window's residual error. The power of g of a full-scale tone
# near fi/fs = 0.38 is about 2.3, so the prior weighs about half of one update.
PRIOR = 1.0

# Samples solved at once by the block form, few enough that the product of alpha stays far from underflow
BLOCK = 2**14


@dataclass
class State:
    """Table, PRIOR plus the sum of g^2 over each entry's own updates, power estimate of g and samples seen."""
    table: np.ndarray
    energy: np.ndarray = None
    power: float = 0.0
    samples: int = 0

    def __post_init__(self):
        self.table = np.array(self.table, float)
        if self.energy is None:
            self.energy = np.full(self.table.size, PRIOR)
        self.energy = np.array(self.energy, float)
        if self.energy.shape != self.table.shape:
            raise ValueError("the table and its energies must have one value per entry")


def cleared(entries=ENTRIES):
    """A table of zeros that no sample has updated."""
    return State(np.zeros(entries))


def solve(index, alpha, beta, state, block=BLOCK):
    """Run x[index[k]] <- alpha[k] x[index[k]] + beta[k] for k in order, in vectorized blocks.

    Returns the value each step read before its update and the final state. Within a block,
    the steps of one entry are x_i = C_i (x_0 + sum_j beta_j / C_j), with C_i the product of
    alpha from the entry's first step in the block to step i.
    """
    index, alpha, beta = np.asarray(index), np.asarray(alpha, float), np.asarray(beta, float)
    if not index.shape == alpha.shape == beta.shape:
        raise ValueError("index, alpha and beta must have one value per step")
    if np.any(alpha <= 0):
        raise ValueError("the block form needs every alpha above zero")
    state = np.array(state, float)
    before = np.empty(index.size)

    # sort short indices, for which numpy's stable sort is a radix sort
    if index.size and 0 <= index.min() and index.max() < 2**15:
        index = index.astype(np.int16)

    for start in range(0, index.size, block):
        stop = min(start + block, index.size)

        # group the block's steps by entry, keeping their order
        order = np.argsort(index[start:stop], kind="stable")
        entry = index[start:stop][order]
        factor = alpha[start:stop][order]
        term = beta[start:stop][order]
        first = np.ones(entry.size, bool)
        first[1:] = entry[1:] != entry[:-1]
        last = np.ones(entry.size, bool)
        last[:-1] = first[1:]
        group = np.cumsum(first) - 1

        # form C_i relative to each entry's first step
        product = np.cumprod(factor)
        prior = np.concatenate(([1.0], product[:-1]))
        gain = product / prior[first][group]

        # sum beta_j / C_j within each entry
        running = np.cumsum(term / gain)
        carried = np.concatenate(([0.0], running[:-1]))
        partial = running - carried[first][group]

        # solve and chain to the next block
        after = gain * (state[entry] + partial)
        read = np.concatenate(([0.0], after[:-1]))
        read[first] = state[entry[first]]
        before[start + order] = read
        state[entry[last]] = after[last]

    return before, state


def power_estimate(g, start=0.0, step=POWER_STEP, block=BLOCK):
    """Running mean of g^2 from start, including each sample's own g."""
    squares = step * np.asarray(g, float) ** 2
    power = np.empty(squares.size)
    decay = (1 - step) ** np.arange(1, block + 1)

    # P_i = (1 - s)^(i+1) (P_0 + sum_j s g_j^2 / (1 - s)^(j+1)) within each block
    for first in range(0, squares.size, block):
        last = min(first + block, squares.size)
        scale = decay[:last - first]
        power[first:last] = scale * (start + np.cumsum(squares[first:last] / scale))
        start = power[last - 1]
    return power


def _check(codes, error, g, state):
    codes = np.asarray(codes)
    error, g = np.asarray(error, float), np.asarray(g, float)
    if not codes.shape == error.shape == g.shape or codes.ndim != 1:
        raise ValueError("codes, error and g must have one value per sample")
    if codes.size and not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    if codes.size and (codes.min() < 0 or codes.max() >= state.table.size):
        raise ValueError(f"a code lies outside the table of {state.table.size} entries")
    return codes, error, g


def update(codes, error, g, state, step=STEP, gear=True, warmup=WARMUP, block=BLOCK):
    """Update of T(m) on error = Dr - Di against g = Du / eu, block form.

    The fixed step is the normalized LMS T(m) += a (Dr - Di - T(m) g) g / P, with P the power
    estimate of g. Unlike the paper's eq. 34 nothing is divided by Du, which crosses zero twice
    a period. With gear set, each entry's step is the larger of a / P and 1 / S(m), S(m) being
    the state's energy plus the sum of g^2 over the entry's own updates, so an entry starts as
    the least-squares fit of its own samples and hands over to the fixed step after about 1 / a
    of its own updates.

    Returns the table read at each sample, before that sample's update, and the state after.
    """
    codes, error, g = _check(codes, error, g, state)
    count = g.size
    power = power_estimate(g, state.power, block=block)
    seen = state.samples + np.arange(count)
    weight = np.where(seen < warmup, 0.0, step / power)
    table, energy = state.table.copy(), state.energy.copy()
    before = np.empty(count)
    fitted = np.zeros(count, bool)

    # start each entry as a least-squares fit
    # While 1/S(m) is the larger weight, S(m) T(m) = S0 T0 + sum e g exactly, so this part is solved
    # in closed form. It ends at the entry's first fixed-step update, and the recursion takes over
    # from there with every alpha near one, which the division of the block form needs.
    if gear:
        order = np.argsort(codes, kind="stable")
        bounds = np.searchsorted(codes[order], np.arange(table.size + 1))
        squares = g[order] ** 2
        weights = weight[order]
        for entry in range(table.size):
            low, high = bounds[entry], bounds[entry + 1]
            if low == high:
                continue
            sums = energy[entry] + np.cumsum(squares[low:high])
            inverse = np.divide(1.0, sums, out=np.zeros(sums.size), where=sums > 0)
            handover = np.flatnonzero(inverse < weights[low:high])
            fits = handover[0] if handover.size else high - low
            np.maximum(weights[low:high], inverse, out=weights[low:high])
            if fits:
                steps = order[low:low + fits]
                moments = energy[entry] * table[entry] + np.cumsum(error[steps] * g[steps])
                fit = np.divide(moments, sums[:fits], out=np.full(fits, table[entry]), where=sums[:fits] > 0)
                before[steps[0]] = table[entry]
                before[steps[1:]] = fit[:-1]
                table[entry] = fit[-1]
                fitted[steps] = True
            energy[entry] = sums[-1]
        weight[order] = weights

    # step the rest, past each entry's first handover
    if gear:
        rest = ~fitted
        codes, error, g, weight = codes[rest], error[rest], g[rest], weight[rest]
    read, table = solve(codes, 1 - weight * g * g, weight * error * g, table, block)
    if gear:
        before[rest] = read
    else:
        before = read
    return before, State(table, energy, float(power[-1]) if count else state.power, state.samples + count)


def update_per_sample(codes, error, g, state, step=STEP, gear=True, warmup=WARMUP):
    """The same update one sample at a time, as the hardware does it."""
    table, energy, power = state.table.copy(), state.energy.copy(), state.power
    before = np.empty(len(codes))
    for k, m in enumerate(codes):
        # track the power of g
        power += POWER_STEP * (g[k] * g[k] - power)
        before[k] = table[m]

        # pick the step, then move the entry
        weight = step / power if state.samples + k >= warmup else 0.0
        if gear:
            energy[m] += g[k] * g[k]
            if energy[m] > 0:
                weight = max(weight, 1 / energy[m])
        table[m] += weight * (error[k] - table[m] * g[k]) * g[k]
    return before, State(table, energy, power, state.samples + len(codes))
