# ----------------------------------------------------------------------------
# test_benches.py : known answers and bad input for tools.benches
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from tools import benches, measure

T = benches.PERIOD
VDD = 1.2
STEP = T / 8


# ---------------------------------------------------------------- records ---

def grid(clocks):
    return np.arange(0, clocks * T, STEP)


def clock(time):
    return np.where(np.mod(time, T) < T / 2, VDD, 0.0)


def bit_wave(time, bits):
    """bits[k] from a quarter period after the k-th rising edge on."""
    index = np.clip(np.floor(time / T - 0.25).astype(int), 0, len(bits) - 1)
    return VDD * np.asarray(bits, dtype=float)[index]


def pattern(runs, level=1):
    bits = []
    for length in runs:
        bits += [level] * length
        level = 1 - level
    return bits


def write(path, time, *vectors):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write("".join(f" {t:.12e} {v[k]:.12e}" for v in vectors) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFP", "0.9")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.3")
    return tmp_path


def idle_records(folder, bits, release_clock):
    time = grid(len(bits))
    run = np.where(time > (release_clock + 0.3) * T, VDD, 0.0)
    write(folder / "idle.txt", time, clock(time), bit_wave(time, bits), run)
    # VDD source delivers 2 mA, VREFP 0.1 mA, VREFN sinks 0.1 mA
    write(folder / "supply.txt", time, np.full(len(time), -2e-3),
          np.full(len(time), -1e-4), np.full(len(time), 1e-4))
    x1 = 0.1 * np.sin(2 * np.pi * time / (8 * T))
    x2 = np.where(time > 40 * T, 0.03, 0.25)
    write(folder / "swing.txt", time, 0.6 + x1, 0.6 - x1, 0.6 + x2, 0.6 - x2)


# ------------------------------------------------------------------- idle ---

def test_idle_counts_bad_runs_in_the_window_only(folder, capsys):
    # long bad runs before the window, one run of 5 inside it
    bits = [0] * 30 + pattern([3, 5] + [4] * 60 + [5] + [4] * 120)
    idle_records(folder, bits, release_clock=30)
    benches.idle()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(out["bad_runs"]) == 1
    # 2 mA at 1.2 V plus 0.1 mA at 0.9 V less 0.1 mA into 0.3 V
    assert float(out["power_mw"]) == pytest.approx(2.4 + 0.09 - 0.03, rel=1e-6)
    assert float(out["int1_peak_v"]) == pytest.approx(0.1, rel=1e-3)
    assert float(out["int2_peak_v"]) == pytest.approx(0.03, rel=1e-6)


def test_idle_window_needs_512_clocks_after_settling(folder):
    bits = [0] * 30 + pattern([4] * 140)
    idle_records(folder, bits, release_clock=30)
    with pytest.raises(benches.BenchError, match="after settling"):
        benches.idle()


def test_idle_without_release_fails(folder):
    bits = pattern([4] * 180)
    idle_records(folder, bits, release_clock=10 ** 6)
    with pytest.raises(benches.BenchError, match="never released"):
        benches.idle()


def test_idle_missing_record_fails(folder):
    assert benches.main(["benches", "idle"]) == 1


def test_idle_garbled_record_fails(folder):
    bits = [0] * 30 + pattern([4] * 160)
    idle_records(folder, bits, release_clock=30)
    with open(folder / "supply.txt", "a") as handle:
        handle.write(" 1.0e-6 nonsense\n")
    assert benches.main(["benches", "idle"]) == 1


# ------------------------------------------------------------------- wake ---

WAKE_CLOCKS = 400
RELEASE = benches.PD_RELEASE
LN_50 = np.log(50)


def settling(time, final, start, tau):
    """First-order rise from zero at start, 2% band reached at start + tau ln 50."""
    return final * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


def cycle_bits(runs, clocks=WAKE_CLOCKS, preset=52):
    """Held low until the release, the given runs, then runs of 4 to the end."""
    bits = [0] * preset + pattern(runs)
    level = 1 - bits[-1]
    while len(bits) < clocks:
        bits += [level] * 4
        level = 1 - level
    return bits[:clocks]


def wake_records(folder, bits, ibop1=None, ibop2=None, vcmref=None):
    time = grid(len(bits))
    run = np.where(time > 20 * T, VDD, 0.0)
    write(folder / "wake.txt", time, clock(time), bit_wave(time, bits), run)
    fast = settling(time, 50e-6, RELEASE, T)
    biases = [fast if wave is None else wave(time) for wave in (ibop1, ibop2, vcmref)]
    write(folder / "bias.txt", time, *biases)


