# ----------------------------------------------------------------------------
# test_model_params.py : known answers and bad input for tools.model_params
# ----------------------------------------------------------------------------

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools import model_params as m
from tools.model_params import ParamError

CASES = Path(__file__).resolve().parent / "cases"
T = 3.125e-9
VDD = 1.2
FREQ = 10 ** np.arange(0, 9.001, 0.05)


def integrator(w, leak=15e-6, lag=0.5e-9, freq=FREQ):
    s = 2j * np.pi * freq
    return w / (s + 1 / leak) / (1 + s * lag)


def write_ac(path, freq, transfers):
    with open(path, "w") as handle:
        for k, f in enumerate(freq):
            handle.write("".join(f" {f:.12e} {h[k].real:.12e} {f:.12e} {h[k].imag:.12e}"
                                 for h in transfers) + "\n")


# ---------------------------------------------------------------- AC terms ---

def test_coefficient_known_answer_and_sign():
    assert m.coefficient(FREQ, integrator(2.2e7)) == pytest.approx(2.2e7, rel=1e-3)
    assert m.coefficient(FREQ, integrator(-5.4e6)) == pytest.approx(-5.4e6, rel=1e-3)
    assert m.coefficient(FREQ, 2 * integrator(2.2e7)) == pytest.approx(4.4e7, rel=1e-3)


def test_coefficient_fails_off_an_integrator():
    # a pole at 30 MHz bends |H| 2 pi f by 5 % over the band
    bent = integrator(2.2e7) / (1 + 1j * FREQ / 30e6)
    with pytest.raises(ParamError, match="moves by"):
        m.coefficient(FREQ, bent)
    with pytest.raises(ParamError, match="deg from"):
        m.coefficient(FREQ, integrator(2.2e7) * np.exp(0.5j))
    with pytest.raises(ParamError, match="1 to 10 MHz"):
        m.coefficient(FREQ[FREQ < 1e6], integrator(2.2e7, freq=FREQ[FREQ < 1e6]))


def test_leak_time_known_answer():
    h = integrator(2.2e7, leak=15e-6)
    assert m.leak_time(FREQ, h, 2.2e7) == pytest.approx(15e-6, rel=1e-3)
    assert m.leak_time(FREQ, 2 * h, 4.4e7) == pytest.approx(15e-6, rel=1e-3)


def test_leak_time_fails_above_the_leak_pole():
    # a 1 s leak puts the pole at 0.16 Hz, under the lowest point
    with pytest.raises(ParamError, match="not flat"):
        m.leak_time(FREQ, integrator(2.2e7, leak=1.0), 2.2e7)


@pytest.mark.parametrize("w", [2.2e7, -3.0e6])
def test_bandwidth_lag_from_a_known_phase(w):
    # excess phase atan(2 pi f tau) on an ideal integrator, either sign
    s = 2j * np.pi * FREQ
    h = w / s * np.exp(-1j * np.arctan(2 * np.pi * FREQ * 0.55e-9))
    assert m.bandwidth_lag(FREQ, h, w) == pytest.approx(0.55e-9, rel=1e-6)
    assert m.bandwidth_lag(FREQ, integrator(w, lag=0.25e-9), w) == pytest.approx(0.25e-9, rel=0.01)


def test_bandwidth_lag_fails_on_a_phase_lead():
    s = 2j * np.pi * FREQ
    with pytest.raises(ParamError, match="excess phase"):
        m.bandwidth_lag(FREQ, 2.2e7 / s * np.exp(0.1j), 2.2e7)


def test_integrator_terms_take_the_equation_signs():
    transfers = {"in": integrator(2.2e7, lag=0.4e-9), "d1": integrator(5.4e6),
                 "rg": integrator(-3.0e6, lag=0.6e-9)}
    terms = m.integrator_terms(FREQ, transfers, m.INTEGRATOR_1, "in", "rg", "1")
    assert terms["w_in1"] == pytest.approx(2.2e7, rel=1e-3)
    assert terms["w_d1"] == pytest.approx(-5.4e6, rel=1e-3)
    assert terms["w_g"] == pytest.approx(3.0e6, rel=1e-3)
    assert terms["tau_leak1"] == pytest.approx(15e-6, rel=1e-3)
    assert terms["tau_bw1"] == pytest.approx(0.6e-9, rel=0.01)


