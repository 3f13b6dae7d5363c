import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_margin  # noqa: E402

CASES = Path(__file__).parent / "cases" / "loop_margin"


def two_pole_answer(dc_gain, first_pole, second_pole):
    """Crossover and margin of T = dc_gain / ((1 + jf/first_pole)(1 + jf/second_pole))."""
    a = 1 / first_pole ** 2 + 1 / second_pole ** 2
    b = 1 / (first_pole * second_pole) ** 2
    crossover = math.sqrt((-a + math.sqrt(a * a + 4 * b * (dc_gain ** 2 - 1))) / (2 * b))
    lag = math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))
    return crossover, 180 - lag


def run(tmp_path, *names):
    for k, name in enumerate(names, start=1):
        shutil.copy(CASES / name, tmp_path / f"loop_{k}.dat")
    return loop_margin.main([str(tmp_path), "loop", str(len(names))])


# known answers

def test_one_pole_loop():
    crossover, phase_margin = loop_margin.configuration_margin(CASES / "one_pole.dat")
    expected_crossover = 1e5 * math.sqrt(1000 ** 2 - 1)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(expected_crossover / 1e5)), abs=0.2)


def test_two_pole_loop():
    crossover, phase_margin = loop_margin.configuration_margin(CASES / "two_pole.dat")
    expected_crossover, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)


def test_sign_and_gain_matter():
    frequency, responses = loop_margin.read_injections(CASES / "two_pole.dat")
    gain = loop_margin.loop_gain(*responses)
    crossover, phase_margin = loop_margin.margin(frequency, gain)
    doubled_crossover, doubled_margin = loop_margin.margin(frequency, 2 * gain)
    assert doubled_crossover > 1.3 * crossover
    assert doubled_margin < phase_margin - 5
    _, negated_margin = loop_margin.margin(frequency, -gain)
    assert abs(negated_margin - phase_margin) > 170


def test_swapped_injections_differ():
    frequency, (voltage_node, voltage_current, current_node, current_current) = \
        loop_margin.read_injections(CASES / "two_pole.dat")
    _, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    swapped = loop_margin.loop_gain(current_node, current_current, voltage_node, voltage_current)
    try:
        _, swapped_margin = loop_margin.margin(frequency, swapped)
    except loop_margin.MarginError:
        return
    assert abs(swapped_margin - expected_margin) > 1


# the ports form: the opened loop's impedance matrix

def opened_loop(frequency, forward, node, control, coupling):
    """Impedance matrix of a loop opened between node a and control node b, with its nodal equations.

    A transconductance forward(f) from b sinks current at a, node and control are the admittances
    of a and b to ground, and a capacitance coupling joins a and b. Port 1 is a to b, port 2 a to
    ground, as in benches/loop.sp.
    """
    omega = 2j * np.pi * frequency
    admittance = np.zeros((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = node + omega * coupling
    admittance[:, 0, 1] = forward - omega * coupling
    admittance[:, 1, 0] = -omega * coupling
    admittance[:, 1, 1] = control + omega * coupling
    incidence = np.array([[1, 1], [-1, 0]])
    impedance = incidence.T @ np.linalg.inv(admittance) @ incidence
    return admittance, [impedance[:, 0, 0], impedance[:, 0, 1], impedance[:, 1, 0], impedance[:, 1, 1]]


def injected(admittance, voltage, current):
    """Node voltage at a and probe current, solving the closed loop with Tian's probe in it."""
    nodes, probe = [], []
    for matrix in admittance:
        system = np.array([[matrix[0, 0], matrix[0, 1], 1],
                           [matrix[1, 0], matrix[1, 1], -1],
                           [1, -1, 0]])
        solution = np.linalg.solve(system, np.array([current, 0, voltage], dtype=complex))
        nodes.append(solution[0])
        probe.append(solution[2])
    return np.array(nodes), np.array(probe)


FREQUENCY = np.logspace(3, 10, 141)


def test_ports_give_both_injections():
    omega = 2j * np.pi * FREQUENCY
    admittance, impedance = opened_loop(FREQUENCY, 2e-3 / (1 + FREQUENCY / 3e8), 1e-6 + omega * 1e-12,
                                        1e-9 + omega * 50e-15, 20e-15)
    derived = loop_margin.tian_from_ports(*impedance)
    expected = [*injected(admittance, 1, 0), *injected(admittance, 0, 1)]
    for got, want in zip(derived, expected):
        assert np.allclose(got, want, rtol=1e-9, atol=0)


def test_ports_two_pole_loop():
    control = 1e-9 + 2j * np.pi * FREQUENCY * 50e-15
    node = 1e-6 * (1 + 1j * FREQUENCY / 1e5) - control
    _, impedance = opened_loop(FREQUENCY, 1e-3 / (1 + 1j * FREQUENCY / 2e8), node, control, 0)
    gain = loop_margin.loop_gain(*loop_margin.tian_from_ports(*impedance))
    crossover, phase_margin = loop_margin.margin(FREQUENCY, gain)
    expected_crossover, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)


def test_ports_from_ngspice():
    # two_pole_ports.dat is what ngspice's sp analysis wrote for two_pole_ports.sp, the same loop
    crossover, phase_margin = loop_margin.configuration_margin(CASES / "two_pole_ports.dat", ports=True)
    expected_crossover, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)


