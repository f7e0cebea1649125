"""Loop model, fits and noise budget of the PLL."""
