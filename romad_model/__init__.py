"""Behavioural model of the Romad ADC driver and its measurements."""
