"""Common-mode range from one search run of the transient bench, in SI units as CACE reads them."""
import math

DELAY_MAX = 350e-12
SIGN_MIN = 0.5


def postprocess(results, conditions):
    try:
        vcm = results["vcm"]
        delay = results["delay"]
        sign = results["sign"]
        vdd = float(conditions["vdd"])
    except KeyError as missing:
        raise ValueError(f"the search run lacks {missing}") from None
    if not vcm or not (len(vcm) == len(delay) == len(sign)):
        raise ValueError(f"the search run has {len(vcm)} Vcm, {len(delay)} delay and {len(sign)} sign values")
    if not all(math.isfinite(value) for value in vcm + delay + sign):
        raise ValueError("a search value is not a number")
    if any(later <= earlier for earlier, later in zip(vcm, vcm[1:])):
        raise ValueError(f"the search points do not rise: {vcm}")

    # longest run of passing points, the lower one on a tie
    best = None
    start = None
    for index, point in enumerate(zip(delay, sign)):
        passing = point[0] <= DELAY_MAX and point[1] >= SIGN_MIN
        if passing and start is None:
            start = index
        if start is not None and (not passing or index == len(vcm) - 1):
            end = index if passing else index - 1
            if best is None or end - start > best[1] - best[0]:
                best = (start, end)
            start = None

    # no passing point: the range is empty, reported as the search's far ends
    if best is None:
        low, high = vcm[-1], vcm[0]
    else:
        low, high = vcm[best[0]], vcm[best[1]]
    return {"cmr_low": [low], "cmr_high": [high], "cmr_headroom": [vdd - high]}
