"""Design invariants of the hand-written cells that no bench sees directly."""
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def devices(text, name):
    """{instance: its line} of one .subckt in a netlist text (comment lines left out)."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    found = {}
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            return found
        if line.strip() and not line.startswith("*"):
            found[line.split()[0]] = line.split("$")[0].strip()
    raise AssertionError(f"no .ends for {name}")


# the dummy preamp differs from the signal preamp only in its feedback and its ripple injector
DUMMY_OWN = {"XRf", "XCf", "XRc", "XRf2", "XCf2a", "XCf2b", "XRX", "XCXa", "XCXb"}


def test_dummy_preamp_is_the_signal_preamp_but_for_its_feedback_and_ripple_injector():
    text = (CELLS / "dualpre.sp").read_text()
    signal, dummy = devices(text, "dualpre_tia"), devices(text, "dualpre_tiad")
    assert set(dummy) - set(signal) == {"XRc", "XRf2", "XCf2a", "XCf2b", "XRX", "XCXa", "XCXb"}
    assert set(signal) <= set(dummy)
    for name, line in signal.items():
        if name not in DUMMY_OWN:
            assert dummy[name] == line, name
