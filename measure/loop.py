"""Loop gain by Tian's method (two injections at one break point) and its phase margin.

At the break, a voltage source v_z runs from the amplifier's output o to the feedback return f
(v_f = v_o + v_z), and a current source i_z can push current into o.

    voltage injection (v_z = 1, i_z = 0):  T_v = -v_o / v_f
    current injection (v_z = 0, i_z = 1):  T_i = i_y / i_x,   i_x = current from o into f,
                                                                i_y = i_z - i_x (into the amplifier)
    T = (T_v T_i - 1) / (T_v + T_i + 2)

Phase margin: 180 degrees plus the unwrapped phase of T where |T| first falls through 1.
"""
import numpy as np

from . import MeasureError


def loop_gain(v_o, v_f, i_x, i_z=1.0):
    v_o, v_f, i_x = (np.asarray(x, complex) for x in (v_o, v_f, i_x))
    if not v_o.shape == v_f.shape == i_x.shape:
        raise MeasureError("the injections' vectors differ in length")
    if np.any(v_f == 0) or np.any(i_x == 0):
        raise MeasureError("a zero at the break: the loop is not closed through it")
    t_v = -v_o / v_f
    t_i = (i_z - i_x) / i_x
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def sweep(freq, gain, finite=True):
    """freq and gain as arrays, after the checks every reading of a loop gain needs: three or more
    points on a rising frequency grid, and (with finite) no gain that is not finite."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or freq.shape != gain.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("a loop gain needs three or more points on a rising frequency grid")
    if finite and not np.all(np.isfinite(gain)):
        raise MeasureError("a loop gain that is not finite")
    return freq, gain


def phase_margin(freq, gain):
    """(phase margin in degrees, crossover frequency in Hz) of loop gain T over freq."""
    freq, gain = sweep(freq, gain, finite=False)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz: no crossover to find")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain does not fall below 1 in the sweep")
    k = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.0f} degrees at the low end: positive feedback or a sign slip")
    # interpolate on log frequency and log magnitude between the two points around the crossing
    w = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = float(np.exp(np.log(freq[k - 1]) + w * (np.log(freq[k]) - np.log(freq[k - 1]))))
    phase_at = phase[k - 1] + w * (phase[k] - phase[k - 1])
    return float(180 + phase_at), crossover


def vector_margin(freq, gain):
    """(least |1 + T| over the whole sweep, its frequency in Hz): how near the Nyquist curve comes
    to -1 anywhere in the band, later unity crossings and returns of |T| above 1 included (review
    of the first cut, C6). 1 or more is as far as a loop that never turns positive."""
    freq, gain = sweep(freq, gain)
    distance = np.abs(1 + gain)
    k = int(np.argmin(distance))
    return float(distance[k]), float(freq[k])


def positive_feedback_gain(freq, gain, within_deg=10.0):
    """(loop gain at the lowest frequency, that frequency in Hz) of a positive-feedback loop: the
    share of a signal that returns in phase, -T (T is the return ratio as loop_gain gives it, positive
    for negative feedback). The phase of -T at the lowest frequency must lie within within_deg of 0;
    a loop that returns the signal inverted there is negative feedback and takes phase_margin. A
    positive-feedback loop holds its operating point while this gain is under 1."""
    freq, gain = sweep(freq, gain)
    returned = -gain[0]
    angle = float(np.degrees(np.angle(returned)))
    if abs(angle) > within_deg:
        raise MeasureError(f"the loop returns the signal at {angle:.0f} degrees at {freq[0]:g} Hz, not in phase: "
                           "not positive feedback there (use phase_margin)")
    return float(abs(returned)), float(freq[0])


def largest_gain(freq, gain):
    """(largest |T| over the sweep, its frequency in Hz): under 1 everywhere, the Nyquist curve stays
    inside the unit circle and can't reach -1, whatever its phase."""
    freq, gain = sweep(freq, gain)
    k = int(np.argmax(np.abs(gain)))
    return float(abs(gain[k])), float(freq[k])
