"""LDO error and noise model"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
VOUT_NOMINAL = 1.2


def thermal_density(resistance, temp_c):
    """Thermal noise of a resistor in V/rtHz: sqrt(4 k T R)."""
    if resistance < 0:
        raise ValueError(f"resistance {resistance} is negative")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def divider_ratio(top, bottom):
    """beta = Rb / (Rt + Rb)."""
    return bottom / (top + bottom)


def ratio_sigma(beta, top_sigma, bottom_sigma):
    """Spread of beta from its halves' relative spreads, uncorrelated.

    d(beta)/beta = (1 - beta) (dRb/Rb - dRt/Rt), so
    sigma(beta) = beta (1 - beta) sqrt(st^2 + sb^2)."""
    return beta * (1 - beta) * math.hypot(top_sigma, bottom_sigma)


def output_voltage(vref, offset, beta):
    """The loop holds fb at vref + offset, so vout = (vref + offset) / beta."""
    return (vref + offset) / beta


def output_error(vref, offset_mean, offset_sigma, beta_mean, beta_sigma, nominal=VOUT_NOMINAL):
    """Untrimmed output error in %: mean, sigma and |mean| + 3 sigma.

    The offset reaches vout through 1/beta, and the ratio error moves vout by
    -dbeta/beta, so to first order
    sigma(vout)/vout = sqrt((sigma_x / (vref + x))^2 + (sigma_beta / beta)^2)."""
    level = output_voltage(vref, offset_mean, beta_mean)
    mean = 100 * (level / nominal - 1)
    sigma = 100 * level / nominal * math.hypot(offset_sigma / (vref + offset_mean), beta_sigma / beta_mean)
    return mean, sigma, abs(mean) + 3 * sigma


def regulation(offset_from, offset_to, beta):
    """Output change in V between two conditions of load or VIN.

    The forward path needs fb - vref = x(I, VIN) to carry the load I. With a
    forward transconductance G from fb to the output current, x = I / G, so
    dVout/dI = 1 / (beta G), the open-loop output resistance over the loop
    gain. Over a wide range the change is the difference of x, through 1/beta.
    The pass devices' output conductance and each stage's supply gain enter x
    the same way when VIN moves."""
    return (offset_to - offset_from) / beta


def forward_gain(fixture_gain, fixture_beta):
    """Forward gain A from the closed-loop gain H of a fixture with a known divider.

    H = A / (1 + beta A), so A = H / (1 - beta H)."""
    return fixture_gain / (1 - fixture_beta * fixture_gain)


def closed_loop_gain(forward, beta):
    """Gain from the loop's input to vout: A / (1 + beta A) = (1/beta) T / (1 + T)."""
    return forward / (1 + beta * forward)


def output_noise(gain, densities):
    """Output noise density: |H| times the root sum of the input-referred densities."""
    total = sum(np.abs(np.asarray(density)) ** 2 for density in densities.values())
    return np.abs(gain) * np.sqrt(total)


def output_parts(gain, densities):
    """Each source's share of the output noise density, referred to vout."""
    return {name: np.abs(gain) * np.abs(np.asarray(density)) for name, density in densities.items()}


def delta_db(model, transistor):
    """Magnitude of the model's error in dB."""
    if model <= 0 or transistor <= 0:
        raise ValueError(f"noise densities must be positive, got {model} and {transistor}")
    return abs(20 * math.log10(model / transistor))


def statistics(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs at least two samples")
    return float(values.mean()), float(values.std(ddof=1))


def at_frequency(frequency, values, target):
    """Value at a frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency.min() <= target <= frequency.max():
        raise ValueError(f"{target} Hz is outside the sweep {frequency.min()} to {frequency.max()} Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), np.asarray(values, dtype=float)))
