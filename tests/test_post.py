import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*[\w.]+\s*=\s*[-+]?[\d.]", re.M)


def post(bench, run):
    """Run the post script of a bench on a run folder; return exit code and figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, "-m", "saddle_tank.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr


def failed(bench, run):
    """Whether the post script failed loudly: non-zero exit and nothing that looks like a figure."""
    code, _, text = post(bench, run)
    return code != 0 and not FIGURE.search(text)


def grid(segments, rng):
    """Jittered time points, each segment (start, stop, step) at its own step."""
    parts = []
    for a, b, step in segments:
        n = int(round((b - a) / step))
        parts.append(a + (np.arange(n) + rng.uniform(-0.4, 0.4, n) * (np.arange(n) > 0)) * step)
    return np.append(np.concatenate(parts), segments[-1][1])


def write(path, names, columns):
    """Write columns as an ngspice wrdata file with names on the first line."""
    rows = "\n".join(" ".join(f"{v: .8e}" for v in row) for row in np.column_stack(columns))
    path.write_text(" " + "  ".join(names) + "\n" + rows + "\n")


def top_waves(rng, lo_ripple=0.0, hold_size=None):
    """Top bench waves: tank 0.31 V per side decaying from 2.5 times with 4 ns, LO 0.45 V differential peak."""
    t = grid([(0, 60e-9, 2e-12)], rng)
    phi = 2 * np.pi * 10.05e9 * t
    grow = np.minimum(1e-3 * np.exp(t / 0.4e-9), 2.5)
    size = 0.31 * np.where(t < 10e-9, grow, 1 + 1.5 * np.exp(-(t - 10e-9) / 4e-9))
    if hold_size is not None:
        size = np.where(t < 10e-9, hold_size, size)
    noise = lambda: rng.normal(0, 0.5e-3, t.size)
    tankp = 0.905 + size * np.cos(phi) + 0.01 * np.cos(2 * phi) + noise()
    tankn = 0.900 - size * np.cos(phi) + 0.01 * np.cos(2 * phi) + noise()
    lo = 0.225 * (1 + lo_ripple * np.cos(2 * np.pi * 0.3e9 * t))
    outp = 0.5 + lo * np.cos(phi - 0.3) + noise()
    outn = 0.5 - lo * np.cos(phi - 0.3) + noise()
    return t, tankp, tankn, outp, outn


TOP_NAMES = ["time", "v(tankp)", "v(tankn)", "v(outp)", "v(outn)"]


@pytest.fixture(scope="module")
def top_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("top")
    write(run / "top.dat", TOP_NAMES, top_waves(np.random.default_rng(11)))
    return run


def test_top_figures(top_run):
    code, fig, text = post("top", top_run)
    assert code == 0, text
    # the 5 mV differential offset holds every other half-cycle peak out of the band a little longer
    assert fig["settle_ns"] == pytest.approx(10 + 4 * np.log(1.5 / (0.1 - 0.005 / 0.62)), abs=0.12)
    assert fig["lo_swing_v"] == pytest.approx(0.45, rel=0.01)
    assert fig["release_amp_v"] == pytest.approx(2 * 2.5 * 0.31, rel=0.01)
    assert "release_ratio" not in fig
    assert fig["tank_amp_v"] == pytest.approx(0.31 + 0.01, abs=2e-3)
    assert fig["freq_ghz"] == pytest.approx(10.05, abs=1e-3)


def test_top_small_ring_at_release(tmp_path):
    # 20 mV differential ring plus the 5 mV offset: below the 2% crossing threshold of the run
    write(tmp_path / "top.dat", TOP_NAMES, top_waves(np.random.default_rng(17), hold_size=0.01))
    code, fig, text = post("top", tmp_path)
    assert code == 0, text
    assert fig["release_amp_v"] == pytest.approx(0.025, abs=2e-3)


def test_top_fails_on_unsteady_lo(tmp_path):
    write(tmp_path / "top.dat", TOP_NAMES, top_waves(np.random.default_rng(12), lo_ripple=0.3))
    assert failed("top", tmp_path)


def test_top_fails_when_never_settled(tmp_path):
    t, tankp, tankn, outp, outn = top_waves(np.random.default_rng(13))
    beat = 1 + 0.3 * np.cos(2 * np.pi * 0.2e9 * t)
    write(tmp_path / "top.dat", TOP_NAMES, (t, 0.9 + (tankp - 0.9) * beat, 0.9 + (tankn - 0.9) * beat, outp, outn))
    assert failed("top", tmp_path)


def test_top_fails_when_settled_only_in_last_window(tmp_path):
    t, tankp, tankn, outp, outn = top_waves(np.random.default_rng(16))
    late = np.where(t < 55e-9, 1.25, 1.0)
    write(tmp_path / "top.dat", TOP_NAMES, (t, 0.9 + (tankp - 0.9) * late, 0.9 + (tankn - 0.9) * late, outp, outn))
    assert failed("top", tmp_path)


def test_top_fails_on_wrong_column_count(tmp_path):
    write(tmp_path / "top.dat", TOP_NAMES[:4], top_waves(np.random.default_rng(14))[:4])
    assert failed("top", tmp_path)


def test_top_fails_on_short_run(tmp_path):
    columns = top_waves(np.random.default_rng(15))
    keep = columns[0] < 50e-9
    write(tmp_path / "top.dat", TOP_NAMES, [c[keep] for c in columns])
    assert failed("top", tmp_path)


def tune_waves(rng, supply, freq, amps, drift=0.0):
    """A tune file held at supply: freq in Hz, drifting by drift Hz per ns from 56 ns, amps (p, n)."""
    t = grid([(0, 51e-9, 10e-12), (51e-9, 60e-9, 2e-12)], rng)
    vdd = np.full(t.size, supply)
    f = freq + drift * (t - 56e-9) * 1e9
    phi = 2 * np.pi * np.cumsum(np.diff(t, prepend=0.0) * f)
    tankp = vdd + 0.004 + (amps[0] - 0.01) * np.cos(phi) + 0.01 * np.cos(2 * phi) + rng.normal(0, 0.5e-3, t.size)
    tankn = vdd - (amps[1] - 0.01) * np.cos(phi) + 0.01 * np.cos(2 * phi) + rng.normal(0, 0.5e-3, t.size)
    return t, tankp, tankn, vdd


TUNE_NAMES = ["time", "v(tankp)", "v(tankn)", "v(vdd)"]
SUPPLIES = (0.85, 0.95)
TUNES = (0.1, 0.45, 0.8)
# freqs in GHz per tune point (0.85 V, 0.95 V); amps in V per tune point ((p, n) at 0.85 V, (p, n) at 0.95 V)
FALLING = {
    "freqs": [(10.50, 10.52), (10.00, 10.01), (9.60, 9.65)],
    "amps": [((0.27, 0.31), (0.32, 0.30)), ((0.31, 0.30), (0.32, 0.33)), ((0.30, 0.31), (0.31, 0.36))],
    "figures": {"freq_min_ghz": 9.65, "freq_max_ghz": 10.50, "pushing_mhz_per_v": 500,
                "amp_min_v": 0.27, "amp_max_v": 0.36},
}
RISING = {
    "freqs": [(9.70, 9.66), (10.10, 10.09), (10.63, 10.64)],
    "amps": [((0.31, 0.30), (0.35, 0.31)), ((0.31, 0.30), (0.32, 0.33)), ((0.30, 0.31), (0.31, 0.28))],
    "figures": {"freq_min_ghz": 9.70, "freq_max_ghz": 10.63, "pushing_mhz_per_v": 400,
                "amp_min_v": 0.28, "amp_max_v": 0.35},
}


def tune_name(supply, tune):
    return f"tune_{supply}_{tune}.dat"


def tune_run(run, case, seed, drift=0.0):
    """Write the six tune files of a case into run."""
    rng = np.random.default_rng(seed)
    for tune, f, a in zip(TUNES, case["freqs"], case["amps"]):
        for k, supply in enumerate(SUPPLIES):
            write(run / tune_name(supply, tune), TUNE_NAMES, tune_waves(rng, supply, f[k] * 1e9, a[k], drift))
    return run


@pytest.mark.parametrize("case", [FALLING, RISING], ids=["falling", "rising"])
def test_tuning_figures(tmp_path, case):
    code, fig, text = post("tuning", tune_run(tmp_path, case, 21))
    assert code == 0, text
    want = case["figures"]
    assert fig["freq_min_ghz"] == pytest.approx(want["freq_min_ghz"], abs=1e-3)
    assert fig["freq_max_ghz"] == pytest.approx(want["freq_max_ghz"], abs=1e-3)
    assert fig["pushing_mhz_per_v"] == pytest.approx(want["pushing_mhz_per_v"], abs=10)
    assert fig["amp_min_v"] == pytest.approx(want["amp_min_v"], abs=2e-3)
    assert fig["amp_max_v"] == pytest.approx(want["amp_max_v"], abs=2e-3)
    assert abs(fig["freq_drift_mhz"]) < 1


def test_tuning_prints_drift(tmp_path):
    # 0.5 MHz per ns: the second half of the window reads 2 MHz above the first
    code, fig, text = post("tuning", tune_run(tmp_path, FALLING, 25, drift=0.5e6))
    assert code == 0, text
    assert fig["freq_drift_mhz"] == pytest.approx(2, abs=0.3)


@pytest.fixture
def good_tuning(tmp_path):
    return tune_run(tmp_path, FALLING, 22)


def test_tuning_fails_on_missing_file(good_tuning):
    (good_tuning / tune_name(0.95, 0.45)).unlink()
    assert failed("tuning", good_tuning)


def test_tuning_fails_on_garbled_line(good_tuning):
    name = good_tuning / tune_name(0.95, 0.8)
    lines = name.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-x", 1)
    name.write_text("\n".join(lines) + "\n")
    assert failed("tuning", good_tuning)


def test_tuning_fails_on_time_going_back(good_tuning):
    name = good_tuning / tune_name(0.85, 0.1)
    lines = name.read_text().splitlines()
    lines[700], lines[701] = lines[701], lines[700]
    name.write_text("\n".join(lines) + "\n")
    assert failed("tuning", good_tuning)


def test_tuning_fails_on_wrong_supply(good_tuning):
    t, tankp, tankn, vdd = tune_waves(np.random.default_rng(23), 0.95, 10e9, (0.3, 0.3))
    write(good_tuning / tune_name(0.85, 0.45), TUNE_NAMES, (t, tankp, tankn, vdd))
    assert failed("tuning", good_tuning)


def test_tuning_fails_on_dying_tune_point(good_tuning):
    t, tankp, tankn, vdd = tune_waves(np.random.default_rng(24), 0.85, 9.2e9, (0.3, 0.3))
    ring = np.exp(-t / 3e-9)
    write(good_tuning / tune_name(0.85, 0.1), TUNE_NAMES, (t, vdd + (tankp - vdd) * ring, vdd + (tankn - vdd) * ring, vdd))
    assert failed("tuning", good_tuning)


def test_tuning_fails_on_short_run(good_tuning):
    t, tankp, tankn, vdd = tune_waves(np.random.default_rng(26), 0.95, 10e9, (0.3, 0.3))
    keep = t < 56e-9
    write(good_tuning / tune_name(0.95, 0.1), TUNE_NAMES, (t[keep], tankp[keep], tankn[keep], vdd[keep]))
    assert failed("tuning", good_tuning)


def test_unknown_bench_fails(tmp_path):
    assert failed("nokit", tmp_path)


CLASS_B_NAMES = ["time", "v(tankp)", "v(tankn)", "v(vct)"]


def class_b_waves(rng, amps, vct_step=0.0, grow=0.0, stop=100e-9):
    """Class B at 9.6 GHz from 80 ns: side amplitudes amps (p, n) plus a 10 mV second harmonic,
    VCT 0.42 V moving by vct_step and the amplitude by grow (fractions) across 80 to 100 ns."""
    t = grid([(0, 79e-9, 50e-12), (79e-9, stop, 2e-12)], rng)
    phi = 2 * np.pi * 9.6e9 * t
    ramp = np.clip((t - 80e-9) / 20e-9, 0, 1)
    vct = 0.42 + vct_step * ramp + rng.normal(0, 0.2e-3, t.size)
    size = 1 + grow * ramp
    h = 0.01 * np.cos(2 * phi)
    tankp = vct + (amps[0] - 0.01) * size * np.cos(phi) + h + rng.normal(0, 0.5e-3, t.size)
    tankn = vct - (amps[1] - 0.01) * size * np.cos(phi) + h + rng.normal(0, 0.5e-3, t.size)
    return t, tankp, tankn, vct


@pytest.mark.parametrize("amps", [(0.26, 0.31), (0.31, 0.26)], ids=["p_lower", "n_lower"])
def test_class_b_figures(tmp_path, amps):
    write(tmp_path / "class_b.dat", CLASS_B_NAMES, class_b_waves(np.random.default_rng(31), amps))
    code, fig, text = post("class_b", tmp_path)
    assert code == 0, text
    assert fig["amp_min_v"] == pytest.approx(0.26, abs=2e-3)
    assert fig["vct_v"] == pytest.approx(0.42, abs=0.5e-3)
    assert abs(fig["vct_drift_mv"]) < 0.2
    assert abs(fig["amp_drift_pct"]) < 0.5
    assert fig["freq_ghz"] == pytest.approx(9.6, abs=1e-3)


def test_class_b_fails_while_vct_moves(tmp_path):
    write(tmp_path / "class_b.dat", CLASS_B_NAMES, class_b_waves(np.random.default_rng(32), (0.26, 0.26), vct_step=4e-3))
    assert failed("class_b", tmp_path)


def test_class_b_fails_while_amplitude_grows(tmp_path):
    write(tmp_path / "class_b.dat", CLASS_B_NAMES, class_b_waves(np.random.default_rng(33), (0.26, 0.26), grow=0.04))
    assert failed("class_b", tmp_path)


def test_class_b_fails_on_short_run(tmp_path):
    write(tmp_path / "class_b.dat", CLASS_B_NAMES, class_b_waves(np.random.default_rng(34), (0.26, 0.26), stop=95e-9))
    assert failed("class_b", tmp_path)


def test_class_b_fails_on_wrong_column_count(tmp_path):
    write(tmp_path / "class_b.dat", CLASS_B_NAMES[:3], class_b_waves(np.random.default_rng(35), (0.26, 0.26))[:3])
    assert failed("class_b", tmp_path)
