"""Benches, measurements and the trim procedure of the gantry-delay cell."""
