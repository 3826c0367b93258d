"""Measurements of the transistor loop run: waveform reading, edges, lock, spur, power."""
