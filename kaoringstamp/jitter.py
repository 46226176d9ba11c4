# Ring jitter estimate from stage noise

import math
import re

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
    """Mean fast and slow running time of the ring in one conversion, from the cycle timing of conv_ctrl.

    Each cycle lasts two reference periods. At R_i the ring goes slow; the ring side sees the
    reference flag half a period later, on average half a slow period before its next falling
    edge, and takes E_i on the rising edge after that, so the ring runs slow for T_ref/2 + T_L
    on average and fast for the rest of the cycle. Before R_0 it runs fast for one reference
    period on average, and it is held from R_10.
    """
    if not (f_low > 0 and ref_period > 0 and cycles >= 1):
        raise ValueError(f"f_low {f_low}, ref_period {ref_period} and cycles {cycles} must be positive")
    slow = cycles * (ref_period / 2 + 1 / f_low)
    if slow >= cycles * 2 * ref_period:
        raise ValueError(f"a slow period of {1 / f_low:.4g} s leaves no fast running in a cycle of {2 * ref_period:.4g} s")
    return ref_period + cycles * 2 * ref_period - slow, slow


def wiring(text, net):
    """Total capacitance in farads of the capacitors that touch net in an extracted netlist.

    A coupling capacitor to another net counts in full, as if that net were still.
    """
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
    total, found = 0.0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c") or net not in words[1:3]:
            continue
        match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnu]?)f?", words[3].lower())
        if not match:
            raise ValueError(f"cannot read the capacitor {line.strip()}")
        total += float(match[1]) * units[match[2]]
        found += 1
    if not found:
        raise ValueError(f"no capacitor touches the net {net}")
    return total
