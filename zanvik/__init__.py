"""Measurements, trim search and datasheet of the Zanvik converter."""
