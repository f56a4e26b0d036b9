"""Sampled z-domain model of the wurtap loop around the RTL."""
