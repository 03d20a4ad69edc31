"""Measurement code of the Itaro ring VCO: frequency, settling, Kvco and counts."""
