"""Measurements on the channel's ngspice output."""
