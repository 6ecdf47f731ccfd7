# ----------------------------------------------------------------------------
# test_benches.py : known answers and bad input for tools.benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import benches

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

def wake_records(folder, bits, bias_settle):
    time = grid(len(bits))
    run = np.where(time > 20 * T, VDD, 0.0)
    write(folder / "wake.txt", time, clock(time), bit_wave(time, bits), run)
    ramp = np.clip(time / bias_settle, 0, 1)
    write(folder / "bias.txt", time, 0.5 * ramp, 0.5 * ramp, 0.6 * ramp)


def wake_time(capsys):
    benches.wake()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {key: float(value) for key, value in out.items()}


def test_wake_takes_the_later_of_cycle_and_bias(folder, capsys):
    # the cycle holds from the rising edge of clock 60 on
    bits = [0] * 52 + pattern([3, 5] + [4] * 40)
    cycle = 60 * T

    wake_records(folder, bits, bias_settle=30 * T)
    figures = wake_time(capsys)
    # the synthetic clock is a step, so its edge is read half a sample early
    assert figures["cycle_us"] == pytest.approx((cycle - benches.PD_RELEASE) * 1e6, abs=STEP * 1e6)
    assert figures["time_us"] == pytest.approx(figures["cycle_us"])

    # the bias ramp reaches 98% of its final value last, after the cycle
    wake_records(folder, bits, bias_settle=100 * T)
    figures = wake_time(capsys)
    assert figures["bias_us"] > figures["cycle_us"]
    assert figures["time_us"] == pytest.approx(figures["bias_us"])
    assert figures["time_us"] == pytest.approx((100 * T - benches.PD_RELEASE) * 1e6, rel=0.03)


def test_wake_without_a_settled_cycle_fails(folder):
    bits = [0] * 30 + pattern([3, 5] * 20)
    wake_records(folder, bits, bias_settle=10 * T)
    with pytest.raises(benches.BenchError):
        benches.wake()


def test_usage_is_refused():
    assert benches.main(["benches"]) == 2
    assert benches.main(["benches", "noise"]) == 2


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
