"""Sizing of the oscillator: hand equations, batch ngspice and the TLBO search."""
