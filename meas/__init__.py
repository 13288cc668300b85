"""Measurements on ngspice raw files: S-parameters, noise figure, tank centre and worst-code picks."""
