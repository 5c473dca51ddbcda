"""Characteriser of the Ipvane cells."""
