"""Behavioural model and procedures of the kaskade-sdm modulator."""
