# ----------------------------------------------------------------------------
# compression.py 1 dB compression point from a power sweep
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class SweepError(ValueError):
    pass


@dataclass
class Compression:
    p1db_dbm: float
    gain_ss_db: float
    lower_bound: bool
    worst_gain_db: float


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input-referred point where gain falls `drop_db` below its small-signal value.

    Steps may come in any order. The small-signal gain is the gain of the
    lowest input step. The crossing is interpolated linearly in dB between
    the two steps that bracket it. A sweep whose gain stays within
    `drop_db` through its top step gives that step as a lower bound.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.shape != gain_db.shape or input_dbm.size < 2:
        raise SweepError("a sweep needs at least two steps, each with one gain")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(gain_db))):
        raise SweepError("a step holds a non-finite value")

    order = np.argsort(input_dbm, kind="stable")
    input_dbm, gain_db = input_dbm[order], gain_db[order]
    if np.any(np.diff(input_dbm) == 0):
        raise SweepError("two steps share one input power")

    gain_ss = gain_db[0]
    deficit = gain_ss - gain_db
    worst = float(np.min(gain_db))

    below = np.nonzero(deficit >= drop_db)[0]
    if below.size == 0:
        return Compression(float(input_dbm[-1]), float(gain_ss), True, worst)

    upper = below[0]
    lower = upper - 1
    share = (drop_db - deficit[lower]) / (deficit[upper] - deficit[lower])
    p1db = input_dbm[lower] + share * (input_dbm[upper] - input_dbm[lower])
    return Compression(float(p1db), float(gain_ss), False, worst)
