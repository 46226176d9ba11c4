# Ring jitter estimate from stage noise

import math

BOLTZMANN = 1.380649e-23


def accumulated(modes):
    """Rms timing jitter in seconds accumulated by a ring over its running time.

    modes: (running time s, noise current density A^2/Hz one-sided, charging current A) for
    each mode. While an edge crosses mid-swing, the node integrates the noise current over
    about one stage delay, so each transition adds a variance S * t_d / (2 I^2). One
    transition follows another every stage delay, so the stage delay cancels and a mode
    adds S * T / (2 I^2) over a running time T.
    """
    if not modes:
        raise ValueError("no ring mode given")
    total = 0.0
    for index, mode in enumerate(modes):
        if len(mode) != 3:
            raise ValueError(f"mode {index} needs running time, noise density and charging current")
        running, density, current = (float(value) for value in mode)
        if not all(map(math.isfinite, (running, density, current))):
            raise ValueError(f"mode {index} holds a value that is not finite: {mode}")
        if running < 0 or density < 0:
            raise ValueError(f"mode {index} has a negative running time or noise density: {mode}")
        if current == 0:
            raise ValueError(f"mode {index} has no charging current")
        total += density * running / (2 * current ** 2)
    return math.sqrt(total)


def running_times(f_low, ref_period, cycles=10):
    """Mean fast and slow running time of the ring in one conversion.

    Each residue lies between 0.5 and 1.5 periods of its clock, one period on average. The ring
    runs fast from Start to R_0, from each E_i to R_(i+1), and from E_9 until it is held at R_10,
    and slow from each R_i to E_i.
    """
    if not (f_low > 0 and ref_period > 0 and cycles >= 1):
        raise ValueError(f"f_low {f_low}, ref_period {ref_period} and cycles {cycles} must be positive")
    return (cycles + 1) * ref_period, cycles / f_low
