"""Waveform measurements for the henfiber-rx testbenches."""

from .data import MeasurementError, Table, read_bits, read_table, write_table

__all__ = ["MeasurementError", "Table", "read_bits", "read_table", "write_table"]
