#!/usr/bin/env python3
"""hopjit model bench"""

import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import comparators, noise  # noqa: E402

GAIN_NAMES = {2**21: "gain_2m_db", 2**22: "gain_4m_db", 2**23: "gain_8m_db"}
JITTERY_NAMES = {2**21: "jittery_gain_2m_db", 2**22: "jittery_gain_4m_db", 2**23: "jittery_gain_8m_db"}

# The gain has converged when the record's last doubling moved it by no more than this
SETTLED_DB = 0.5


class SettlingError(RuntimeError):
    pass


def _gains(result, names, scenario):
    gains = dict(result.gains_db)
    missing = [samples for samples in names if samples not in gains]
    if missing:
        raise comparators.ComparatorError(f"the model of scenario {scenario} reports no gain at {missing} samples")
    return gains


def _check_finite(values):
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise comparators.ComparatorError(f"the model bench made non-finite figures: {', '.join(bad)}")


def figures(result, mean, sigma, estimate):
    """The printed figures of scenario 1, in the order they are printed."""
    gains = _gains(result, GAIN_NAMES, 1)
    values = {
        "snr_gain_db": result.snr_gain_db,
        "snr_before_db": result.snr_before_db,
        "snr_after_db": result.snr_after_db,
        **{name: gains[samples] for samples, name in GAIN_NAMES.items()},
        "gain_last_doubling_db": gains[2**23] - gains[2**22],
        "ceiling_db": result.ceiling_db,
        "centre_error_ps": result.centre_error_ps,
        "offset_mean_ps": mean,
        "offset_sigma_ps": sigma,
        **estimate,
    }
    _check_finite(values)
    return values


def jittery_figures(result):
    """The printed figures of scenario 2, in the order they are printed."""
    gains = _gains(result, JITTERY_NAMES, 2)
    values = {
        "jittery_gain_db": result.snr_gain_db,
        **{name: gains[samples] for samples, name in JITTERY_NAMES.items()},
        "jittery_last_doubling_db": gains[2**23] - gains[2**22],
        "jittery_predicted_db": result.predicted_db,
        "jittery_ceiling_db": result.ceiling_db,
        "jittery_b": result.b,
        "jittery_tdc_error_ps": result.tdc_error_ps,
        "jittery_centre_error_ps": result.centre_error_ps,
    }
    _check_finite(values)
    return values


def check_settled(values):
    """Refuse a gain of either scenario that the record's last doubling still moved by more than SETTLED_DB."""
    moving = []
    for scenario, name in ((1, "gain_last_doubling_db"), (2, "jittery_last_doubling_db")):
        if name not in values:
            raise SettlingError(f"the figures hold no last doubling of scenario {scenario}")
        if not abs(values[name]) <= SETTLED_DB:
            moving.append(f"scenario {scenario} moved {values[name]:+.2f} dB")
    if moving:
        raise SettlingError(f"from 4 M to 8 M samples the gain of {' and '.join(moving)}, more than {SETTLED_DB} dB,"
                            " so the table has not converged")


def save(path, result, jittery, seeds, offsets, values):
    """Both scenarios' arrays and the comparator run, for the datasheet's plots."""
    np.savez(
        path,
        offsets_ps=np.asarray(result.offsets_ps, float),
        comparator_seeds=np.asarray(seeds, int),
        comparator_offsets_ps=np.asarray(offsets, float),
        gain_samples=np.array([samples for samples, _ in result.gains_db], int),
        gain_db=np.array([gain for _, gain in result.gains_db], float),
        frequency=np.asarray(result.frequency, float),
        spectrum_before_db=np.asarray(result.spectrum_before_db, float),
        spectrum_after_db=np.asarray(result.spectrum_after_db, float),
        table_ps=np.asarray(result.table, float),
        ceiling_table_ps=np.asarray(result.ceiling_table, float),
        jittery_gain_samples=np.array([samples for samples, _ in jittery.gains_db], int),
        jittery_gains_db=np.array([gain for _, gain in jittery.gains_db], float),
        jittery_spectrum_after_db=np.asarray(jittery.spectrum_after_db, float),
        jittery_table_ps=np.asarray(jittery.table, float),
        jittery_ceiling_table_ps=np.asarray(jittery.ceiling_table, float),
        noise_method=np.array(noise.METHOD),
        **{name: np.float64(value) for name, value in values.items()},
    )


def main():
    from hopjit import model

    folder = pathlib.Path(comparators.setting("SIGNOFF_DIR"))
    header, netlist = comparators.setting("SIGNOFF_HEADER"), comparators.setting("SIGNOFF_NETLIST")
    corner = comparators.setting("SIGNOFF_CORNER")
    sample = comparators.sample_seed()
    print(f"model: corner {corner} sample seed {sample}", file=sys.stderr, flush=True)

    # offsets of 40 seeded comparators
    seeds, offsets = comparators.measure(folder, header, netlist, sample, f"hopjit comparator offsets, corner {corner}, sample {sample}")
    mean, sigma = comparators.spread(offsets)
    print(f"comparator offsets: mean {mean:+.3f} ps, sigma {sigma:.3f} ps over {len(offsets)} seeds", file=sys.stderr, flush=True)

    # comparator noise from .noise
    estimate = noise.estimate(folder, header, netlist)

    # model over 8 M samples, drawn with the sample's seed
    print(f"running the model with seed {sample}", file=sys.stderr, flush=True)
    start = time.process_time()
    result = model.simulate(mean, sigma, estimate["noise_estimate_ps"], sample)
    for samples, gain in result.gains_db:
        print(f"model gain after {samples} samples: {gain:.2f} dB", file=sys.stderr)
    print(f"ceiling of a table of conditional means: {result.ceiling_db:.2f} dB", file=sys.stderr)
    print(f"centre error left by the trim search: {result.centre_error_ps:+.2f} ps", file=sys.stderr)
    print(f"model took {time.process_time() - start:.0f} CPU s", file=sys.stderr, flush=True)

    # scenario 2 on the same offsets, noise and seed
    print(f"running scenario 2 with seed {sample}", file=sys.stderr, flush=True)
    start = time.process_time()
    jittery = model.jittery.simulate(mean, sigma, estimate["noise_estimate_ps"], sample)
    for samples, gain in jittery.gains_db:
        print(f"scenario 2 gain after {samples} samples: {gain:.2f} dB", file=sys.stderr)
    print(f"scenario 2: b {jittery.b:.4f}, eq. 43 predicts {jittery.predicted_db:.2f} dB, centre error"
          f" {jittery.centre_error_ps:+.2f} ps", file=sys.stderr)
    print(f"scenario 2 took {time.process_time() - start:.0f} CPU s", file=sys.stderr, flush=True)

    values = {**figures(result, mean, sigma, estimate), **jittery_figures(jittery)}
    save(folder / "model.npz", result, jittery, seeds, offsets, values)
    print(f"noise_estimate_ps: {noise.METHOD}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"model bench took {used:.0f} CPU s in all", file=sys.stderr)

    # fail after printing when either table had not settled
    check_settled(values)


if __name__ == "__main__":
    try:
        main()
    except (comparators.ComparatorError, noise.NoiseError, SettlingError, ValueError, OSError) as error:
        raise SystemExit(f"model bench failed: {error}") from None
