#!/usr/bin/env python3
"""Model bench: missing-code yield of both searches and SNDR over seeded mismatch samples at one corner."""
import argparse
import os
import sys

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import figures  # noqa: E402
import params  # noqa: E402

SAMPLES = 200
SEED = 2026


def sample_rng(seed, corner, sample):
    return np.random.default_rng([seed, sum(map(ord, corner)), sample])


def one_sample(parameters, rng, sine, signal_bin, vref):
    """Codes of one mismatch sample: the ramp through both searches and the noisy sine."""
    array = parameters.array.drawn(parameters.unit_sigma, rng)
    offsets = parameters.drawn_offsets(rng)
    lsb = vref / 256
    inputs = figures.ramp()
    quiet = parameters.settings(offsets=offsets, noise=False, kt_c=False)
    redundant = converter.convert(array, inputs * lsb, quiet)
    plain = converter.convert(array, inputs * lsb, quiet, search=converter.plain)
    noisy = parameters.settings(offsets=offsets)
    codes = converter.convert(array, sine, noisy, rng=rng)
    return {
        "offsets": offsets,
        "missing": figures.missing_codes(redundant),
        "missing_plain": figures.missing_codes(plain),
        "sndr": figures.sndr_db(codes, signal_bin),
        "ramp": redundant,
        "sine": codes,
    }


def monte_carlo(parameters, samples, seed, corner):
    sine, signal_bin = figures.coherent_sine(full_scale=parameters.vref)
    return [one_sample(parameters, sample_rng(seed, corner, index), sine, signal_bin, parameters.vref)
            for index in range(samples)]


def summary(results):
    count = len(results)
    if count == 0:
        raise ValueError("no samples")
    good = sum(1 for result in results if not result["missing"])
    good_plain = sum(1 for result in results if not result["missing_plain"])
    missing = sum(len(result["missing"]) for result in results)
    missing_plain = sum(len(result["missing_plain"]) for result in results)
    sndr = [result["sndr"] for result in results]
    return {
        "nmc_yield_pct": 100.0 * good / count,
        "nmc_yield_plain_pct": 100.0 * good_plain / count,
        "missing_total": missing,
        "missing_plain_total": missing_plain,
        "sndr_db": min(sndr),
        "sndr_median_db": float(np.median(sndr)),
    }


def typical(results):
    """Index of the sample with the median SNDR."""
    order = np.argsort([result["sndr"] for result in results])
    return int(order[len(order) // 2])


def save_typical(results, folder, vref):
    """Ramp and sine codes of the typical sample, for the datasheet's plots."""
    index = typical(results)
    inputs = figures.ramp()
    dnl, inl = figures.linearity(inputs, results[index]["ramp"])
    sine, signal_bin = figures.coherent_sine(full_scale=vref)
    np.savez(os.path.join(folder, "typical.npz"), sample=index, inputs_lsb=inputs, ramp=results[index]["ramp"],
             sine=results[index]["sine"], signal_bin=signal_bin, dnl=dnl, inl=inl)
    return index, dnl, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    name, parameters = params.at_this_corner("model")
    if parameters is None:
        return 1
    results = monte_carlo(parameters, args.samples, args.seed, name)
    figures_found = summary(results)
    print(f"{args.samples} mismatch samples, seed {args.seed}: {figures_found['missing_total']} missing codes in all "
          f"with the redundant search, {figures_found['missing_plain_total']} with the plain search; "
          f"median SNDR {figures_found['sndr_median_db']:.2f} dB (comparator noise an estimate from .noise)")
    index, dnl, inl = save_typical(results, os.environ.get("SIGNOFF_DIR", "."), parameters.vref)
    main, secondary = results[index]["offsets"]
    print(f"typical sample {index} (median SNDR {results[index]['sndr']:.2f} dB): DNL {dnl.min():+.2f} to "
          f"{dnl.max():+.2f} LSB, INL {inl.min():+.2f} to {inl.max():+.2f} LSB, trip points {main * 1e3:+.2f} mV "
          f"main, {secondary * 1e3:+.2f} mV secondary")
    for key in ("nmc_yield_pct", "nmc_yield_plain_pct", "sndr_db"):
        print(f"{key} = {figures_found[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
