"""Worst-case picks over corners or samples."""

import math

from .errors import MeasurementError


def worst_min(values):
    """Key and value of the smallest entry."""
    return min(_entries(values), key=lambda entry: entry[1])


def worst_max(values):
    """Key and value of the largest entry."""
    return max(_entries(values), key=lambda entry: entry[1])


def worst_abs(values):
    """Key and signed value of the entry with the largest magnitude."""
    return max(_entries(values), key=lambda entry: abs(entry[1]))


def _entries(values):
    if not values:
        raise MeasurementError("no values to pick from")
    entries = []
    for key, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{key}: {value!r} is not a number") from None
        if math.isnan(number):
            raise MeasurementError(f"{key} is NaN")
        entries.append((key, number))
    return entries
