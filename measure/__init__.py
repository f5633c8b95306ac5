"""Waveform measurements for the arlclamp benches."""
