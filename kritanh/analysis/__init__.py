"""Testbench post-processing and analytic models."""
