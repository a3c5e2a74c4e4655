"""model/deck.py: the instance lines and their refusal of garbled parameters."""
import pytest

from model.deck import model_lines


def test_lines_carry_parameters_and_nodes():
    text = model_lines({"rt": 2000.0, "gsh": 85}, node_in="a", node_cmp="b", node_hit="c")
    assert "butrel_ch" in text and "rt=2000" in text and "gsh=85" in text
    assert "Nch a b c 0 0 butrel_mod" in text


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        model_lines({"rt": "two kilo-ohm"})
    with pytest.raises(ValueError):
        model_lines({"r t": 1.0})
