import numpy as np
import pytest

import decks
from measure import MeasureError

VDD = 1.8


def fake_ring(monkeypatch, frequency, drift=0.0, low=1.2):
    """ngspice stand-in for a tuning run: writes outp and outn of a ring at
    frequency, which moves by drift (Hz) from 60 ns on, swinging from low to
    VDD, and keeps the deck text."""
    decks_written = []

    def run(deck, log):
        text = deck.read_text()
        decks_written.append(text)
        run_time = float(text.split("tran 5p ")[1].split()[0])
        start = float(text.split("tran 5p ")[1].split()[1])
        t = np.arange(start, run_time, 5e-12)
        phase = frequency * t + drift * np.clip(t - 60e-9, 0, None) ** 2 / (2 * 30e-9)
        wave = np.sin(2 * np.pi * phase)
        middle, half = (VDD + low) / 2, (VDD - low) / 2
        stem = deck.stem
        rows = ["time v(outp) v(outn)"] + [f"{a:.9e} {middle + half * b:.6f} {middle - half * b:.6f}"
                                            for a, b in zip(t, wave)]
        (deck.parent / f"{stem}.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(decks, "run_ngspice", run)
    return decks_written


@pytest.fixture
def netlists(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt sky130_fd_sc_hd__buf_2 a b c d e f\n.ends\n")
    return decks.Netlists(tmp_path, header, [cell])


def test_tuning_run_reads_the_frequency_and_the_middle_of_the_swing(monkeypatch, tmp_path, netlists):
    written = fake_ring(monkeypatch, 800.3e6, low=1.25)
    frequency, settled, middle = decks.tuning_run(netlists, tmp_path, VDD, 7, 142, 300e-9)
    assert frequency == pytest.approx(800.3e6, rel=1e-5)
    assert settled is None
    assert middle == pytest.approx((VDD + 1.25) / 2, abs=2e-3)
    held = [line for line in written[0].splitlines() if line.startswith(".ic")]
    assert held and not any("v(outp)" in line for line in held)


def test_mid_swing_tuning_holds_the_outputs_and_checks_its_windows(monkeypatch, tmp_path, netlists):
    written = fake_ring(monkeypatch, 800.3e6)
    frequency, _, _ = decks.tuning_run(netlists, tmp_path, VDD, 7, 142, 120e-9, middle=1.5)
    assert frequency == pytest.approx(800.3e6, rel=1e-5)
    held = " ".join(line for line in written[0].splitlines() if line.startswith(".ic")).split()
    assert "v(outp)=1.5" in held and "v(outn)=1.5" in held
    assert "tran 5p 1.2e-07 6e-08" in written[0]


def test_tuning_run_takes_a_coarser_step_when_asked(monkeypatch, tmp_path, netlists):
    written = fake_ring(monkeypatch, 400.3e6)
    frequency, _, _ = decks.tuning_run(netlists, tmp_path, VDD, 1, 64, 120e-9, middle=1.5, max_step=45e-12)
    assert frequency == pytest.approx(400.3e6, rel=1e-5)
    assert "tran 5p 1.2e-07 6e-08 4.5e-11" in written[0]
    decks.tuning_run(netlists, tmp_path, VDD, 1, 64, 120e-9, middle=1.5)
    assert "tran 5p 1.2e-07 6e-08 2.5e-11" in written[1]


def test_trimmed_tdc_step_ends_at_the_last_reference_fall(monkeypatch, tmp_path, netlists):
    written = []

    def run(deck, log):
        written.append(deck.read_text())
        raise decks.DeckError("stop after the deck is written")

    monkeypatch.setattr(decks, "run_ngspice", run)
    for trimmed in (False, True):
        with pytest.raises(decks.DeckError):
            decks.tdc_step(netlists, tmp_path, VDD, trimmed=trimmed)
    # 13 pairs a reference period apart from 5 ns, the last count read 9 ns after its start
    assert "tran 5p 2.65e-07 0 1e-10" in written[0]
    assert "tran 5p 2.55e-07 0 1e-10" in written[1]


def test_mid_swing_tuning_refuses_a_ring_still_moving(monkeypatch, tmp_path, netlists):
    # 0.4 MHz (5e-4) of drift over the last window, past the 1e-4 allowed
    fake_ring(monkeypatch, 800e6, drift=0.8e6)
    with pytest.raises(MeasureError):
        decks.tuning_run(netlists, tmp_path, VDD, 7, 142, 120e-9, middle=1.5)


def test_swing_middle_needs_finite_outputs():
    assert decks.swing_middle(np.array([1.2, 1.8]), np.array([1.8, 1.2])) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        decks.swing_middle(np.array([1.2, np.nan]), np.array([1.8, 1.2]))


def test_run_deck_writes_the_text_and_runs_it_in_its_folder(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(decks, "run_ngspice", lambda deck, log: calls.append((deck, log)) or "out")
    assert decks.run_deck(tmp_path, "bands", "* deck\n.end\n") == "out"
    assert (tmp_path / "bands.sp").read_text() == "* deck\n.end\n"
    assert calls == [(tmp_path / "bands.sp", tmp_path / "bands.log")]


def test_a_missing_vector_fails_the_deck(monkeypatch, tmp_path):
    class Process:
        returncode = 0

        def communicate(self):
            return "print: no such vector itail\n", None

    monkeypatch.setattr(decks.subprocess, "Popen", lambda command, **kwargs: Process())
    with pytest.raises(decks.DeckError):
        decks.run_ngspice(tmp_path / "deck.sp", tmp_path / "deck.log")


def test_bits_are_msb_first_and_must_fit():
    assert decks.bits(16, 5) == [1, 0, 0, 0, 0]
    assert decks.bits(8, 5) == [0, 1, 0, 0, 0]
    with pytest.raises(decks.DeckError):
        decks.bits(32, 5)


def test_operating_point_bounds_the_transient_fallback(monkeypatch, tmp_path):
    """The op deck sets a short transient fallback before its op, and reads the
    last point of the raw file that the run writes."""
    seen = {}

    def run(deck, log):
        seen["text"] = deck.read_text()
        return ""

    monkeypatch.setattr(decks, "run_ngspice", run)
    monkeypatch.setattr(decks.measure, "last_point", lambda path: {"path": str(path)})
    point = decks.operating_point(tmp_path, "loaded_op", "r1 a 0 1k")
    control = seen["text"].splitlines()
    optran = control.index("optran 1 1 1 1e-10 2e-08 0")
    assert control[optran + 1] == "op"
    assert control.index(".control") < optran
    assert point == {"path": str(tmp_path / "loaded_op.raw")}
