"""Tests of the benches' own measurement and search code, on synthetic DET waveforms.

benches/inc/score.inc (the tap scorer), benches/inc/trim.inc (the trim search) and
benches/inc/bisect.inc (the smallest-tap bisection, inside a running transient) are product measurement code: each is
run here by ngspice on a deck whose DET is a known function of time, code or amplitude.
No kit model is loaded; these decks hold only behavioural bench sources.
"""
from pathlib import Path

import pytest
from spicerun import ngspice

ROOT = Path(__file__).resolve().parent.parent
INC = ROOT / "benches" / "inc"




def score_deck(edges, ntap=10, save_det=True):
    pulses = " + ".join(f"(time >= {e} && time < {e} + 0.5m ? 1.2 : 0)" for e in edges) or "0"
    det = f"Bd detb 0 V = {pulses}\nRd detb 0 1meg\n" if save_det else "Rx x 0 1k\nVx x 0 0\n"
    return f"""* synthetic DET for the tap scorer
Vdd vdd 0 1.2
{det}.control
tran 10u 110m 0 10u
let score_from = 0
let score_t0 = 10m
let score_tper = 10m
let score_ntap = {ntap}
.endc
.include {INC / 'score.inc'}
.control
print score_nedge score_hits score_lat score_extra
.endc
.end
"""


PEAKS = [10e-3 + k * 10e-3 for k in range(10)]


def test_score_known_answer(tmp_path):
    # ten taps, each detected 0.4 ms after its peak, but the seventh 1.3 ms after it
    edges = [p + (1.3e-3 if k == 6 else 0.4e-3) for k, p in enumerate(PEAKS)]
    got = ngspice(tmp_path, score_deck(edges))
    assert got["score_nedge"] == 10 and got["score_hits"] == 10 and got["score_extra"] == 0
    assert got["score_lat"] == pytest.approx(1.3e-3, abs=2e-5)


@pytest.mark.parametrize("worst", [0, 9])
def test_score_worst_latency_either_end(tmp_path, worst):
    # the worst latency is the first tap's in one case and the last tap's in the other;
    # one is before its peak (the scorer takes the distance, not the signed delay)
    edges = [p + 0.2e-3 for p in PEAKS]
    edges[worst] = PEAKS[worst] - 1.7e-3
    got = ngspice(tmp_path, score_deck(edges))
    assert got["score_hits"] == 10
    assert got["score_lat"] == pytest.approx(1.7e-3, abs=2e-5)


def test_score_misses_and_extras(tmp_path):
    # tap 3 missed (its pulse is 2.5 ms late, outside the window), a second pulse in
    # tap 5's window, and one pulse between taps: 9 hits and 3 extra edges
    edges = [p + 0.3e-3 for p in PEAKS]
    edges[2] = PEAKS[2] + 2.5e-3
    edges.append(PEAKS[4] + 1.2e-3)
    edges.append(PEAKS[6] + 5e-3)
    got = ngspice(tmp_path, score_deck(edges))
    assert got["score_nedge"] == 12
    assert got["score_hits"] == 9
    assert got["score_extra"] == 3


def test_score_no_taps_counts_every_edge(tmp_path):
    got = ngspice(tmp_path, score_deck([3e-3, 40e-3], ntap=0))
    assert got["score_nedge"] == 2 and got["score_hits"] == 0 and got["score_extra"] == 2
    assert got["score_lat"] == -1


def test_score_without_det_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, score_deck([], save_det=False))


def test_score_garbled_input_fails(tmp_path):
    text = score_deck(PEAKS).replace("let score_ntap = 10", "let score_ntap = ten")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)


def trim_deck(limit, stale=False, always=False):
    """DET fires on each test tap when the code is at most `limit`; `stale` adds a pulse in
    the first 0.5 ms after every code change (DET left high by the previous code);
    `always` holds DET high (a resting Ipsi above every threshold)."""
    taps = "(v(tei) > 0.6 && v(atapin) > 0 && time > 3.5m && abs(time - ttapin - tpin*floor((time - ttapin + tpin/2)/tpin)) < 0.25m)"
    fire = "1.2" if always else f"(v(code) < {limit} + 0.5 && {taps} ? 1.2 : 0)"
    stale_term = "(time > 5m && time - 5m*floor(time/5m) > 0.05m && time - 5m*floor(time/5m) < 0.5m ? 1.2 : 0)" if stale else "0"
    code = f".include {INC / 'code.inc'}"
    return f"""* synthetic DET for the trim search
.param c4v=0 c3v=1 c2v=0 c1v=0 c0v=0 ten=0 atapin=0 ntapin=1 ttapin=3m tpin=5m
Vdd vdd 0 1.2
{code}
Vatapin atapin 0 {{atapin}}
Bc code 0 V = (16*v(c4i) + 8*v(c3i) + 4*v(c2i) + 2*v(c1i) + v(c0i))/1.2
Rc code 0 1meg
Bd detb 0 V = min(1.2, {fire} + {stale_term})
Rd detb 0 1meg
.control
let run_tstop = 40m
.endc
.include {INC / 'trim.inc'}
.control
resume
meas tran code_end avg v(code) from=31m to=40m
meas tran ten_end max v(tei) from=31m to=40m
print trim_code
print code_end ten_end
.endc
.end
"""


