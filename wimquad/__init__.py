"""wimquad bench scripts, waveform measurements and simulation runs."""
