"""Crossover and phase margin of loops measured with Tian's probe, from ngspice wrdata files."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MarginError(Exception):
    pass


def read_injections(path, ports=False):
    """Frequency and the four complex responses of one configuration.

    The file holds one scale and four complex vectors (wr_singlescale): the probed node voltage and
    the probe current under voltage injection, then the same two under current injection. With
    ports, the four vectors are instead z11, z12, z21 and z22 of the loop opened at the probe, port 1
    across the break and port 2 from ground into the probed node, and the responses are derived.
    """
    frequency, vectors = read_vectors(path)
    if not ports:
        return frequency, vectors
    try:
        return frequency, tian_from_ports(*vectors)
    except MarginError as error:
        raise MarginError(f"{path}: {error}") from None


def read_vectors(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MarginError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 9:
        raise MarginError(f"{path}: expected a scale and four complex vectors (9 columns), "
                          f"found {data.shape[1]} columns in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: holds a value that is not a number")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{path}: frequencies are not positive and rising")
    responses = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4)]
    return frequency, responses


def tian_from_ports(z11, z12, z21, z22):
    """Tian's four responses from the impedance matrix of the loop opened at the probe.

    Voltage injection drives port 1 with 1 V and leaves port 2 open; current injection drives
    1 A into port 2 with port 1 shorted. The probe current flows from the probed node into the
    break, against port 1's current.
    """
    if np.any(z11 == 0):
        raise MarginError("z11 is zero: the ports do not open the loop")
    return z21 / z11, -1 / z11, z22 - z12 * z21 / z11, z12 / z11


def loop_gain(voltage_node, voltage_current, current_node, current_current):
    """Tian's loop gain, with the sign that makes a stable negative-feedback loop start near 0 deg."""
    x = 2 * (voltage_current * current_node - voltage_node * current_current) + voltage_node + current_current
    return -1 / (1 - 1 / x)


def margin(frequency, gain):
    """Crossover frequency and phase margin at the first fall of |T| through 1.

    The phase is unwrapped from the lowest frequency, as ngspice's cph does, and both quantities are
    interpolated on a logarithmic frequency scale.
    """
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if len(falls) == 0:
        raise MarginError(f"|T| does not fall through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
                          f"(from {magnitude_db[0]:.1f} to {magnitude_db[-1]:.1f} dB)")
    k = falls[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_crossover = math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    lag = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 10 ** log_crossover, 180 + lag


def configuration_margin(path, ports=False):
    frequency, responses = read_injections(path, ports)
    try:
        return margin(frequency, loop_gain(*responses))
    except MarginError as error:
        raise MarginError(f"{path}: {error}") from None


def worst_margin(paths, ports=False):
    """Margins of every configuration in order, and the least of them."""
    results = [configuration_margin(path, ports) for path in paths]
    if not results:
        raise MarginError("no configuration to judge")
    return results, min(phase_margin for _, phase_margin in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run's folder")
    parser.add_argument("prefix", help="files are PREFIX_1.dat to PREFIX_COUNT.dat")
    parser.add_argument("count", type=int, help="how many configurations the deck measured")
    parser.add_argument("--ports", action="store_true",
                        help="files hold the opened loop's impedance matrix instead of both injections")
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("count must be at least 1")
    paths = [arguments.folder / f"{arguments.prefix}_{k}.dat" for k in range(1, arguments.count + 1)]
    try:
        results, worst = worst_margin(paths, arguments.ports)
    except MarginError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for path, (crossover, phase_margin) in zip(paths, results):
        print(f"{path.stem}: crossover {crossover:.4g} Hz, margin {phase_margin:.2f} deg")
    print(f"pm_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