def test_integrator_one_from_an_ngspice_record():
    # int1_ac deck at tt, 1.2 V, 27 C
    freq, transfers = m.read_ac(CASES / "model_params_int1_ac.txt", ["in", "d1", "rg"])
    terms = m.integrator_terms(freq, transfers, m.INTEGRATOR_1, "rg", "rg", "1")
    assert terms["w_in1"] == pytest.approx(2.1455e7, rel=1e-3)
    assert terms["w_d1"] == pytest.approx(-5.3294e6, rel=1e-3)
    assert terms["w_g"] == pytest.approx(3.0088e6, rel=1e-3)
    assert terms["tau_leak1"] == pytest.approx(15.30e-6, rel=1e-3)
    assert terms["tau_bw1"] == pytest.approx(0.5535e-9, rel=1e-3)
    # Rin 5.97 kohm with the source, a DAC1 tap 4 Rin / 0.99, C1 7.61 pF
    assert terms["w_in1"] == pytest.approx(1 / (5.97e3 * 7.61e-12), rel=0.05)
    assert -4 * terms["w_d1"] / terms["w_in1"] == pytest.approx(0.99, abs=0.01)


def test_read_ac_fails_on_bad_records(tmp_path):
    with pytest.raises(ParamError, match="cannot read"):
        m.read_ac(tmp_path / "none.txt", ["in"])
    bad = tmp_path / "nan.txt"
    h = integrator(2.2e7)
    h[10] = np.nan
    write_ac(bad, FREQ, [h])
    with pytest.raises(measure.MeasureError, match="NaN"):
        m.read_ac(bad, ["in"])
    short = tmp_path / "short.txt"
    write_ac(short, FREQ, [integrator(2.2e7)])
    with pytest.raises(measure.MeasureError, match="columns"):
        m.read_ac(short, ["in", "d1"])


# ---------------------------------------------------------------- logs ---

def test_read_figures_from_an_ngspice_log():
    values = m.read_figures(CASES / "model_params_lags.log", ["lag1", "lag20", "lag21"])
    assert values == {"lag1": 5.62077e-10, "lag20": 4.3297e-11, "lag21": 2.08679e-10}


@pytest.mark.parametrize("text, message", [
    ("lag1 = 5e-10\n", "no value for lag20"),
    ("lag1 = 5e-10\nlag20 = \n", "is not a number"),
    ("lag1 = 5e-10\nlag20 = nan\n", "nan"),
    ("lag1 = 5e-10\nlag1 = 6e-10\nlag20 = 1e-11\n", "printed twice"),
    ("Error: measure  q0_mid  when(WHEN) : out of interval\nlag1 = 5e-10\nlag20 = 1e-11\n",
     "out of interval"),
    (" meas tran q0_mid when iq0=1 rise=1 failed!\nlag1 = 5e-10\nlag20 = 1e-11\n", "failed!"),
    ("doAnalyses: TRAN:  Timestep too small\nlag1 = 5e-10\nlag20 = 1e-11\n", "too small"),
])
def test_read_figures_fails_on_bad_logs(tmp_path, text, message):
    log = tmp_path / "lags.log"
    log.write_text(text)
    with pytest.raises(ParamError, match=message):
        m.read_figures(log, ["lag1", "lag20"])


def test_read_figures_passes_warnings():
    # the refs run warns of failed gmin stepping before source stepping converges
    log_text = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
    assert not m.FAILURE.search(log_text)


# ---------------------------------------------------------------- DC terms ---

def test_clip_level():
    assert m.clip_level(1.14, -1.12) == pytest.approx(1.13)
    assert m.clip_level(1.12, -1.14) == pytest.approx(1.13)
    with pytest.raises(ParamError, match="differ"):
        m.clip_level(1.2, -1.0)
    with pytest.raises(ParamError, match="bracket"):
        m.clip_level(1.1, 0.2)


def reference_nodes():
    return m.read_figures(CASES / "model_params_refs.log",
                          [f"d1{side}{k}" for side in "pn" for k in range(1, 5)]
                          + ["d2p0", "d2n0", "vrefp_pin", "vrefn_pin", "vrefp_bus",
                             "vrefn_bus"])


def test_reference_levels_from_an_ngspice_log():
    levels = m.reference_levels(reference_nodes())
    assert levels["vd1_level"] == pytest.approx(0.596444, abs=2e-6)
    assert levels["vd2_level"] == pytest.approx(0.595048, abs=2e-6)
    assert levels["vd1_high_v"] == pytest.approx(0.89816, abs=2e-6)
    assert levels["vd1_low_v"] == pytest.approx(0.301716, abs=2e-6)
    assert levels["vref_drop_v"] == pytest.approx(0.003035, abs=2e-6)


def test_reference_levels_need_complementary_halves():
    nodes = reference_nodes()
    nodes["d1n3"] = nodes["d1p3"]
    with pytest.raises(ParamError, match="tap 3"):
        m.reference_levels(nodes)


# ---------------------------------------------------------------- transients ---

