"""The sample standard deviation of the offset over the mismatch samples of one condition set."""

import statistics


# With collate, CACE hands this every sample of one corner and temperature at once.
def postprocess(results, conditions):
    return {"vos_sigma": [statistics.stdev(results["vos"])]}
