"""wimquad bench measurements and simulation helpers."""
