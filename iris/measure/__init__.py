"""Our own measurements, each a small command that a bench calls."""
