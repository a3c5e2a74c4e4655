"""Butrel's own measurements: product code, each with pytest cases in tests/.

waves: tables that the benches write, edges and pulses; enc: ENC from .noise; recovery: residual and
undershoot after a pulse; threshold: charge bisection; walk: fire times; raw and npn: the largest
collector-emitter and reverse base-emitter voltages of every npn13G2 instance.
"""


class MeasureError(Exception):
    """A measurement that can't be made: missing or garbled input, or a search that can't decide."""
