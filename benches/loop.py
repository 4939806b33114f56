import numpy

from waveform import MeasureError

# Largest phase of T at the first frequency that still reads as negative feedback
LOW_PHASE_DEG = 45.0


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin in degrees at the first fall of the gain through 0 dB.

    phase_deg is the continuous phase of the loop gain T, about 0 at low frequency for negative feedback,
    so the margin is 180 plus the phase at the crossover.
    """
    frequency, gain_db, phase_deg = (numpy.asarray(array, dtype=float) for array in (frequency, gain_db, phase_deg))
    if not (len(frequency) == len(gain_db) == len(phase_deg)) or len(frequency) < 2:
        raise MeasureError("loop gain needs at least two points of frequency, gain and phase")
    if not numpy.all(numpy.isfinite(gain_db)) or not numpy.all(numpy.isfinite(phase_deg)):
        raise MeasureError("loop gain has a value that is not finite")
    if abs(phase_deg[0]) > LOW_PHASE_DEG:
        raise MeasureError(f"loop phase is {phase_deg[0]:.1f} degrees at {frequency[0]:.3g} Hz, not near 0, "
                           "so the loop is not negative feedback there")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain is {gain_db[0]:.3g} dB at {frequency[0]:.3g} Hz, so the loop has no gain to cross over")
    falls = numpy.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if not len(falls):
        raise MeasureError("loop gain never falls through 0 dB in the sweep")

    # CROSSOVER
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    crossover = 10 ** (numpy.log10(frequency[index]) + share * (numpy.log10(frequency[index + 1]) - numpy.log10(frequency[index])))
    return 180.0 + phase, crossover
