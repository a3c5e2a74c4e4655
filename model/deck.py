"""The channel model's deck lines: the .model card and OSDI instance of butrel_ch (model/butrel.va).

A deck loads the compiled model with `pre_osdi` in its .control block (OSDI below), before its
`tran`; `make model` builds it.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = str(ROOT / "build" / "model" / "butrel.osdi")


def model_lines(params: dict, node_in="in", node_cmp="cmp", node_hit="hit", node_mode="0") -> str:
    """The .model card and the instance line (N...) for a deck whose ground is node 0; the mode
    terminal on ground (the default) is counting mode, at the supply charge mode."""
    for key, value in params.items():
        if not key.isidentifier():
            raise ValueError(f"bad parameter name {key!r}")
        float(value)
    card = " ".join(f"{k}={float(v):.6g}" for k, v in sorted(params.items()))
    return (f".model butrel_mod butrel_ch {card}\n"
            f"Nch {node_in} {node_cmp} {node_hit} {node_mode} 0 butrel_mod\n")
