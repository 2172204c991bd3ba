#!/usr/bin/env python3
# ============================================================================
# startup_post.py    settling times from the startup deck's transient
# ============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import figures  # noqa: E402

BAND = 0.01                 # of the final value
FLAT_FRACTION = 0.1         # of the record, must hold within a quarter band
REST_LEVEL = 1e-6           # V, a stimulus at rest
CASES = ("ramp", "enable")
SIGNALS = ("vf", "vt", "cm")


class StartupError(RuntimeError):
    pass


def settle_time(t, v, start, band=BAND, flat_fraction=FLAT_FRACTION):
    """Time from start until v stays within band (relative) of its final value.

    The final value is the last sample, so the record must end flat: its
    last flat_fraction must stay within a quarter of the band.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("time and signal must be 1-D and of one length (4 points or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds NaN or inf")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must increase")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} s lies outside the record")
    final = v[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no meaning")
    limit = band * abs(final)
    tail = t >= t[-1] - flat_fraction * (t[-1] - t[0])
    if np.max(np.abs(v[tail] - final)) > limit / 4:
        raise ValueError("signal is still moving at the end of the record")
    outside = np.nonzero(np.abs(v - final) > limit)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    # crossing into the band between samples k and k+1
    error_k = abs(v[k] - final) - limit
    error_next = abs(v[k + 1] - final) - limit
    fraction = error_k / (error_k - error_next)
    crossing = t[k] + fraction * (t[k + 1] - t[k])
    return max(0.0, float(crossing - start))


def event_start(t, stimulus):
    """Last time at which a stimulus that rests at 0 V leaves rest."""
    t = np.asarray(t, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    resting = np.abs(stimulus) <= REST_LEVEL
    if not resting[0]:
        raise ValueError("the stimulus does not start at rest")
    changes = np.count_nonzero(resting[1:] != resting[:-1])
    if changes == 0:
        raise ValueError("the stimulus never leaves rest")
    if changes > 1:
        raise ValueError("the stimulus leaves rest more than once")
    return float(t[np.nonzero(resting)[0][-1]])


def settling(data):
    """Settling time of each signal of each case, from its own event."""
    times = {}
    t = data["time"]
    for case in CASES:
        start = event_start(t, data[case])
        for signal in SIGNALS:
            times[(case, signal)] = settle_time(t, data[f"{case}_{signal}"], start)
    return times


def final_state(data):
    """Regulated state at the end of the EN run, in mV where it is an error."""
    return {
        "vf_v": float(data["enable_vf"][-1]),
        "vt_v": float(data["enable_vt"][-1]),
        "tia_cm_error_mv": 1e3 * float(data["tia_error"][-1]),
        "sense_offset_mv": 1e3 * float(data["sense"][-1]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not pathlib.Path(folder).is_dir():
        print("startup_post: SIGNOFF_DIR does not name the run folder", file=sys.stderr)
        return 1
    try:
        data = figures.read_wrdata(pathlib.Path(folder) / "startup.txt")
        times = settling(data)
        state = final_state(data)
    except KeyError as missing:
        print(f"startup_post: startup.txt has no column {missing}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    for (case, signal), value in times.items():
        print(f"{case:6} {signal}: within 1 % after {value * 1e6:.3f} us")
    for case in CASES:
        (_, signal), worst = figures.worst_excess({k: v for k, v in times.items() if k[0] == case})
        print(f"settle_{case}_us = {worst * 1e6:.4f}")
    (case, signal), worst = figures.worst_excess(times)
    print(f"last to settle: {signal} after the {case}")
    print(f"settle_us = {worst * 1e6:.4f}")
    for name, value in state.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
