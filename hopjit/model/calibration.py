"""Background calibration of the jitter mapping table"""

import numpy as np

ENTRIES = 64
STEP = 2.0**-13

# The power estimate of Du / eu is a running mean with this step. The table is held for
# the first WARMUP samples, because the estimate starts from zero and would blow up the
# normalized step until it has settled (to 98% after 2^12 samples).
POWER_STEP = 2.0**-10
WARMUP = 2**12

# Samples solved at once by the block form, few enough that the product of alpha stays far from underflow
BLOCK = 2**14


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


def power_estimate(g, step=POWER_STEP, block=BLOCK):
    """Running mean of g^2 from zero, including each sample's own g."""
    g = np.asarray(g, float)
    alpha = np.full(g.size, 1 - step)
    beta = step * g * g
    before, _ = solve(np.zeros(g.size, np.int64), alpha, beta, [0.0], block)
    return alpha * before + beta


def update(codes, error, g, table, step=STEP, warmup=WARMUP, block=BLOCK):
    """Normalized LMS update of T(m) on error = Dr - Di against g = Du / eu, block form.

    T(m) += a (Dr - Di - T(m) g) g / P, with P the power estimate of g. Unlike the paper's
    eq. 34 nothing is divided by Du, which crosses zero twice a period. Returns the table
    read at each sample, before that sample's update, and the final table.
    """
    g = np.asarray(g, float)
    power = power_estimate(g, block=block)
    weight = np.where(np.arange(g.size) < warmup, 0.0, step / power)
    alpha = 1 - weight * g * g
    beta = weight * np.asarray(error, float) * g
    return solve(codes, alpha, beta, table, block)


def update_per_sample(codes, error, g, table, step=STEP, warmup=WARMUP):
    """The same update one sample at a time, as the hardware does it."""
    table = np.array(table, float)
    before = np.empty(len(codes))
    power = 0.0
    for k, m in enumerate(codes):
        # track the power of g
        power += POWER_STEP * (g[k] * g[k] - power)
        before[k] = table[m]

        # step the table entry
        if k >= warmup:
            table[m] += step * (error[k] - table[m] * g[k]) * g[k] / power
    return before, table
