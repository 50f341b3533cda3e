"""Equations of the read: the split at SAE and the chance that a bit reads wrong."""

import math

import numpy as np

Z_95 = 1.959964  # two-sided 95%


class ModelError(Exception):
    pass


# split at SAE

def replica_time(c_rbl, vdd, vref, k, i_dummy):
    # doc/model.rst, Split: RBL from VDD to VREF by k dummy cells
    return c_rbl * (vdd - vref) / (k * i_dummy)


def window(t_replica, t_sense):
    # doc/model.rst, Split: wordline to SAE
    return t_replica + t_sense


def split(i_cell, c_bl, t_window):
    # doc/model.rst, Split: constant current into the bitline
    return i_cell * t_window / c_bl


def split_error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"the transistors' split is {transistors * 1e3:.1f} mV, not a split")
    return abs(model - transistors) / transistors * 100


def line_share(line_split, bitline_split):
    # doc/model.rst, Read failure: part of the bitline split that reaches the sense amplifier
    if not 0 < line_split <= bitline_split * 1.05:
        raise ModelError("the data lines' split is not the bitlines' carried through the read gate")
    return line_split / bitline_split


# samples and their spreads

def mean_and_sigma(samples, name, least=8):
    values = np.asarray(samples, dtype=float)
    if values.size < least:
        raise ModelError(f"{name}: {values.size} samples, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: a sample is not a number")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise ModelError(f"{name}: the samples do not spread, so no sigma can be drawn from them")
    return float(np.mean(values)), sigma


def skewness(samples):
    values = np.asarray(samples, dtype=float)
    deviations = values - np.mean(values)
    return float(np.mean(deviations ** 3) / np.mean(deviations ** 2) ** 1.5)


def positive(samples, name):
    values = np.asarray(samples, dtype=float)
    if np.any(values <= 0):
        raise ModelError(f"{name}: a sample at or below zero has no logarithm")
    return values


def chi_square_quantile(z, freedom):
    # Wilson and Hilferty, The distribution of chi-square: within 0.1% from 15 degrees
    ratio = 2 / (9 * freedom)
    return freedom * (1 - ratio + z * math.sqrt(ratio)) ** 3


def sigma_upper(sigma, samples):
    # doc/model.rst, Spreads: upper end of the 95% interval of a normal sample's sigma
    freedom = samples - 1
    return sigma * math.sqrt(freedom / chi_square_quantile(-Z_95, freedom))


def mean_upper(mean, sigma, samples):
    # doc/model.rst, Spreads: either sign of the mean hurts one data value
    return abs(mean) + Z_95 * sigma / math.sqrt(samples)


def window_sigma(t_replica, replica_fraction, sense_sigma):
    # doc/model.rst, Read failure: replica's k cells and the comparator, independent
    return math.hypot(t_replica * replica_fraction, sense_sigma)


def check_cell_spread(sigma, mean):
    # doc/model.rst, Read failure: a cell 6 sigma weak must still conduct
    if not sigma / mean < 1 / 6:
        raise ModelError(f"the cell current spreads {sigma / mean * 100:.1f}% a sigma, "
                         "wider than the 16.7% at which no split reaches 6 sigma")


# tails

def normal_tail(z):
    # chance that a standard normal variable lies below -z
    return 0.5 * math.erfc(z / math.sqrt(2))


def sigmas_of(probability):
    if not 0 < probability < 0.5:
        raise ModelError(f"no z for a probability of {probability:g}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if normal_tail(middle) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fail_given_current(current, t_window, sigma_window, c_bl, share, offset_mean, offset_sigma):
    # doc/model.rst, Read failure: split at the amplifier less its offset, below zero
    margin = share * split(current, c_bl, t_window) - offset_mean
    spread = np.hypot(offset_sigma, share * split(current, c_bl, sigma_window))
    return np.vectorize(normal_tail)(margin / spread)


def normal_density(x, mean, sigma):
    return np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))


def fail_normal_current(i_mean, i_sigma, **read):
    # cell current normal; currents at or below zero give no split and fail
    currents = np.linspace(i_mean - 40 * i_sigma, i_mean + 12 * i_sigma, 40001)
    density = normal_density(currents, i_mean, i_sigma)
    return float(np.trapezoid(density * fail_given_current(currents, **read), currents))


def fail_lognormal_current(log_mean, log_sigma, **read):
    # cell current log-normal, integrated over its logarithm
    logs = np.linspace(log_mean - 40 * log_sigma, log_mean + 12 * log_sigma, 40001)
    density = normal_density(logs, log_mean, log_sigma)
    return float(np.trapezoid(density * fail_given_current(np.exp(logs), **read), logs))


def worse(*probabilities):
    for value in probabilities:
        if not 0 < value < 1:
            raise ModelError(f"a failure chance of {value:g} is out of range or underflowed")
    return max(probabilities)
