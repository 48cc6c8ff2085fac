"""Views of the Whetra cells written from the catalogue and characterisation (Verilog, ...)."""
