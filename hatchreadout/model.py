"""Error and noise model of one column.

Voltages at the column are in mV, a column fall (a photoelectron) being positive. out - outr at
the strobe rises with the column fall by the gain, so the latch decides 1 once

    gain * (fall - reference) + output_offset > latch_offset

where reference = vstep * cref / cs * window / (window - arrival) is the column fall that the REF step
cancels. The REF step reaches the gates as the transfer opens, while the column step arrives through the
follower and the line a mean time `arrival` later, so less of it is transferred in the `window` from the
transfer to the strobe, and the gain, measured from column steps, carries that loss.
"""
import math

import numpy as np
from scipy.stats import norm

SIGNAL_MV = 1.0
READ_NOISE_MV = 0.15

BLOCK_FIGURES = ("reference_step_mv", "cref_ff", "cs_ff", "column_arrival_ns", "transfer_window_ns", "gain",
                 "output_offset_mv", "latch_offset_mv", "noise_cta_nodes_uv", "noise_clamp_uv", "noise_sink_uv",
                 "noise_output_uv")


class ModelError(Exception):
    pass


def reference_threshold_mv(reference_step_mv, cref, cs, arrival_ns=0.0, window_ns=1.0):
    if not arrival_ns < window_ns:
        raise ModelError(f"the column step arrives {arrival_ns} ns after the transfer, past its {window_ns} ns window")
    return reference_step_mv * cref / cs * window_ns / (window_ns - arrival_ns)


def threshold_mv(reference_step_mv, cref, cs, gain, output_offset_mv, latch_offset_mv, arrival_ns=0.0, window_ns=1.0):
    """Column fall at which the latch turns."""
    if gain <= 0:
        raise ModelError(f"gain {gain} must be positive")
    reference = reference_threshold_mv(reference_step_mv, cref, cs, arrival_ns, window_ns)
    return reference + (latch_offset_mv - output_offset_mv) / gain


def input_noise_mv(terms_uv):
    """Input-referred noise from independent terms at the column."""
    return 1e-3 * math.sqrt(sum(term ** 2 for term in terms_uv))


def threshold_sigma_mv(shares_mv):
    """Threshold spread from independent mismatch shares at the column."""
    return math.sqrt(sum(share ** 2 for share in shares_mv))


def miss_probability(threshold, noise, signal=SIGNAL_MV):
    """A photoelectron missed: the signal plus noise falls short of the threshold."""
    return norm.cdf((threshold - signal) / noise)


def false_count_probability(threshold, noise):
    """A count with no photoelectron: noise alone crosses the threshold."""
    return norm.sf(threshold / noise)


def total_noise_mv(read_noise, circuit_noise=0.0):
    return math.hypot(read_noise, circuit_noise)


def bit_error_rate(threshold, read_noise=READ_NOISE_MV, circuit_noise=0.0, ones=0.5):
    """Error rate of one column with a fixed threshold, a share `ones` of the jots holding a photoelectron."""
    noise = total_noise_mv(read_noise, circuit_noise)
    if noise <= 0:
        raise ModelError("the noise must be positive")
    return ones * miss_probability(threshold, noise) + (1 - ones) * false_count_probability(threshold, noise)


def population_bit_error_rate(median, sigma, read_noise=READ_NOISE_MV, circuit_noise=0.0, ones=0.5, points=41):
    """Error rate averaged over columns whose thresholds spread normally about the median."""
    if sigma == 0:
        return bit_error_rate(median, read_noise, circuit_noise, ones)
    nodes, weights = np.polynomial.hermite_e.hermegauss(points)
    rates = [bit_error_rate(median + sigma * node, read_noise, circuit_noise, ones) for node in nodes]
    return float(np.dot(weights, rates) / weights.sum())


def figures_from(values):
    """The block figures, each present and finite."""
    figures = {}
    for name in BLOCK_FIGURES:
        if name not in values:
            raise ModelError(f"block figure {name} is missing")
        try:
            value = float(values[name])
        except (TypeError, ValueError):
            raise ModelError(f"block figure {name} is not a number: {values[name]!r}")
        if not math.isfinite(value):
            raise ModelError(f"block figure {name} is {value}")
        figures[name] = value
    for name in ("cref_ff", "cs_ff", "gain", "transfer_window_ns"):
        if figures[name] <= 0:
            raise ModelError(f"block figure {name} must be positive, not {figures[name]}")
    return figures


def predict(values, read_noise=READ_NOISE_MV):
    """The model's figures from the block figures."""
    figures = figures_from(values)
    arrival = (figures["column_arrival_ns"], figures["transfer_window_ns"])
    threshold = threshold_mv(figures["reference_step_mv"], figures["cref_ff"], figures["cs_ff"],
                             figures["gain"], figures["output_offset_mv"], figures["latch_offset_mv"], *arrival)
    noise = input_noise_mv([figures[name] for name in BLOCK_FIGURES if name.startswith("noise_")])
    total = total_noise_mv(read_noise, noise)
    return {
        "model_threshold_mv": threshold,
        "model_reference_mv": reference_threshold_mv(figures["reference_step_mv"], figures["cref_ff"],
                                                     figures["cs_ff"], *arrival),
        "model_noise_mv": noise,
        "model_miss_percent": 100 * miss_probability(threshold, total),
        "model_false_percent": 100 * false_count_probability(threshold, total),
        "ber_percent": 100 * bit_error_rate(threshold, read_noise, noise),
    }
