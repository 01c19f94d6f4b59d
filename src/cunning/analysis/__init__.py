"""Measurements on simulation waveforms."""
