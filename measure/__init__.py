"""Measurements on ngspice waveforms for the converter benches."""
