"""klayout.db layout generators: frame, device placement, pins, one generator per cell family."""
