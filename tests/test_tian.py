"""Tests of benches/inc/tian.inc, the loop-gain arithmetic of the stability benches.

Each case is a loop of behavioural transconductors and RC nodes whose loop gain is known in
closed form, broken by the same probe the benches use (a 0 V source from the driving side x to
the driven side y, and a current source into x). ngspice runs the two AC runs and tian.inc; no
kit model is loaded. The margins are checked tightly enough that a factor of 2 in the loop gain
(about 10 degrees here) or a swapped sign fails.
"""
import math
from pathlib import Path

import pytest
from spicerun import ngspice

ROOT = Path(__file__).resolve().parent.parent
INC = ROOT / "benches" / "inc" / "tian.inc"




def loop_deck(a0, f1, f2, f3=None, sign=1, reverse=0.0, collect=None):
    """T(s) = a0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)): y -> stage 1 (pole f1) [-> stage 3 (pole f3)]
    -> inverting transconductor into x, whose own RC gives f2. `sign` = -1 makes it positive
    feedback; `reverse` adds a small conductance from x back into y (a bilateral probe point)."""
    r1, c1 = 1e6, 1 / (2 * math.pi * f1 * 1e6)
    rx, cx = 1e6, 1 / (2 * math.pi * f2 * 1e6)
    g2 = a0 / rx  # stage 1 has gain 1 (g1 r1 = 1)
    third = ""
    last = "n1"
    if f3:
        third = f"G3 0 n3 n1 0 1u\nR3 n3 0 1meg\nC3 n3 0 {1 / (2 * math.pi * f3 * 1e6)}\n"
        last = "n3"
    rev = f"Gr 0 y x 0 {reverse}\n" if reverse else ""
    collect = collect or """let tian_vv = ac1.v(x)
let tian_iv = ac1.i(vt)
let tian_vi = v(x)
let tian_ii = i(vt)"""
    return f"""* loop with a known margin, broken by a Tian probe between x (driver side) and y
Vt x y dc 0 ac 1
It 0 x dc 0 ac 0
Ry y 0 1e12
Cy y 0 1f
G1 0 n1 y 0 1u
R1 n1 0 {r1}
C1 n1 0 {c1}
{third}Gx x 0 {last} 0 {sign * g2}
Rx x 0 {rx}
Cx x 0 {cx}
{rev}.control
ac dec 50 1 1g
alter @vt[acmag]=0
alter @it[acmag]=1
ac dec 50 1 1g
{collect}
.endc
.include {INC}
.control
print tian_pm tian_fc
.endc
.end
"""


def analytic(a0, poles):
    """Unity-gain frequency and phase margin of a0/prod(1 + jf/fp), by bisection on |T| = 1."""
    mag = lambda f: a0 / math.prod(math.hypot(1, f / p) for p in poles)
    lo, hi = 1e-3, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return fc, 180 - sum(math.degrees(math.atan(fc / p)) for p in poles)


@pytest.mark.parametrize("a0,f1,f2,f3", [
    (1000, 100, 150e3, None),    # two poles, about 60 degrees
    (3000, 20, 400e3, None),     # two poles, wide margin
    (1000, 100, 500e3, 2e6),     # three poles, about 76 degrees
])
def test_tian_known_margin(tmp_path, a0, f1, f2, f3):
    got = ngspice(tmp_path, loop_deck(a0, f1, f2, f3))
    fc, pm = analytic(a0, [f1, f2] + ([f3] if f3 else []))
    assert got["tian_pm"] == pytest.approx(pm, abs=1.0)
    assert got["tian_fc"] == pytest.approx(fc, rel=0.03)


def test_tian_catches_a_factor_of_two(tmp_path):
    # the same loop with twice the gain must read a clearly smaller margin (the check is not loose)
    one = ngspice(tmp_path, loop_deck(1000, 100, 150e3))["tian_pm"]
    two = ngspice(tmp_path, loop_deck(2000, 100, 150e3))["tian_pm"]
    assert analytic(2000, [100, 150e3])[1] == pytest.approx(two, abs=1.0)
    assert one - two > 8


def test_tian_bilateral_probe_point(tmp_path):
    # a small reverse path at the break point (as a gate capacitance or a leak would give):
    # Tian's loop gain is then -(Gm + Gr)/(Yd + Yl); with Gr << Gm the margin is the forward one
    got = ngspice(tmp_path, loop_deck(1000, 100, 150e3, reverse=1e-9))
    assert got["tian_pm"] == pytest.approx(analytic(1000, [100, 150e3])[1], abs=1.5)


def test_tian_refuses_positive_feedback(tmp_path):
    with pytest.raises(RuntimeError, match="positive feedback"):
        ngspice(tmp_path, loop_deck(1000, 100, 150e3, sign=-1))


def test_tian_refuses_missing_input(tmp_path):
    text = loop_deck(1000, 100, 150e3, collect="let tian_vv = ac1.v(x)\nlet tian_iv = ac1.i(vt)\nlet tian_vi = v(x)")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)


def test_tian_refuses_swapped_runs(tmp_path):
    # voltage-run and current-run vectors exchanged: garbled input must not give a margin
    text = loop_deck(1000, 100, 150e3, collect="""let tian_vi = ac1.v(x)
let tian_ii = ac1.i(vt)
let tian_vv = v(x)
let tian_iv = i(vt)""")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)


def test_tian_refuses_vectors_of_other_lengths(tmp_path):
    text = loop_deck(1000, 100, 150e3, collect="""let tian_vv = ac1.v(x)
let tian_iv = ac1.i(vt)
let tian_vi = v(x)
let tian_ii = i(vt)[0,10]""")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)
