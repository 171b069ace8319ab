"""MASH bench edge counter"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mash_count  # noqa: E402

TIN = 1 / 1.2e9
EDGE = 40e-12


def square(times, start, stop, step):
    """Rail-to-rail wave with 40 ps linear edges rising at every time in times"""
    samples = []
    t = start
    while t <= stop:
        level = 0.0
        for rise in times:
            if rise - EDGE / 2 <= t < rise + EDGE / 2:
                level = (t - rise + EDGE / 2) / EDGE
                break
            if rise + EDGE / 2 <= t < rise + TIN / 2 - EDGE / 2:
                level = 1.0
                break
        samples.append(1.8 * level)
        t += step
    return samples


def make_case(tmp_path, ratios):
    """Waves and log for a divider that divides period i by ratios[i]"""
    fin_rises = [(k + 0.5) * TIN for k in range(sum(ratios) + 4)]
    fout_rises = [fin_rises[0] + 150e-12]
    for ratio in ratios:
        fout_rises.append(fout_rises[-1] + ratio * TIN)
    stop = fout_rises[-1] + 2 * TIN
    step = TIN / 50
    fin = square(fin_rises, 0.0, stop, step)
    fout = square(fout_rises, 0.0, stop, step)
    columns = {1: fin, 3: fout, 5: fin, 7: fout}
    with open(tmp_path / "waves.dat", "w") as handle:
        for k in range(len(fin)):
            t = k * step
            handle.write(" ".join(f"{t:.6e} {columns[c][k]:.6e}" for c in (1, 3, 5, 7)) + "\n")

    # Log one line mid-period, reset held for the first three periods
    with open(tmp_path / "log.txt", "w") as handle:
        for i in range(len(ratios)):
            middle = (fout_rises[i] + fout_rises[i + 1]) / 2 * 1e9
            released = 1 if i >= 3 else 0
            asked = ratios[i + 1] if i + 1 < len(ratios) else 12
            for label in ("11p7", "12p3"):
                handle.write(f"{label} {middle:.3f} {released} {asked - 8}\n")
    return tmp_path / "waves.dat", tmp_path / "log.txt"


def run(waves, log, name="11p7", n_int=11, frac=45875):
    rows = mash_count.read_waves(waves)
    entries = mash_count.read_log(log)[name]
    return mash_count.measure(rows, entries, name, n_int, frac, 1, 3)


@pytest.fixture(autouse=True)
def short_window(monkeypatch):
    monkeypatch.setattr(mash_count, "SETTLE", 2)
    monkeypatch.setattr(mash_count, "WINDOW", 10)


def test_known_sequence(tmp_path):
    # Periods 7 to 16 carry 7 elevens and 3 thirteens, so the mean is 11.6
    ratios = [12] * 7 + [11, 13, 11, 11, 11, 13, 11, 11, 13, 11] + [12] * 3
    waves, log = make_case(tmp_path, ratios)
    figures = run(waves, log)
    assert figures["ratio_11p7"] == pytest.approx(11.6, abs=1e-9)
    assert figures["err_11p7"] == pytest.approx(45875 / 65536 - 0.6, abs=1e-9)
    assert figures["mismatch_11p7"] == 0
    assert figures["n_min_11p7"] == 11
    assert figures["n_max_11p7"] == 13


def test_window_order(tmp_path):
    # A high period first and a low one last give the same mean as the reverse
    ratios = [12] * 7 + [14] + [12] * 8 + [10] + [12] * 3
    waves, log = make_case(tmp_path, ratios)
    forward = run(waves, log)
    ratios = [12] * 7 + [10] + [12] * 8 + [14] + [12] * 3
    waves, log = make_case(tmp_path, ratios)
    backward = run(waves, log)
    assert forward["ratio_11p7"] == pytest.approx(12.0, abs=1e-9)
    assert backward["ratio_11p7"] == pytest.approx(12.0, abs=1e-9)
    assert forward["n_min_11p7"] == backward["n_min_11p7"] == 10
    assert forward["n_max_11p7"] == backward["n_max_11p7"] == 14


def test_mismatch_found(tmp_path):
    ratios = [12] * 7 + [11, 13, 11, 11, 11, 13, 11, 11, 13, 11] + [12] * 3
    waves, log = make_case(tmp_path, ratios)
    text = log.read_text().splitlines()
    text[16] = text[16].rsplit(" ", 1)[0] + " 7"
    log.write_text("\n".join(text) + "\n")
    assert run(waves, log)["mismatch_11p7"] == 1


def test_rising_edge_only():
    # Rise at 1 ns and fall at 2 ns, sampled every 0.1 ns
    time = [k * 1e-10 for k in range(31)]
    volts = [1.8 if 10 <= k < 20 else 0.0 for k in range(31)]
    edges = mash_count.rising_edges(time, volts)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(0.95e-9, abs=1e-15)


def test_short_run_fails(tmp_path):
    waves, log = make_case(tmp_path, [12] * 10)
    with pytest.raises(ValueError, match="needed"):
        run(waves, log)


def test_garbled_waves_fail(tmp_path):
    waves, log = make_case(tmp_path, [12] * 20)
    waves.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        mash_count.read_waves(waves)


def test_missing_files_fail(tmp_path):
    sys.argv = ["mash_count.py", str(tmp_path / "none.dat"), str(tmp_path / "none.txt")]
    assert mash_count.main() == 1


def test_reset_never_released(tmp_path):
    waves, log = make_case(tmp_path, [12] * 20)
    log.write_text(log.read_text().replace(" 1 ", " 0 "))
    with pytest.raises(ValueError, match="reset"):
        run(waves, log)


def test_unknown_before_reset(tmp_path):
    ratios = [12] * 7 + [11, 13, 11, 11, 11, 13, 11, 11, 13, 11] + [12] * 3
    waves, log = make_case(tmp_path, ratios)
    log.write_text("11p7 0.100 x x\n12p3 0.100 x x\n" + log.read_text())
    assert run(waves, log)["ratio_11p7"] == pytest.approx(11.6, abs=1e-9)


def test_garbled_log_fails(tmp_path):
    waves, log = make_case(tmp_path, [12] * 20)
    log.write_text(log.read_text().replace(" 4\n", " four\n", 1))
    with pytest.raises(ValueError):
        mash_count.read_log(log)
