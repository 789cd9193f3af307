"""Waveform measurements for the reissuesynth benches."""
