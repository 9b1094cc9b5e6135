"""Measurement and bench code of the camshare SAR ADC."""