@pytest.mark.parametrize("limit,expected", [(9, 9), (22, 22), (0, 0), (31, 31), (16, 16), (15, 15)])
def test_trim_finds_highest_detected_code(tmp_path, limit, expected):
    got = ngspice(tmp_path, trim_deck(limit))
    # the code found is left set on the bits, with TEST_EN low
    assert got["trim_code"] == expected
    assert got["code_end"] == pytest.approx(expected, abs=1e-3)
    assert got["ten_end"] == 0


def test_trim_keeps_bits_when_det_stuck_high(tmp_path):
    # DET high at rest: every bit must stay set, so that the threshold rises (level rule)
    assert ngspice(tmp_path, trim_deck(0, always=True))["trim_code"] == 31


def test_trim_ignores_det_left_high_by_previous_code(tmp_path):
    # a pulse in the blanked first millisecond after each code change must not keep a bit
    assert ngspice(tmp_path, trim_deck(9, stale=True))["trim_code"] == 9


def test_trim_garbled_input_fails(tmp_path):
    text = trim_deck(9).replace("let run_tstop = 40m", "let run_tstop = forty")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)


def bisect_deck(threshold, with_pad=True, steps=4, lo=0.45e-3, hi=1.05e-3):
    """DET fires when the tap at PAD is at least `threshold` volts."""
    train = "exp(-(time - 5m - 5m*floor((time - 2.5m)/5m))^2/(2*0.2123m^2))"
    pad = f"Bp pad 0 V = v(atap)*{train}\nRp pad 0 1meg\n" if with_pad else ""
    return f"""* synthetic DET for the smallest-tap bisection
Vdd vdd 0 1.2
Vatap atap 0 0
{pad}Bd detb 0 V = v(atap) >= {threshold} && time > 2.5m && time - 5m*floor((time - 2.5m)/5m) - 5m > 0 && time - 5m*floor((time - 2.5m)/5m) - 5m < 0.3m ? 1.2 : 0
Rd detb 0 1meg
.control
stop when time > 1m
tran 10u 40m 0 10u
let bisect_lo = {lo}
let bisect_hi = {hi}
let bisect_steps = {steps}
let bisect_t = 5m
.endc
.include {INC / 'bisect.inc'}
.control
print bisect_mv
.endc
.end
"""


@pytest.mark.parametrize("threshold_mv", [0.62, 0.84, 0.47, 1.0])
def test_bisect_known_answer(tmp_path, threshold_mv):
    got = ngspice(tmp_path, bisect_deck(threshold_mv * 1e-3))["bisect_mv"]
    assert threshold_mv <= got <= threshold_mv + (1.05 - 0.45) / 2 ** 4 * 1.01


def test_bisect_wide_bracket(tmp_path):
    got = ngspice(tmp_path, bisect_deck(1.29e-3, lo=0.3e-3, hi=1.9e-3))["bisect_mv"]
    assert 1.29 <= got <= 1.29 + 0.1 * 1.01


def test_bisect_reports_none_above_bracket(tmp_path):
    assert ngspice(tmp_path, bisect_deck(1.2e-3))["bisect_mv"] == -1


def test_bisect_without_pad_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, bisect_deck(0.7e-3, with_pad=False))


