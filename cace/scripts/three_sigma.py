import math
import statistics


def postprocess(results, conditions):
    values = results.get("residual", [])
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"residual: {len(values)} samples, at least two finite ones needed")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"residual_3sigma": [mean - 3 * sigma, mean + 3 * sigma], "residual_mean": [mean], "residual_sigma": [sigma]}
