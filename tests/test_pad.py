"""Tests of the pad model's pre-shaped source (benches/inc/pad.inc).

PAD must follow the wanted tap or hum within 1% whatever loads it: the chip's input is
stood in for by a capacitor to ground (44 pF, the amplifier's Cin with its bottom plate,
and 88 pF) or by a capacitor in series with 100 kOhm.
"""
from pathlib import Path

import pytest
from spicerun import ngspice

INC = Path(__file__).resolve().parent.parent / "benches" / "inc"

LOADS = {"cin44": "Cl padin 0 44p", "cin88": "Cl padin 0 88p", "rc": "Cl padin m 200p\nRl m 0 100k"}


def pad_deck(load, atap=1e-3, ahum=0.0, params=True, extra=""):
    head = f".param atap={atap} ntap=3 t0=3m tper=5m ahum={ahum} thum=15m sig=0.2123m\n" if params else ""
    return f"""* pad model under a stand-in load
{head}.include {INC / 'pad.inc'}
{LOADS[load]}
{extra}
.control
tran 2u 50m 0 2u
meas tran tap_peak max v(pad) from=1m to=14m
meas tran tap_wanted max v(pv) from=1m to=14m
meas tran hum_peak max v(pad) from=32m to=50m
meas tran hum_low min v(pad) from=32m to=50m
print tap_peak tap_wanted hum_peak hum_low
.endc
.end
"""


@pytest.mark.parametrize("load", sorted(LOADS))
def test_tap_peak_at_pad(tmp_path, load):
    got = ngspice(tmp_path, pad_deck(load))
    assert got["tap_wanted"] == pytest.approx(1e-3, rel=1e-3)
    assert got["tap_peak"] == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("load", ["cin44", "rc"])
def test_hum_peak_at_pad(tmp_path, load):
    got = ngspice(tmp_path, pad_deck(load, atap=0, ahum=3e-3))
    assert got["hum_peak"] == pytest.approx(3e-3, rel=0.01)
    assert got["hum_low"] == pytest.approx(-3e-3, rel=0.01)


@pytest.mark.parametrize("load", ["cin88", "rc"])
def test_extra_signal_at_pad(tmp_path, load):
    # a deck's own signal on humx: 5 mV at 50 Hz from 15 ms, on top of nothing else
    extra = "Bx humx 0 V = time > 15m ? 5m*sin(2*pi*50*(time - 15m)) : 0"
    got = ngspice(tmp_path, pad_deck(load, atap=0, extra=extra))
    assert got["hum_peak"] == pytest.approx(5e-3, rel=0.01)
    assert got["hum_low"] == pytest.approx(-5e-3, rel=0.01)
    assert got["tap_peak"] == pytest.approx(0, abs=1e-6)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, pad_deck("cin44", params=False))
