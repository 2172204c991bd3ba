# =============================================================================
# loops.py  Loop gain by double injection at a port pair
# =============================================================================
#
# A loop is broken between two nets that the level above joins: the return
# side, which the loop drives, and the forward side, which feeds the next
# element of the loop. The bench puts a 0 V source there, positive terminal
# on the forward side, and runs .ac twice:
#
#   voltage run   the source carries ac V, no current injected
#   current run   the source carries 0 V, ac J injected into the return side
#
# From the return voltage of the first run and the source current of the
# second (ngspice's i(v), into the positive terminal), the voltage and current
# loop gains combine into the loop gain L of a closed loop A/(1+L), exact for
# a bilateral break (Middlebrook's double injection, as Tian et al. put it in
# one source). With the terminals swapped the result is -L/(1+2L), so the
# orientation matters.

import numpy as np

from measure import figures


def loop_gain(v_return, volts, i_probe, amps):
    """L from the voltage run's return voltage and the current run's probe
    current, for a probe of ac `volts` and an injection of ac `amps`."""
    v_return = np.asarray(v_return, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if v_return.shape != i_probe.shape or v_return.ndim != 1 or len(v_return) < 2:
        raise ValueError("the two runs must be 1-D and of one length")
    if not (np.all(np.isfinite(v_return)) and np.all(np.isfinite(i_probe))):
        raise ValueError("the runs hold NaN or inf")
    if not (volts != 0 and amps != 0):
        raise ValueError("probe voltage and injected current must be non-zero")

    v_forward = v_return + volts
    i_forward = -i_probe
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise ValueError("the forward side carries nothing, so the probe is not in a loop")

    voltage_gain = -v_return / v_forward
    current_gain = (amps - i_forward) / i_forward
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def summary(freq, gain):
    """Margin of a loop that crosses unity, else its peak gain in dB.

    Returns (margin_deg or None, peak_db). A loop whose gain stays below 1
    cannot oscillate and has no crossover."""
    freq, gain = figures._sweep(freq, gain)
    peak_db = float(20 * np.log10(np.max(np.abs(gain))))
    if not figures.crosses_unity(freq, gain):
        return None, peak_db
    return figures.phase_margin_deg(freq, gain), peak_db
