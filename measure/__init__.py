"""Measurements on ngspice transient records."""
