"""Houvex transmit baseband DAC: the digital path and its measurements in Python."""

__version__ = "0.1.0"
