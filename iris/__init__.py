"""Generators, writers and measurements of the iris-pad I/O library."""
