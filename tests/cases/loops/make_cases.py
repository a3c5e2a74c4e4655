#!/usr/bin/env python3
"""Writes the loop tables of tests/cases/loops/ (tests/test_loops.py reads them), as the loop decks
write theirs: frequency, then v_o, v_f and i_x of Tian's two injections, real and imaginary parts.

    blr_cmloop.txt  T = 3 / ((1 + jf/100 kHz)(1 + jf/1 MHz)), negative feedback: phase margin 95.0 deg
                    at 271.7 kHz (by hand in the test)
    ptat_loop.txt   T = -0.5 / (1 + jf/1 MHz), positive feedback: 0.5 returned in phase at 1 Hz, the
                    largest |T| and the least |1 + T| (0.5) both there

Each break is ideal: v_f = 1 / (1 + T), v_o = -T v_f, and a tiny i_x (1e-9), so that Tian's formula
gives T to about 1e-9.

    python3 tests/cases/loops/make_cases.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def write(name, freq, gain):
    v_f = 1 / (1 + gain)
    v_o = -gain * v_f
    i_x = np.full_like(gain, 1e-9)
    names = ["frequency", "vo_re", "vo_im", "vf_re", "vf_im", "ix_re", "ix_im"]
    columns = [freq, v_o.real, v_o.imag, v_f.real, v_f.imag, i_x.real, i_x.imag]
    rows = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(rows) + "\n")


def main():
    freq = np.logspace(0, 8, 161)
    s = 2j * np.pi * freq
    write("blr_cmloop.txt", freq, 3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e6))))
    write("ptat_loop.txt", freq, -0.5 / (1 + s / (2 * np.pi * 1e6)))


if __name__ == "__main__":
    main()
