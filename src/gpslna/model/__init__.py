"""Behavioural Verilog-A model of the LNA's RF path, fitted to the transistor circuit."""
