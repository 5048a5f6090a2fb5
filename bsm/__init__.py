"""Measurements and plots for the bsm868 backscatter modulator."""