def wake_figures(capsys):
    assert benches.main(["benches", "wake"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == {"bias_us", "cycle_us", "time_us", "record_us"}
    return {key: float(value) for key, value in out.items()}


def test_wake_bias_settles_at_its_2_percent_time(folder, capsys):
    tau = 20 * T
    wake_records(folder, cycle_bits([3, 5]),
                 ibop2=lambda time: settling(time, 50e-6, RELEASE, tau))
    figures = wake_figures(capsys)
    assert figures["bias_us"] == pytest.approx(tau * LN_50 * 1e6, abs=STEP * 1e6)
    assert figures["record_us"] == pytest.approx(((WAKE_CLOCKS - 0.125) * T - RELEASE) * 1e6,
                                                 abs=1e-4)


def test_wake_bias_falling_to_its_final_value(folder, capsys):
    # VCMREF comes down from its PD level to 0.6 V
    tau = 15 * T
    wake_records(folder, cycle_bits([3, 5]),
                 vcmref=lambda time: 0.6 + 0.25 * np.exp(-np.clip(time - RELEASE, 0, None) / tau))
    figures = wake_figures(capsys)
    # 0.25 V decays into a 12 mV band after tau ln(0.25 / 0.012)
    assert figures["bias_us"] == pytest.approx(tau * np.log(0.25 / 0.012) * 1e6, abs=STEP * 1e6)


@pytest.mark.parametrize("slow", ["ibop1", "ibop2"])
def test_wake_takes_the_latest_bias(folder, capsys, slow):
    waves = {"ibop1": lambda time: settling(time, 50e-6, RELEASE, 10 * T),
             "ibop2": lambda time: settling(time, 48e-6, RELEASE, 10 * T)}
    waves[slow] = lambda time: settling(time, 50e-6, RELEASE + 8 * T, 25 * T)
    wake_records(folder, cycle_bits([3, 5]), **waves)
    figures = wake_figures(capsys)
    assert figures["bias_us"] == pytest.approx((8 + 25 * LN_50) * T * 1e6, abs=STEP * 1e6)


def test_wake_takes_the_later_of_cycle_and_bias(folder, capsys):
    # the cycle holds from the rising edge of clock 60 on
    bits = cycle_bits([3, 5])
    cycle_us = (60 * T - RELEASE) * 1e6

    wake_records(folder, bits)
    figures = wake_figures(capsys)
    # the synthetic clock is a step, so its edge is read half a sample early
    assert figures["cycle_us"] == pytest.approx(cycle_us, abs=STEP * 1e6)
    assert figures["bias_us"] < figures["cycle_us"]
    assert figures["time_us"] == figures["cycle_us"]

    wake_records(folder, bits, ibop1=lambda time: settling(time, 50e-6, RELEASE, 30 * T))
    figures = wake_figures(capsys)
    assert figures["cycle_us"] == pytest.approx(cycle_us, abs=STEP * 1e6)
    assert figures["bias_us"] > figures["cycle_us"]
    assert figures["time_us"] == figures["bias_us"]


def test_wake_cycle_restarts_after_a_late_bad_run(folder, capsys):
    wake_records(folder, cycle_bits([3, 5] + [4] * 10 + [5]))
    figures = wake_figures(capsys)
    assert figures["cycle_us"] == pytest.approx((105 * T - RELEASE) * 1e6, abs=STEP * 1e6)

    wake_records(folder, cycle_bits([3, 5] + [4] * 10 + [3]))
    figures = wake_figures(capsys)
    assert figures["cycle_us"] == pytest.approx((103 * T - RELEASE) * 1e6, abs=STEP * 1e6)


@pytest.mark.parametrize("clocks", [WAKE_CLOCKS - 3, WAKE_CLOCKS - 2, WAKE_CLOCKS - 1])
def test_wake_leaves_out_the_run_cut_by_the_end(folder, capsys, clocks):
    wake_records(folder, cycle_bits([3, 5], clocks=clocks))
    assert wake_figures(capsys)["cycle_us"] == pytest.approx((60 * T - RELEASE) * 1e6,
                                                             abs=STEP * 1e6)


@pytest.mark.parametrize("runs, held", [(17, True), (16, False)])
def test_wake_needs_16_runs_of_4_at_the_end(folder, capsys, runs, held):
    # the last of the runs after the bad pair is taken as cut by the end
    wake_records(folder, cycle_bits([3, 5, 5, 3], clocks=68 + 4 * runs))
    if held:
        cycle_us = (68 * T - RELEASE) * 1e6
        assert wake_figures(capsys)["cycle_us"] == pytest.approx(cycle_us, abs=STEP * 1e6)
    else:
        with pytest.raises(benches.BenchError, match="fs/8 cycle held for 15 runs"):
            benches.wake()


def test_wake_without_a_cycle_fails(folder):
    wake_records(folder, ([0] * 30 + pattern([3, 5] * 60))[:WAKE_CLOCKS])
    with pytest.raises(benches.BenchError, match="fs/8 cycle"):
        benches.wake()


@pytest.mark.parametrize("name", benches.BIASES)
@pytest.mark.parametrize("sign", [1, -1])
def test_wake_late_drift_fails(folder, name, sign):
    # a step of 0.6% of final 64 clocks before the end
    def drifting(time):
        level = 50e-6 if name != "vcmref" else 0.6
        step = np.where(time > (WAKE_CLOCKS - 64) * T, 0.006 * sign * level, 0.0)
        return settling(time, level, RELEASE, 5 * T) + step

    wake_records(folder, cycle_bits([3, 5]), **{name: drifting})
    with pytest.raises(benches.BenchError, match=f"{name} still drifts"):
        benches.wake()


def test_wake_drift_inside_the_limit_passes(folder, capsys):
    def drifting(time):
        step = np.where(time > (WAKE_CLOCKS - 64) * T, 0.004 * 50e-6, 0.0)
        return settling(time, 50e-6, RELEASE, 5 * T) + step

    wake_records(folder, cycle_bits([3, 5]), ibop1=drifting)
    wake_figures(capsys)


@pytest.mark.parametrize("share, passes", [(0.48, True), (0.52, False)])
def test_wake_record_shorter_than_twice_the_wake_up_fails(folder, capsys, share, passes):
    # a 2% time just under and just over half of the record
    bits = cycle_bits([3, 5], preset=8)
    record = (WAKE_CLOCKS - 0.125) * T - RELEASE
    start = RELEASE + share * record - 10 * T * LN_50
    wake_records(folder, bits, ibop1=lambda time: settling(time, 50e-6, start, 10 * T))
    if passes:
        figures = wake_figures(capsys)
        assert figures["time_us"] == pytest.approx(share * record * 1e6, abs=STEP * 1e6)
    else:
        with pytest.raises(benches.BenchError, match="less than twice"):
            benches.wake()


def test_wake_bias_that_never_starts_fails(folder):
    wake_records(folder, cycle_bits([3, 5]), ibop2=lambda time: np.zeros_like(time))
    with pytest.raises(benches.BenchError, match="ibop2 ends at zero"):
        benches.wake()


def test_wake_missing_record_fails(folder):
    wake_records(folder, cycle_bits([3, 5]))
    (folder / "bias.txt").unlink()
    assert benches.main(["benches", "wake"]) == 1


def test_wake_garbled_record_fails(folder):
    wake_records(folder, cycle_bits([3, 5]))
    lines = (folder / "bias.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e-05", "e-0S", 1)
    (folder / "bias.txt").write_text("\n".join(lines) + "\n")
    assert benches.main(["benches", "wake"]) == 1


def test_wake_short_row_fails(folder):
    wake_records(folder, cycle_bits([3, 5]))
    with open(folder / "wake.txt", "a") as handle:
        handle.write(" 2.0e-6 0.0 2.0e-6\n")
    assert benches.main(["benches", "wake"]) == 1


def test_usage_is_refused():
    assert benches.main(["benches"]) == 2
    assert benches.main(["benches", "noise"]) == 2


# --------------------------------------------------------------------- pd ---

PD_EDGE = 400e-9
PD_STOP = 710e-9


def pd_record(path, before, after, edges=(PD_EDGE,), starts_high=False, stop=PD_STOP):
    """Clock low, rising at each edge time; VDD, VREFP and VREFN currents
    step from their `before` to their `after` values at the first edge."""
    time = np.linspace(0, stop, 7101)
    clk = np.full(len(time), VDD if starts_high else 0.0)
    for number, edge in enumerate(edges):
        level = 0.0 if number % 2 else VDD
        ramp = np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
        clk = np.where(time > edge - 25e-12, level * ramp + (VDD - level) * (1 - ramp), clk)
    step = time > edges[0] if edges else np.zeros(len(time), dtype=bool)
    currents = [np.where(step, a, b) for b, a in zip(before, after)]
    write(path, time, clk, *currents)


QUIET = (-1.2e-6, -0.1e-6, 0.05e-6)


def pd_records(folder, worst_input, after=(-600e-6, -0.1e-6, 0.05e-6)):
    for vin in benches.PD_INPUTS:
        pd_record(folder / f"pd_{vin:g}.txt", QUIET, after if vin == worst_input else QUIET)


def pd_output(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_pd_sums_source_magnitudes_before_and_after_the_edge(folder, capsys):
    pd_records(folder, worst_input=-0.3)
    benches.pd()
    out = pd_output(capsys)
    # 1.2 uA from VDD, 0.1 uA from VREFP, 0.05 uA into VREFN
    assert out["current_low_m0p30_ua"] == pytest.approx(1.35, rel=1e-6)
    assert out["current_high_m0p30_ua"] == pytest.approx(600.15, rel=1e-6)
    assert out["current_high_p0p30_ua"] == pytest.approx(1.35, rel=1e-6)
    assert out["current_ua"] == pytest.approx(600.15, rel=1e-6)


def test_pd_low_window_ends_at_the_edge(folder, capsys):
    # the clock-high current leaks into neither window of the other level
    for vin in benches.PD_INPUTS:
        pd_record(folder / f"pd_{vin:g}.txt", (-1e-6, 0, 0), (-1e-3, 0, 0))
    benches.pd()
    out = pd_output(capsys)
    assert out["current_low_p0p00_ua"] == pytest.approx(1.0, rel=1e-6)
    assert out["current_high_p0p00_ua"] == pytest.approx(1000.0, rel=1e-6)


def test_pd_high_window_is_250_to_300_ns_after_the_edge(folder, capsys):
    time = np.linspace(0, PD_STOP, 7101)
    clk = np.where(time > PD_EDGE, VDD, 0.0)
    # 2 uA in the window, 50 uA just before and just after it
    inside = (time >= PD_EDGE + 250e-9) & (time <= PD_EDGE + 300e-9)
    vdd = np.where(inside, -2e-6, -50e-6)
    vdd = np.where(time < PD_EDGE, -1e-6, vdd)
    for vin in benches.PD_INPUTS:
        write(folder / f"pd_{vin:g}.txt", time, clk, vdd, 0 * time, 0 * time)
    benches.pd()
    assert pd_output(capsys)["current_high_p0p30_ua"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("worst_input", [-0.3, 0.3])
def test_pd_takes_the_worst_case_in_either_order(folder, capsys, worst_input):
    pd_records(folder, worst_input)
    benches.pd()
    assert pd_output(capsys)["current_ua"] == pytest.approx(600.15, rel=1e-6)


@pytest.mark.parametrize("level", ["low", "high"])
def test_pd_worst_may_be_the_clock_low_case(folder, capsys, level):
    for vin in benches.PD_INPUTS:
        high = (-3e-6, 0, 0) if level == "high" and vin == 0 else QUIET
        before = (-4e-6, 0, 0) if level == "low" and vin == 0.3 else QUIET
        pd_record(folder / f"pd_{vin:g}.txt", before, high)
    benches.pd()
    assert pd_output(capsys)["current_ua"] == pytest.approx(4.0 if level == "low" else 3.0,
                                                             rel=1e-6)


@pytest.mark.parametrize("edges, starts_high, match", [
    ((), False, "rises 0 times"),
    ((PD_EDGE, 500e-9, 550e-9), False, "rises 2 times"),
    ((PD_EDGE,), True, "starts high"),
])
def test_pd_needs_one_rising_edge_from_low(folder, edges, starts_high, match):
    for vin in benches.PD_INPUTS:
        pd_record(folder / f"pd_{vin:g}.txt", QUIET, QUIET, edges=edges, starts_high=starts_high)
    with pytest.raises(benches.BenchError, match=match):
        benches.pd()


def test_pd_record_ending_before_its_window_fails(folder):
    for vin in benches.PD_INPUTS:
        pd_record(folder / f"pd_{vin:g}.txt", QUIET, QUIET, stop=690e-9)
    with pytest.raises(measure.MeasureError, match="leaves the record"):
        benches.pd()


def test_pd_missing_case_fails(folder):
    pd_records(folder, worst_input=0.3)
    (folder / "pd_0.txt").unlink()
    assert benches.main(["benches", "pd"]) == 1


def test_pd_garbled_record_fails(folder):
    pd_records(folder, worst_input=0.3)
    with open(folder / "pd_-0.3.txt", "a") as handle:
        handle.write(" 7.2e-7 0.0 nan\n")
    assert benches.main(["benches", "pd"]) == 1


def test_pd_nan_current_fails(folder):
    pd_records(folder, worst_input=0.3)
    path = folder / "pd_0.3.txt"
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[3] = "nan"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="NaN"):
        benches.pd()


# --------------------------------------------------------------------- dc ---

def dc_records(folder, vin, bits, log_text="No. of Data Rows : 1\n"):
    name = benches._dc_name(vin)
    time = grid(len(bits))
    run = np.where(time > 20.3 * T, VDD, 0.0)
    write(folder / f"{name}.txt", time, clock(time), bit_wave(time, bits), run)
    (folder / f"{name}.log").write_text(log_text)


def test_dc_code_is_the_window_average(folder):
    # seven ones and one zero in every eight clocks: code 0.75 exactly
    bits = [0] * 20 + ([1] * 7 + [0]) * 80
    dc_records(folder, 0.45, bits)
    assert benches._dc_code(0.45, folder) == pytest.approx(0.75, abs=1e-3)
    bits = [0] * 20 + ([0] * 7 + [1]) * 80
    dc_records(folder, -0.45, bits)
    assert benches._dc_code(-0.45, folder) == pytest.approx(-0.75, abs=1e-3)


def test_dc_stopped_run_fails(folder):
    bits = [0] * 20 + ([1] * 7 + [0]) * 80
    dc_records(folder, 0.45, bits, "Timestep too small; time = 1e-7\n")
    with pytest.raises(benches.BenchError, match="stopped early"):
        benches._dc_code(0.45, folder)


def test_dc_error_in_log_fails(folder):
    bits = [0] * 20 + ([1] * 7 + [0]) * 80
    dc_records(folder, 0.45, bits, "Error: unknown subckt: xdut\n")
    with pytest.raises(benches.BenchError, match="reported an error"):
        benches._dc_code(0.45, folder)


# ------------------------------------------------------------- dc limit ---

def config(tmp_path, text):
    path = tmp_path / "modulator.toml"
    path.write_text(text)
    return path


DC_CONFIG = """
name = "modulator"

[[bench]]
name    = "idle"
deck    = "benches/idle.sp"
minutes = 50

[[bench]]
name    = "dc"
command = "python3 -m tools.benches dc signoff/modulator.toml"
minutes = 60
"""


def test_dc_limit_follows_its_bench(tmp_path):
    assert benches.dc_minutes(config(tmp_path, DC_CONFIG)) == 55
    longer = DC_CONFIG.replace("minutes = 60", "minutes = 90")
    assert benches.dc_minutes(config(tmp_path, longer)) == 85


def test_dc_limit_takes_patience(tmp_path):
    assert benches.dc_minutes(config(tmp_path, "patience = 3\n" + DC_CONFIG)) == 175


def test_project_dc_limit_is_inside_its_bench():
    limit = benches.dc_minutes("signoff/modulator.toml")
    assert 0 < limit < benches.bench_minutes("signoff/modulator.toml", "dc")


@pytest.mark.parametrize("text", [
    DC_CONFIG.replace("minutes = 60\n", ""),
    DC_CONFIG.replace("minutes = 60", "minutes = \"60\""),
    DC_CONFIG.replace("minutes = 60", "minutes = 0"),
    DC_CONFIG.replace("minutes = 60", "minutes = 4"),
    DC_CONFIG.replace("name    = \"dc\"", "name    = \"dc_points\""),
    DC_CONFIG + "\n[[bench]]" + DC_CONFIG.split("[[bench]]")[2],
    "patience = 0\n" + DC_CONFIG,
    DC_CONFIG.replace("[[bench]]", "[[bench]", 1),
])
def test_dc_limit_unreadable_fails(tmp_path, text):
    with pytest.raises(benches.BenchError):
        benches.dc_minutes(config(tmp_path, text))


def test_dc_limit_missing_config_fails(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.dc_minutes(tmp_path / "missing.toml")


def test_dc_needs_its_configuration(folder):
    assert benches.main(["benches", "dc"]) == 2
    assert benches.main(["benches", "dc", str(folder / "missing.toml")]) == 1


# ------------------------------------------------------------ dc at 0 V ---

def dc_idle_records(folder, bits, release_clock):
    idle_records(folder, bits, release_clock)
    name = benches._dc_name(benches.IDLE_POINT)
    for record, suffix in (("idle", ""), ("supply", "_supply"), ("swing", "_swing")):
        (folder / f"{record}.txt").rename(folder / f"{name}{suffix}.txt")
    (folder / f"{name}.log").write_text("No. of Data Rows : 1\n")


def test_dc_zero_point_gives_the_idle_figures(folder):
    bits = [0] * 30 + pattern([3, 5] + [4] * 60 + [5] + [4] * 120)
    dc_idle_records(folder, bits, release_clock=30)
    figures = benches.dc_idle_figures(folder)
    assert figures["bad_runs"] == 1
    assert figures["power_mw"] == pytest.approx(2.4 + 0.09 - 0.03, rel=1e-6)
    assert figures["int1_peak_v"] == pytest.approx(0.1, rel=1e-3)
    assert figures["int2_peak_v"] == pytest.approx(0.03, rel=1e-6)


def test_dc_zero_point_matches_the_idle_bench(folder, capsys):
    bits = [0] * 30 + pattern([3, 3] + [4] * 70 + [6, 2] + [4] * 110)
    idle_records(folder, bits, release_clock=30)
    benches.idle()
    idle_out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    dc_idle_records(folder, bits, release_clock=30)
    benches._print_figures(benches.dc_idle_figures(folder),
                           ("bad_runs", "power_mw", "int1_peak_v", "int2_peak_v"))
    dc_out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert dc_out["bad_runs"] == "2"
    assert dc_out == {name: idle_out[name] for name in dc_out}


@pytest.mark.parametrize("record", ["_supply", "_swing", ""])
def test_dc_zero_point_missing_record_fails(folder, record):
    dc_idle_records(folder, [0] * 30 + pattern([4] * 160), release_clock=30)
    (folder / f"{benches._dc_name(0.0)}{record}.txt").unlink()
    with pytest.raises(OSError):
        benches.dc_idle_figures(folder)


@pytest.mark.parametrize("record", ["_supply", "_swing"])
def test_dc_zero_point_garbled_record_fails(folder, record):
    dc_idle_records(folder, [0] * 30 + pattern([4] * 160), release_clock=30)
    with open(folder / f"{benches._dc_name(0.0)}{record}.txt", "a") as handle:
        handle.write(" 1.0e-6 nonsense\n")
    with pytest.raises(benches.measure.MeasureError):
        benches.dc_idle_figures(folder)


def test_dc_zero_point_alone_records_supplies_and_integrators(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    decks = {vin: benches._dc_deck(vin, folder, folder, benches.DC_STOP).read_text()
             for vin in benches.DC_POINTS}
    idle_deck = (pathlib.Path(__file__).parent.parent / "benches" / "idle.sp").read_text()
    extra = ["i(vdd)", "i(vrefp_src)", "i(vrefn_src)", "v(xdut.x1p)", "v(xdut.x2n)"]
    for vin, text in decks.items():
        for probe in extra:
            assert (probe in text) == (vin == 0.0)
            assert probe in idle_deck
    zero = decks[0.0]
    assert f"wrdata {folder}/vin_p0p00_supply.txt i(vdd) i(vrefp_src) i(vrefn_src)" in zero
    assert (f"wrdata {folder}/vin_p0p00_swing.txt "
            "v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)") in zero
    # the 0 V point is the idle run, to the same stop
    stop = f"tran 50p {benches.DC_STOP}\n"
    assert stop in zero and stop in idle_deck


def test_dc_prints_the_zero_point_idle_figures(folder, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(benches, "_run_parallel", lambda decks, folder, minutes: None)
    monkeypatch.setattr(benches.model_run, "corner_params", lambda folder: {})
    monkeypatch.setattr(benches.model_run, "model_codes",
                        lambda folder, params, points: [-0.75, 0.0, 0.75])
    dc_records(folder, -0.45, [0] * 20 + ([0] * 7 + [1]) * 80)
    dc_records(folder, 0.45, [0] * 20 + ([1] * 7 + [0]) * 80)
    dc_idle_records(folder, [0] * 30 + pattern([3, 5] + [4] * 60 + [5] + [4] * 120),
                    release_clock=30)
    assert benches.main(["benches", "dc", str(config(tmp_path, DC_CONFIG))]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out["bad_runs"] == "1"
    assert float(out["power_mw"]) == pytest.approx(2.46, rel=1e-6)
    assert float(out["int1_peak_v"]) == pytest.approx(0.1, rel=1e-3)
    assert float(out["int2_peak_v"]) == pytest.approx(0.03, rel=1e-6)
    assert {"code_m0p45", "code_p0p00", "code_p0p45", "agreement_pct_fs"} <= set(out)
