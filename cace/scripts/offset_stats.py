"""Offset statistics over the mismatch samples of one condition, as the offset rows take them (volts)."""
import math
import statistics

SAMPLES = 30


def postprocess(results, conditions):
    values = results.get("offset")
    if values is None or len(values) != SAMPLES:
        count = "no" if values is None else len(values)
        raise ValueError(f"{count} offset samples at {conditions}, and the rows need {SAMPLES}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"an offset sample is not a number: {values}")

    # sample standard deviation, n - 1
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {
        "offset_sigma": [sigma],
        "offset_mean": [mean],
        "offset_low": [mean - 3 * sigma],
        "offset_high": [mean + 3 * sigma],
    }
