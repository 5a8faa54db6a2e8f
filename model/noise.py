"""Thermal output noise of the read configuration."""

import math

import numpy as np

from model.transfer import effective_load, noise_gain, time_constant

BOLTZMANN = 1.380649e-23


def thermal_noise(excess_noise, gain, capacitance, temperature):
    """sqrt(gamma NG kT/C), in V rms."""
    return math.sqrt(excess_noise * gain * BOLTZMANN * temperature / capacitance)


def output_noise(params):
    return thermal_noise(params.excess_noise, noise_gain(params), effective_load(params), params.temperature_k)


def input_noise_density(params):
    """White input-referred density 4kT gamma/gm, in V^2/Hz."""
    return 4 * BOLTZMANN * params.temperature_k * params.excess_noise / params.gm_s


def closed_loop_bandwidth(params):
    """1/(2 pi tau), in Hz."""
    return 1 / (2 * math.pi * time_constant(params))


def output_noise_density(params, frequency):
    """Output density of the single-pole closed loop, in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    corner = closed_loop_bandwidth(params)
    return noise_gain(params) * np.sqrt(input_noise_density(params) / (1 + (frequency / corner) ** 2))
