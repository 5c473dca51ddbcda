"""Ipvane cell generators."""
