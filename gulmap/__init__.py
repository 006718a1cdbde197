"""Gulmap measurement code: waveform reading and the fits behind the bench figures."""
