"""Measurements on simulation waveforms"""