def square(time, start, period, low, high, edge=50e-12):
    """Crosses its middle rising at start + k period, high for half a period."""
    phase = np.mod(time - start + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(time < start - edge / 2, low, low + (high - low) * (rise - fall))


def test_edge_delays_known_answer_in_both_orders():
    time = np.arange(0, 30e-9, 2e-12)
    clk = square(time, 1e-9, T, 0, VDD)
    for rise, fall in ((0.58e-9, 0.60e-9), (0.60e-9, 0.58e-9)):
        # a flop toggles on every edge: high after even edges, low after odd ones
        levels = np.full(len(time), 0.3)
        for k in range(9):
            start = 1e-9 + k * T + (rise if k % 2 == 0 else fall)
            levels = np.where(time >= start, 0.9 if k % 2 == 0 else 0.3, levels)
        out = np.convolve(levels, np.ones(25) / 25, mode="same")
        got_rise, got_fall = m.edge_delays(time, clk, out, VDD)
        assert got_rise == pytest.approx(rise, abs=2e-12)
        assert got_fall == pytest.approx(fall, abs=2e-12)


def test_edge_delays_fail_on_a_still_output():
    time = np.arange(0, 30e-9, 2e-12)
    clk = square(time, 1e-9, T, 0, VDD)
    with pytest.raises(ParamError, match="does not toggle"):
        m.edge_delays(time, clk, np.full(len(time), 0.9), VDD)


def comparator_run(offset, hysteresis, steps=256, span=2e-3):
    """Inputs and decisions of a ramp up and back through a comparator with memory."""
    ramp = np.linspace(-span / 2, span / 2, steps + 1)
    inputs = np.concatenate([np.full(8, -span / 2), ramp, np.full(8, span / 2), ramp[::-1]])
    bits, last = [], False
    for value in inputs:
        threshold = offset + (-hysteresis / 2 if last else hysteresis / 2)
        last = value > threshold
        bits.append(last)
    return inputs, np.array(bits)


@pytest.mark.parametrize("offset, hysteresis", [(50e-6, 200e-6), (-120e-6, 30e-6)])
def test_flip_points_known_answer(offset, hysteresis):
    inputs, bits = comparator_run(offset, hysteresis)
    up, down = m.flip_points(inputs, bits)
    step = 2e-3 / 256
    assert m.ramp_resolution(inputs) == pytest.approx(step)
    terms = m.comparator_terms(up, down, m.ramp_resolution(inputs))
    assert terms["cmp_offset"] == pytest.approx(offset, abs=step / 2)
    assert terms["cmp_hysteresis"] == pytest.approx(hysteresis, abs=step)


def test_hysteresis_below_the_resolution_is_no_figure(capsys):
    step = 2e-3 / 256
    terms = m.comparator_terms(20e-6 + 0.2 * step, 20e-6, step)
    assert terms == {"cmp_offset": pytest.approx(20e-6 + 0.1 * step), "cmp_hysteresis": 0.0}
    assert "below the ramp resolution" in capsys.readouterr().err
    kept = m.comparator_terms(20e-6 + 1.5 * step, 20e-6, step)
    assert kept["cmp_hysteresis"] == pytest.approx(1.5 * step)


def test_flip_points_fail_on_reversed_polarity_and_no_flip():
    inputs, bits = comparator_run(0, 0)
    with pytest.raises(ParamError, match="does not carry"):
        m.flip_points(inputs, ~bits)
    with pytest.raises(ParamError, match="does not carry"):
        m.flip_points(*comparator_run(1.5e-3, 0))
    with pytest.raises(ParamError, match="does not move"):
        m.flip_points(np.zeros(20), np.zeros(20, dtype=bool))


def test_decisions_read_the_input_at_each_edge():
    time = np.arange(0, 20 * T, 5e-12)
    clk = square(time, 1e-9, T, 0, VDD)
    vin = 1e-4 * (time - 10 * T) / T
    # output follows the sign of the input 0.3 ns after each edge
    edges = 1e-9 + T * np.arange(20)
    index = np.clip(np.searchsorted(edges + 0.3e-9, time) - 1, 0, 19)
    outp = np.where(np.interp(edges, time, vin)[index] > 0, VDD, 0.0)
    outp[time < edges[0] + 0.3e-9] = 0.0
    inputs, bits = m.decisions(time, clk, outp, vin, VDD)
    assert inputs[0] == pytest.approx(1e-4 * (1e-9 - 10 * T) / T)
    assert list(bits) == list(inputs > 0)


def decision_record(delays):
    """OUTP and OUTN toggling after the edges, OUTN after OUTP by the given delays."""
    time = np.arange(0, 8 * T, 2e-12)
    clk = square(time, 1e-9, T, 0, VDD)
    outp = np.zeros(len(time))
    for k in range(8):
        edge = 1e-9 + k * T
        outp = np.where(time >= edge + 0.2e-9, VDD if k % 2 == 0 else 0.0, outp)
    outn = np.zeros(len(time))
    for k in range(8):
        edge = 1e-9 + k * T
        outn = np.where(time >= edge + delays.get(k + 1, 0.25e-9),
                        0.0 if k % 2 == 0 else VDD, outn)
    return time, clk, outp, outn


@pytest.mark.parametrize("delays, worst", [({5: 0.5e-9, 6: 0.3e-9}, 0.5e-9),
                                           ({5: 0.3e-9, 6: 0.5e-9}, 0.5e-9)])
def test_decision_delay_takes_the_worst_edge(delays, worst):
    time, clk, outp, outn = decision_record(delays)
    assert m.decision_delay(time, clk, outp, outn, VDD) == pytest.approx(worst, abs=2e-12)


def test_decision_delay_fails_without_a_decision():
    time, clk, outp, outn = decision_record({})
    outn[:] = 0.0
    with pytest.raises(ParamError, match="OUTN did not switch"):
        m.decision_delay(time, clk, outp, outn, VDD)


# ---------------------------------------------------------------- decks ---

NETLIST = """* cells
.subckt loop_logic clk pd q
+ VDD VSS
Xa q clk d1 VDD VDD VSS sg13g2_dfrbpq_1
Xb q2 clk
+ d2 VDD VDD VSS sg13g2_dfrbpq_1
Xc y a b VDD VSS sg13g2_nand2_1
.ends
.subckt other clk
Xd q clk d VDD VDD VSS sg13g2_dfrbpq_1
.ends
"""


def test_flop_count(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert m.flop_count(netlist) == 2
    netlist.write_text(NETLIST.replace("loop_logic", "loop_logic_old"))
    with pytest.raises(ParamError, match="no loop_logic"):
        m.flop_count(netlist)


def test_write_deck_replaces_every_token(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "one.sp").write_text(
        "one\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
        ".include $ROOT/circuits/integrator2.sp\n$CLOCK_LOADS\n"
        ".control\necho \"x = $&x\"\n.endc\n.end\n")
    deck = m.write_deck("one", tmp_path, "/h.spice", "/n.spice", 3, benches, "/root")
    text = deck.read_text()
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "/root/circuits/integrator2.sp" in text and "$&x" in text
    assert text.count("sg13g2_inv_1") == 2

    (benches / "two.sp").write_text("two\n.include $SIGNOFF_CORNER\n.end\n")
    with pytest.raises(ParamError, match="SIGNOFF_CORNER"):
        m.write_deck("two", tmp_path, "/h", "/n", 3, benches, "/root")
    with pytest.raises(ParamError, match="cannot read"):
        m.write_deck("three", tmp_path, "/h", "/n", 3, benches, "/root")


def test_every_template_is_present():
    for name in m.DECKS:
        text = (m.BENCHES / f"{name}.sp").read_text()
        assert "$SIGNOFF_HEADER" in text and "$SIGNOFF_NETLIST" in text
        assert "num_threads=1" in text


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that runs the shell line held in the deck's title."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\neval \"$(head -n 1 \"$2\")\"\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def decks(folder, lines):
    paths = []
    for k, line in enumerate(lines):
        path = folder / f"deck{k}.sp"
        path.write_text(line + "\n")
        paths.append(path)
    return paths


def test_run_decks_passes_clean_runs(fake_ngspice):
    m.run_decks(decks(fake_ngspice, ["echo a = 1"] * 4), fake_ngspice, minutes=1, parallel=2)
    assert (fake_ngspice / "deck3.log").read_text() == "a = 1\n"


def test_run_decks_fails_on_a_crash(fake_ngspice):
    with pytest.raises(ParamError, match="exited with 3 on deck1.sp"):
        m.run_decks(decks(fake_ngspice, ["true", "exit 3"]), fake_ngspice, minutes=1)


def test_run_decks_fails_on_a_time_out(fake_ngspice):
    with pytest.raises(ParamError, match="past 0.01 minutes on deck0.sp"):
        m.run_decks(decks(fake_ngspice, ["sleep 30"]), fake_ngspice, minutes=0.01)


def test_results_fail_on_a_missing_record(tmp_path):
    for name in m.DECKS:
        (tmp_path / f"{name}.log").write_text("Note: done\n")
    with pytest.raises(ParamError, match="int1_ac.txt"):
        m.results(tmp_path, VDD)


def test_main_fails_outside_a_bench(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert m.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert m.main(["--out", str(tmp_path / "params.json")]) == 1
    assert not (tmp_path / "params.json").exists()
