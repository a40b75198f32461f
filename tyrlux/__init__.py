"""Tyrlux bench support: reference centroid, stimulus, waveform reading and code conversion."""
