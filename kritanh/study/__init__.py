"""Studies and one-off runs: the tutorial recomputed and the corner crossings."""
