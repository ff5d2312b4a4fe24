"""The line-coil cascade of tools/phase_coils.py on sections with known answers."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import GRID_HZ

spec = importlib.util.spec_from_file_location(
    "phase_coils", Path(__file__).resolve().parents[1] / "tools" / "phase_coils.py")
phase_coils = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_coils)


def through(n=len(GRID_HZ), delay_deg=0.0):
    s = np.zeros((n, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = np.exp(-1j * np.deg2rad(delay_deg))
    return s


def test_abcd_round_trip():
    rng = np.random.default_rng(3)
    s = 0.3 * (rng.standard_normal((21, 2, 2)) + 1j * rng.standard_normal((21, 2, 2)))
    s[:, 1, 0] += 0.6
    s[:, 0, 1] = s[:, 1, 0]
    assert np.allclose(phase_coils.s_from_abcd(phase_coils.abcd_from_s(s)), s, atol=1e-12)


def test_shunt_node_between_two_ports():
    y = 1j * 2 * math.pi * GRID_HZ * 40e-15
    gamma = (1 - y * 50) / (1 + y * 50)
    s = phase_coils.s_from_abcd(phase_coils.shunt(y))
    assert np.allclose(s[:, 1, 0], 2 / (2 + y * 50))
    assert np.allclose(-(1 - gamma) / (1 + gamma) / (2 + (1 - gamma) / (1 + gamma)), s[:, 0, 0])


def ideal_sections():
    """Each bit a lossless delay of its own step; the 11.25 deg node empty in both codes."""
    sections = {0: [], 1: []}
    for names, bit in phase_coils.SECTIONS:
        step = 11.25 * (1 << bit)
        if len(names.split()) == 1:
            # a node with nothing on it in code 0; an ideal shunt cannot shift without loss
            sections[0].append(np.ones(len(GRID_HZ), dtype=complex))
            sections[1].append(np.ones(len(GRID_HZ), dtype=complex))
        else:
            sections[0].append(through())
            sections[1].append(through(delay_deg=step))
    return sections


def test_cascade_of_ideal_bits_shifts_by_their_steps():
    sections = ideal_sections()
    values = dict.fromkeys(phase_coils.COILS, 0.0)
    wires = dict(phase_coils.WIRES)
    phase_coils.WIRES.update(dict.fromkeys(phase_coils.COILS, 0.0))
    try:
        s = phase_coils.cascade(GRID_HZ, sections, values)
    finally:
        phase_coils.WIRES.update(wires)
    for code in range(32):
        lag = 11.25 * (code & ~1)
        assert np.allclose(s[code, :, 1, 0], np.exp(-1j * np.deg2rad(lag)))


def test_order_and_dropped_coils():
    sections = ideal_sections()
    values = dict.fromkeys(phase_coils.COILS, 100e-12)
    order = (4, 3, 2, 1, 0)
    s = phase_coils.cascade(GRID_HZ, sections, values, order=order, dropped=phase_coils.COILS)
    for code in range(32):
        assert np.allclose(s[code, :, 1, 0], np.exp(-1j * np.deg2rad(11.25 * (code & ~1))))
    # a kept coil still loads the line, whatever the order
    kept = phase_coils.cascade(GRID_HZ, sections, values, order=order, dropped=("l0", "l1", "l2", "l3", "l4"))
    assert not np.allclose(kept[0, :, 1, 0], 1)
