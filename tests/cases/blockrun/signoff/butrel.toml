# A project of two cells for tests/test_blockrun.py: cell b is drawn and simulated from its extraction.
[library]
cells = ["a", "b"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "b"
layout = "layout/b.gds"
parasitics = "c"
extracted = "extracted/b.merged.spice"

[spice]
options = "reltol=1e-4"