def test_ports_swapped_differ():
    frequency, (z11, z12, z21, z22) = loop_margin.read_vectors(CASES / "two_pole_ports.dat")
    _, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    swapped = loop_margin.loop_gain(*loop_margin.tian_from_ports(z22, z21, z12, z11))
    try:
        _, swapped_margin = loop_margin.margin(frequency, swapped)
    except loop_margin.MarginError:
        return
    assert abs(swapped_margin - expected_margin) > 1


def test_ports_read_as_injections_differ():
    _, expected_margin = two_pole_answer(1000, 1e5, 2e8)
    try:
        _, margin = loop_margin.configuration_margin(CASES / "two_pole_ports.dat")
    except loop_margin.MarginError:
        return
    assert abs(margin - expected_margin) > 1


def test_ports_worst_in_both_orders(tmp_path, capsys):
    _, high = two_pole_answer(1000, 1e5, 2e8)
    control = 1e-9 + 2j * np.pi * FREQUENCY * 50e-15
    node = 1e-6 * (1 + 1j * FREQUENCY / 1e5) - control
    _, impedance = opened_loop(FREQUENCY, 1e-3 / (1 + 1j * FREQUENCY / 5e7), node, control, 0)
    columns = [FREQUENCY]
    for vector in impedance:
        columns += [vector.real, vector.imag]
    np.savetxt(tmp_path / "close.dat", np.column_stack(columns))
    shutil.copy(CASES / "two_pole_ports.dat", tmp_path / "far.dat")
    _, low = two_pole_answer(1000, 1e5, 5e7)
    for order in (("far.dat", "close.dat"), ("close.dat", "far.dat")):
        for k, name in enumerate(order, start=1):
            shutil.copy(tmp_path / name, tmp_path / f"loop_{k}.dat")
        assert loop_margin.main([str(tmp_path), "loop", "2", "--ports"]) == 0
        worst = float(capsys.readouterr().out.split("pm_deg = ")[1])
        assert worst == pytest.approx(low, abs=0.3)


def test_ports_unopened_loop_fails(tmp_path, capsys):
    data = np.loadtxt(CASES / "two_pole_ports.dat")
    data[10, 1:3] = 0
    np.savetxt(tmp_path / "loop_1.dat", data)
    assert loop_margin.main([str(tmp_path), "loop", "1", "--ports"]) == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert "loop_1.dat" in captured.err


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat"])
def test_ports_garbled_file_fails(tmp_path, capsys, name):
    shutil.copy(CASES / "two_pole_ports.dat", tmp_path / "loop_1.dat")
    shutil.copy(CASES / name, tmp_path / "loop_2.dat")
    assert loop_margin.main([str(tmp_path), "loop", "2", "--ports"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_ports_missing_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "two_pole_ports.dat", tmp_path / "loop_2.dat")
    assert loop_margin.main([str(tmp_path), "loop", "2", "--ports"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


# worst of several configurations

def test_worst_in_both_orders(tmp_path, capsys):
    _, high = two_pole_answer(1000, 1e5, 2e8)
    _, low = two_pole_answer(1000, 1e5, 5e7)
    assert high - low > 10
    for order in (("two_pole.dat", "two_pole_close.dat"), ("two_pole_close.dat", "two_pole.dat")):
        assert run(tmp_path, *order) == 0
        printed = capsys.readouterr().out
        worst = float(printed.split("pm_deg = ")[1])
        assert worst == pytest.approx(low, abs=0.3)


# inputs that must fail

def test_configuration_without_crossing_fails(tmp_path, capsys):
    assert run(tmp_path, "two_pole.dat", "no_crossing.dat", "one_pole.dat") == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert "loop_2.dat" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "two_pole.dat", tmp_path / "loop_1.dat")
    shutil.copy(CASES / "one_pole.dat", tmp_path / "loop_3.dat")
    assert loop_margin.main([str(tmp_path), "loop", "3"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat"])
def test_garbled_file_fails(tmp_path, capsys, name):
    assert run(tmp_path, "two_pole.dat", name) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_not_a_number_fails(tmp_path):
    data = np.loadtxt(CASES / "two_pole.dat")
    data[70, 3] = np.nan
    np.savetxt(tmp_path / "loop_1.dat", data)
    assert loop_margin.main([str(tmp_path), "loop", "1"]) == 1
