"""Verilog-A model of Artrise: block fits, model runs and their comparison with the transistors."""
