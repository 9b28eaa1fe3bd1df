"""VINTAR true-RMS detector: stimulus, measurements, model fit and datasheet."""
