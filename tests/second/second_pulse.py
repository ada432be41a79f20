#!/usr/bin/env python3
"""Second simulation of the CLK minimum pulse widths of ocd_dbuf_1 at tt.

Each width is found by bisection over the CLK pulse of pulse_low.sp or pulse_high.sp, a
single copy of the cell run by ngspice in its own temporary folder for every step. Every
run also measures the pulse it drew between CLK's 50 % crossings, and a run whose width
differs from the one asked for, or whose low pulse did not follow a true evaluation, is
an error rather than a pass or a fail.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from second_simulation import (NETLIST, SECOND, SimulationError, figure, least_passing,
                               run_deck)

# search, in ns
WIDTH_LOW = 0.005
WIDTH_HIGH = 0.5
STEPS = 12

# pass criteria, as fractions of VDD
LOW_Z_LIMIT = 0.1
HIGH_Z_LIMIT = 0.9
TRUE_Z_LIMIT = 0.9

# drawn width against the one asked for, in ns
WIDTH_MATCH = 1e-4


def drawn_width(figures, name, width, deck):
    drawn = figure(figures, name, deck) * 1e9
    if abs(drawn - width) > WIDTH_MATCH:
        raise SimulationError(f"{deck} drew a {name} of {drawn:.5f} ns for {width:.5f} ns")


# pass criteria
def low_works(figures, width, deck="pulse_low.sp"):
    drawn_width(figures, "clk_low", width, deck)
    if figure(figures, "z_true", deck) <= TRUE_Z_LIMIT:
        raise SimulationError(f"Z did not rise in the true evaluation of {deck}")
    return figure(figures, "z_end", deck) < LOW_Z_LIMIT


def sequence_works(figures, width, deck="pulse_sequence.sp"):
    """Both loads of ocd_dor4_1 must end the false evaluation low after a true one with every input high."""
    drawn_width(figures, "clk_low", width, deck)
    if figure(figures, "z_true", deck) <= TRUE_Z_LIMIT:
        raise SimulationError(f"Z did not rise in the true evaluation of {deck}")
    return all(figure(figures, name, deck) < LOW_Z_LIMIT for name in ("z_light", "z_heavy"))


def high_works(figures, width, deck="pulse_high.sp"):
    drawn_width(figures, "clk_high", width, deck)
    return figure(figures, "z_peak", deck) > HIGH_Z_LIMIT


# measurements
def pulse_width(deck, works, netlist):
    def passes(width):
        return works(run_deck(deck, netlist, {"width": width}), width, deck)

    return least_passing(passes, WIDTH_LOW, WIDTH_HIGH, STEPS)


def min_pulse_width_low(netlist=NETLIST):
    return pulse_width(SECOND / "pulse_low.sp", low_works, netlist)


def min_pulse_width_high(netlist=NETLIST):
    return pulse_width(SECOND / "pulse_high.sp", high_works, netlist)


def simulate(netlist=NETLIST):
    """Both widths in ns, the two searches side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(min_pulse_width_low, netlist)
        high = pool.submit(min_pulse_width_high, netlist)
        return {"min_pulse_width_low": low.result(), "min_pulse_width_high": high.result()}


if __name__ == "__main__":
    values = simulate(Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST)
    for name, value in values.items():
        print(f"{name}_ns = {value:.5f}")
