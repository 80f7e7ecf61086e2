"""Studies and one-off runs: the bias studies, the tutorial recomputed and the corner crossings."""
