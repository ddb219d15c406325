"""Sampled loop model of wimquad, one update a reference cycle."""
