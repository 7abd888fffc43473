import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tdc  # noqa: E402
from rasvel import spice  # noqa: E402

VDD = 0.7
REF = 2.1e-9
STEP = 1e-12


def wave(time, edges, start_high=False):
    """A rail-to-rail signal that toggles at the given times."""
    level = np.full(time.size, VDD if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, VDD - level, level)
    return level


def waves(stop=2.7e-9, count_edges=(), sat_edges=(), ref=REF):
    time = np.arange(0, 6.5e-9, STEP)
    found = {"time": time, "v(ref)": wave(time, [ref]), "v(xtdc.en_f)": wave(time, [ref + 0.2e-9, stop - 0.05e-9]),
             "v(xtdc.caught)": wave(time, [stop - 0.1e-9]), "v(xtdc.en_s)": wave(time, [ref + 0.2e-9, stop])}
    for name in tdc.SETTLING:
        found[f"v({name})"] = wave(time, count_edges if name == "count1" else sat_edges if name == "sat" else ())
    return found


def test_conversion_ends_at_the_stop():
    sample = {}
    tdc.timing(waves(stop=2.7e-9), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(0.6e-9, abs=2 * STEP)
    assert sample["fast_run_s"] == pytest.approx(0.3e-9, abs=2 * STEP)


def test_counter_ripple_after_the_stop_lengthens_the_conversion():
    sample = {}
    tdc.timing(waves(stop=2.7e-9, count_edges=[2.5e-9, 2.9e-9]), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(0.8e-9, abs=2 * STEP)


def test_output_settling_after_the_read_counts():
    sample = {}
    tdc.timing(waves(stop=3.5e-9, sat_edges=[REF + 1.98e-9]), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(1.98e-9, abs=2 * STEP)


def test_outputs_reset_after_ref_falls_do_not_count():
    sample = {}
    tdc.timing(waves(stop=2.7e-9, sat_edges=[REF + tdc.REF_HIGH + 0.3e-9]), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(0.6e-9, abs=2 * STEP)


def test_edges_of_the_next_conversion_do_not_count():
    sample = {}
    tdc.timing(waves(stop=2.7e-9, count_edges=[REF + tdc.PERIOD + 0.1e-9]), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(0.6e-9, abs=2 * STEP)


def test_a_conversion_that_never_stops_fails():
    found = waves()
    found["v(xtdc.en_s)"] = wave(found["time"], [REF + 0.2e-9])
    with pytest.raises(spice.SimulationError, match="slow-ring stops"):
        tdc.timing(found, [REF], [{}], VDD)


def test_a_missing_output_fails():
    found = waves()
    del found["v(count2)"]
    with pytest.raises(KeyError):
        tdc.timing(found, [REF], [{}], VDD)


def test_outputs_that_settle_before_the_stop_leave_the_stop():
    sample = {}
    tdc.timing(waves(stop=2.7e-9, count_edges=[2.4e-9, 2.5e-9]), [REF], [sample], VDD)
    assert sample["conversion_s"] == pytest.approx(0.6e-9, abs=2 * STEP)


# PACED RECORDS
@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setattr(spice, "signoff_files", lambda: ("header.spice", "cells.spice"))
    monkeypatch.setattr(spice, "corner", lambda: {"name": "tt", "vdd": VDD})


def test_a_paced_deck_carries_the_pacer_under_the_paced_limit(corner):
    edges = [REF, REF + tdc.PERIOD]
    deck = tdc.tdc_deck("held", edges, [edge + 30e-12 for edge in edges], 6.5e-9, 8, "normal", tdc.PACED)
    assert f".tran 1p 6.500000e-09 0 {tdc.PACED_LIMIT:g} uic" in deck
    assert sum(line.startswith("Bpace") for line in deck.split("\n")) == 8
    assert deck.index("Vwindow pace_window") < deck.index("\n.ic ")
    window = deck.split("Vwindow pace_window 0 PWL(")[1].split(")")[0].split()
    opened = [float(window[index]) for index in range(2, len(window), 2) if window[index + 1] == "1"
              and window[index - 1] == "0"]
    assert opened == pytest.approx(sorted(edges + [edge + 30e-12 for edge in edges]) - np.float64(40e-12), abs=1e-15)


def test_a_fixed_limit_deck_has_no_pacer(corner):
    deck = tdc.tdc_deck("held", [REF], [REF], 2.6e-9, 8, "normal", 2e-12)
    assert "pace" not in deck
    assert ".tran 1p 2.600000e-09 0 2e-12 uic" in deck


def test_a_stopped_paced_record_is_counted_as_a_fallback(corner, monkeypatch, tmp_path):
    def ladder(make_deck, folder, name, limits):
        make_deck(limits[1])
        return "log", limits[1]

    monkeypatch.setattr(spice, "run_ladder", ladder)
    monkeypatch.setattr(spice, "iterations", lambda text: (100, 10))
    monkeypatch.setattr(tdc, "read_samples", lambda text, conversions, vdd: [])
    monkeypatch.setattr(tdc, "timing", lambda *args: None)
    monkeypatch.setattr(spice, "read_wrdata", lambda *args, **kwargs: {})
    monkeypatch.setattr(tdc, "FALLBACKS", [])
    monkeypatch.setattr(tdc, "RECORD_COSTS", [])
    tdc.run_tdc(tmp_path, "held_00", "held", [REF], [REF], 8, "normal", tdc.HELD_STEPS)
    tdc.run_tdc(tmp_path, "cal", "cal", [REF], [REF], 8, "zero", tdc.MAX_STEPS)
    assert tdc.FALLBACKS == ["held_00"]


def test_ff_records_stop_after_the_fixed_limit():
    assert tdc.HELD_STEPS[:2] == (tdc.WIDE, tdc.PACED)
    assert tdc.HELD_STEPS_AT["ff"] == (tdc.WIDE, tdc.PACED, tdc.MAX_STEPS[0])


def test_a_wide_deck_carries_both_pacers_under_the_wide_limit(corner):
    edges = [REF, REF + tdc.PERIOD]
    ckv = [edge - 100e-12 for edge in edges]
    deck = tdc.tdc_deck("held", edges, ckv, 6.5e-9, 8, "normal", tdc.WIDE)
    assert f".tran 1p 6.500000e-09 0 {tdc.WIDE_LIMIT:g} uic" in deck
    assert sum(line.startswith("Bpace") for line in deck.split("\n")) == 8
    assert sum(line.startswith("Bcoarse") for line in deck.split("\n")) == 8
    window = deck.split("Vcoarse coarse_window 0 PWL(")[1].split(")")[0].split()
    times = [float(value) for value in window[::2]]
    assert times == sorted(times)
    opened = [times[index] for index in range(1, len(times)) if window[2 * index + 1] == "1" and window[2 * index - 1] == "0"]
    closed = [times[index - 1] for index in range(1, len(times)) if window[2 * index + 1] == "0" and window[2 * index - 1] == "1"]
    # CKV falls first, 100 ps before REF: each window opens 40 ps before CKV's fall ends and closes
    # COARSE_AFTER after REF's, the first fall of both at 0.1 ns (only the falls before the deck's end)
    falls_ckv = [fall + tdc.EDGE for fall in [0.1e-9] + [edge + tdc.PERIOD / 2 for edge in ckv] if fall < 6.5e-9]
    falls_ref = [fall + tdc.EDGE for fall in [0.1e-9] + [edge + tdc.PERIOD / 2 for edge in edges] if fall < 6.5e-9]
    assert opened == pytest.approx([fall - 40e-12 for fall in falls_ckv], abs=1e-15)
    assert closed[:len(falls_ref)] == pytest.approx([fall + tdc.COARSE_AFTER for fall in falls_ref], abs=1e-15)
    assert deck.index("Vcoarse") < deck.index("\n.ic ")


def test_a_paced_deck_has_no_coarse_pacer(corner):
    deck = tdc.tdc_deck("held", [REF], [REF], 2.6e-9, 8, "normal", tdc.PACED)
    assert "coarse" not in deck
