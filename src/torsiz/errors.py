"""Errors of torsiz. Each carries one line for the user; cli.py maps them to exit codes."""


class InputError(Exception):
    """Bad input: a missing or garbled file, an unknown kit, a size outside the kit's range. Exit 2."""


class NgspiceError(Exception):
    """ngspice is missing, failed, or did not print a figure that was asked for."""


class MeasureError(Exception):
    """A waveform or sweep that a measurement needs is missing, garbled or has no value to read."""
