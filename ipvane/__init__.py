"""Ipvane QA decks for SG13G2 cell libraries."""
