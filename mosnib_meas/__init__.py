"""Measurements of mosnib's benches: spectra, DC fits, noise and offset."""
