"""Tests of the whole-chip benches' step guard (benches/va/stepguard.va, built by `make osdi`).

A sensed node ramps at 1.2 mV/us from 0 to 1.2 V under a 10 us step cap. Every step taken
wholly inside the guard's window must be at most its bound, and the steps outside it must
reach the cap. The chip bench's windows, with VDD = 1.2 V: 2 mV to VDD - 0.1 V at 1 us (X and
DET), VDD - 0.6 V to VDD - 0.4 V at 1 us (IPSI), 0.1 V to VDD - 0.2 V at 100 ns (X) and
20 mV to VDD - 20 mV at 10 ns (DET). A fast swing of 12 mV/us must get steps of at most
dvmax over that slope when dvmax is set, and none shorter than the cap when it is not.
"""
from pathlib import Path

import pytest
from spicerun import ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "stepguard.osdi"

WINDOWS = {"logic": ("lo=2m hi=0.1", 0.002, 1.1), "ipsi": ("lo=-0.6 klo=1 hi=0.4", 0.6, 0.8),
           "fast": ("lo=0.1 hi=0.2", 0.1, 1.0), "snap": ("lo=20m hi=20m", 0.02, 1.18)}


def deck(title, wave, model, tstop, measures, osdi):
    """A guarded node driven by `wave` under a 10 us step cap; `measures` print the figures."""
    return f"""* {title}
Vdd vdd 0 1.2
Va a 0 pwl({wave})
.model sg stepguard {model}
Ng vdd a sg
.control
pre_osdi {osdi}
tran 10u {tstop} 0 10u
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
{measures}
.endc
.end
"""


def guard_deck(window, osdi=OSDI, tguard=1e-6):
    params, lo, hi = WINDOWS[window]
    measures = f"""let s = v(a)
let lo = s[0,n-2]
let hi = s[1,n-1]
let inside = (lo gt {lo}) and (hi lt {hi})
let dt_in = vecmax(dt * inside)
let dt_out = vecmax(dt * (1 - inside))
let n_in = mean(inside) * length(inside)
print dt_in dt_out n_in"""
    return deck("step guard on a ramp", "0 0 1m 1.2", f"{params} tguard={tguard}", "3m", measures, osdi)


@pytest.mark.parametrize("window,tguard", [("logic", 1e-6), ("ipsi", 1e-6), ("fast", 100e-9), ("snap", 10e-9)])
def test_guard_bounds_the_step_inside_the_window(tmp_path, window, tguard):
    _, lo, hi = WINDOWS[window]
    got = ngspice(tmp_path, guard_deck(window, tguard=tguard))
    assert 0.9 * tguard < got["dt_in"] <= tguard * (1 + 1e-9)
    assert got["dt_out"] == pytest.approx(10e-6, rel=1e-6)
    # the window's width at 1.2 mV/us, in steps of tguard
    steps = (hi - lo) / 1.2e3 / tguard
    assert 0.93 * steps < got["n_in"] < 1.03 * steps


def test_guard_missing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, guard_deck("logic", osdi=tmp_path / "none.osdi"))


def slope_deck(dvmax, osdi=OSDI, model="lo=10 hi=0 tguard=1u", swing="(t0 ge 1.002m) and (t0 lt 1.098m)"):
    # no window by default (lo above the rail); a 1.2 V swing in 0.1 ms, 12 mV/us, between
    # two flat stretches
    measures = f"""let t0 = time[0,n-2]
let swing = {swing}
let dt_swing = vecmax(dt * swing)
let flat = (t0 ge 1.3m)
let dt_flat = vecmax(dt * flat)
print dt_swing dt_flat"""
    return deck("step guard on a fast swing", "0 0 1m 0 1.1m 1.2 2m 1.2", f"{model} dvmax={dvmax}", "2m", measures, osdi)


@pytest.mark.parametrize("dvmax", [20e-3, 60e-3])
def test_slope_bounds_the_step_on_a_fast_swing(tmp_path, dvmax):
    got = ngspice(tmp_path, slope_deck(dvmax))
    bound = dvmax / 12e3
    assert 0.5 * bound < got["dt_swing"] <= bound * 1.05
    assert got["dt_flat"] == pytest.approx(10e-6, rel=1e-6)


def test_slope_bound_off_by_default(tmp_path):
    got = ngspice(tmp_path, slope_deck(0))
    assert got["dt_swing"] == pytest.approx(10e-6, rel=1e-6)


def test_window_wins_over_a_longer_slope_bound(tmp_path):
    # window 0.5 to 0.7 V at 1 us inside a swing whose slope bound alone is 5 us
    got = ngspice(tmp_path, slope_deck(60e-3, model="lo=0.5 hi=0.5 tguard=1u",
                                       swing="(t0 ge 1.0425m) and (t0 lt 1.0575m)"))
    assert 0.5e-6 < got["dt_swing"] <= 1e-6 * (1 + 1e-9)