def events_deck(pulses, peaks, start=0.0, stop=60e-3, save_det=True):
    """DET is high over each (rise, length) of `pulses`; the scorer judges the taps `peaks`."""
    high = " + ".join(f"(time >= {r} && time < {r} + {w} ? 1.2 : 0)" for r, w in pulses) or "0"
    det = f"Bd detb 0 V = min(1.2, {high})\nRd detb 0 1meg\n" if save_det else "Rx x 0 1k\nVx x 0 0\n"
    values = " ".join(str(p) for p in peaks)
    return f"""* synthetic DET for the event scorer
Vdd vdd 0 1.2
{det}.control
tran 10u 60m 0 10u
let ev_from = {start}
let ev_to = {stop}
compose ev_peaks values {values}
.endc
.include {INC / 'events.inc'}
.control
print ev_min ev_max ev_outside ev_high
.endc
.end
"""


EVENT_PEAKS = [10e-3, 15e-3, 20e-3, 30e-3]


def test_events_known_answer(tmp_path):
    # one pulse a tap, the third 1.7 ms long and the others 0.3 ms
    pulses = [(p + 0.2e-3, 1.7e-3 if k == 2 else 0.3e-3) for k, p in enumerate(EVENT_PEAKS)]
    got = ngspice(tmp_path, events_deck(pulses, EVENT_PEAKS))
    assert got["ev_min"] == 1 and got["ev_max"] == 1 and got["ev_outside"] == 0
    assert got["ev_high"] == pytest.approx(1.7e-3, abs=2e-5)


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_events_longest_pulse_either_order(tmp_path, order):
    widths = [0.4e-3, 2.6e-3] if order == "short_first" else [2.6e-3, 0.4e-3]
    pulses = [(EVENT_PEAKS[0], widths[0]), (EVENT_PEAKS[1], widths[1])]
    got = ngspice(tmp_path, events_deck(pulses, EVENT_PEAKS[:2]))
    assert got["ev_high"] == pytest.approx(2.6e-3, abs=2e-5)


def test_events_double_missed_and_outside(tmp_path):
    # tap 2 fires twice (re-rise 1.5 ms after its peak), tap 4 not at all, and one pulse
    # falls between taps (25 ms, in no window)
    pulses = [(10.1e-3, 0.2e-3), (15.1e-3, 0.2e-3), (16.5e-3, 0.2e-3), (20.1e-3, 0.2e-3), (25e-3, 0.2e-3)]
    got = ngspice(tmp_path, events_deck(pulses, EVENT_PEAKS))
    assert got["ev_min"] == 0 and got["ev_max"] == 2 and got["ev_outside"] == 1


def test_events_stretch_bounds(tmp_path):
    # a pulse before the stretch is not counted; one still high at its end counts to the end
    pulses = [(5e-3, 0.3e-3), (30.2e-3, 5e-3)]
    got = ngspice(tmp_path, events_deck(pulses, [30e-3], start=8e-3, stop=32e-3))
    assert got["ev_min"] == 1 and got["ev_outside"] == 0
    assert got["ev_high"] == pytest.approx(1.8e-3, abs=2e-5)


def test_events_without_det_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, events_deck([], EVENT_PEAKS, save_det=False))


def test_events_garbled_input_fails(tmp_path):
    text = events_deck([(10.1e-3, 0.2e-3)], EVENT_PEAKS).replace("let ev_to = 0.06", "let ev_to = end")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)


def ended_deck(tstop, planned, stop_at=None):
    # a transient of a synthetic DET; with stop_at it is cut there, as a run that stopped
    stop = f"stop when time > {stop_at}\n" if stop_at else ""
    return f"""* synthetic transient for the end check
Vdd vdd 0 1.2
Bd detb 0 V = time > 5m ? 1.2 : 0
Rd detb 0 1meg
.control
let run_tstop = {planned}
{stop}tran 10u {tstop} 0 10u
.endc
.include {INC / 'ended.inc'}
.control
print run_ended run_tend
.endc
.end
"""


def test_ended_known_answer(tmp_path):
    assert ngspice(tmp_path, ended_deck(20e-3, 20e-3))["run_ended"] == 1


@pytest.mark.parametrize("tstop, planned, stop_at", [(20e-3, 20e-3, 12e-3), (12e-3, 20e-3, None)])
def test_ended_cut_run(tmp_path, tstop, planned, stop_at):
    # stopped at 12 ms of 20: either by a stop with no resume or by a shorter transient
    got = ngspice(tmp_path, ended_deck(tstop, planned, stop_at))
    assert got["run_ended"] == 0
    assert got["run_tend"] == pytest.approx(12e-3, abs=20e-6)


def test_ended_without_transient_fails(tmp_path):
    text = ended_deck(20e-3, 20e-3).replace("tran 10u 0.02 0 10u\n", "")
    with pytest.raises(RuntimeError):
        ngspice(tmp_path, text)
