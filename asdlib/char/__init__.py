"""Characterisation of Whetra cells with ngspice: netlist handling, benches, functional
sign-off, NLDM Liberty writer and an independent re-simulation check (package root)."""
