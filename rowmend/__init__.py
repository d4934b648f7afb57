"""Rowmend: trim search, measurements and model of a trimmed column readout."""
