"""Fit of the channel model's parameters from block benches at the corner signoff describes.

Skeleton of the interface: fit_corner(folder) returns the model's defaults (the rough budget
figures in model/butrel.va) until the block benches are built; it measures nothing yet.
"""
from pathlib import Path

DEFAULTS = {"rt": 2.0e3, "tp1": 1.0e-9, "tp2": 0.5e-9, "gsh": 85.0, "ti": 1.5e-9,
            "g0": 1.0e-3, "rlo": 0.4, "rhi": 3.0, "vth": 40e-3, "vhy": 5e-3, "tw": 7.5e-9}


def fit_corner(folder: Path) -> dict:
    """Runs the block benches in folder (not built yet) and returns the parameters."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return dict(DEFAULTS)
