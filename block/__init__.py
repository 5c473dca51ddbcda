"""Ipvane block flow."""
