"""Measurements of the transistor loop runs: waveform reading, edges, lock, spur, power, check, agreement."""
