"""Reset pulse figures of bench pfd on known waveforms"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "pfd.sp"
VDD = 1.8
CYCLES = 15
EDGE = 20e-12


def reference_edge(cycle):
    return 2e-9 + 10e-9 * cycle


def pulses_pwl(name, spans, invert=False):
    """PWL source whose half-supply crossings fall exactly on each span's ends."""
    low, high = (VDD, 0.0) if invert else (0.0, VDD)
    points = [(0.0, low)]
    for start, stop in spans:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high), (stop - EDGE / 2, high), (stop + EDGE / 2, low)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"{name} pwl({text})"


def stub_deck(up, dn, late_cycles=(8, 9, 13, 14), with_dn=True):
    """The bench's control section around sources in place of the detector.

    up and dn map a cycle to the (rise, fall) times in ps after its reference edge.
    """
    default = (0.0, 200.0)
    up_spans, dn_spans = [], []
    for cycle in range(CYCLES):
        edge = reference_edge(cycle)
        rise, fall = up.get(cycle, default)
        up_spans.append((edge + rise * 1e-12, edge + fall * 1e-12))
        rise, fall = dn.get(cycle, default)
        dn_spans.append((edge + rise * 1e-12, edge + fall * 1e-12))
    late = [(reference_edge(cycle) - 1e-9, reference_edge(cycle) + 8.5e-9) for cycle in late_cycles]
    busy = [(reference_edge(cycle) - 0.1e-9, reference_edge(cycle) + 0.3e-9) for cycle in range(CYCLES)]
    sample = [(reference_edge(cycle) + (1.8e-9 if cycle >= 10 else 0.8e-9), reference_edge(cycle) + 4e-9)
              for cycle in range(CYCLES)]
    reference = [(reference_edge(cycle), reference_edge(cycle) + 5e-9) for cycle in range(CYCLES)]
    control = BENCH.read_text()
    control = control[control.index(".control"):control.index(".endc") + len(".endc")]
    lines = [
        "* Stub of bench pfd",
        f"vdd vdd 0 {VDD}",
        f"vdd0 vdd0 0 {VDD}",
        "rload vdd0 0 18k",
        pulses_pwl("vref ref 0", reference),
        pulses_pwl("vup up 0", up_spans),
        pulses_pwl("vupb upb 0", up_spans, invert=True),
        pulses_pwl("vdnb dnb 0", dn_spans, invert=True),
        pulses_pwl("vlate late 0", late),
        ".subckt stub vdd",
        pulses_pwl("vbusy busy 0", busy),
        pulses_pwl("vsample ck_r 0", sample),
        ".ends",
        "xd vdd stub",
    ]
    if with_dn:
        lines.append(pulses_pwl("vdn dn 0", dn_spans))
    return "\n".join(lines + [control, ".end", ""])


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name, value in re.findall(r"^([a-z_0-9]+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    figures["log"] = result.stdout + result.stderr
    return figures


# Feedback late 20 ps: dn rises 20 ps after up and falls 5 ps after it, so both are high for 180 ps.
# Reference late 20 ps: up is high for 195 ps, 5 ps longer than dn, which ends first.
ORDERS_UP = {1: (0, 210), 2: (0, 200), 3: (0, 198), 4: (0, 200), 5: (0, 195)}
ORDERS_DN = {1: (3, 214), 2: (5, 201), 3: (-5, 197), 4: (20, 205), 5: (-20, 190)}


def test_known_overlap_in_both_orders(tmp_path):
    print("pfd bench: known overlaps on the stub")
    figures = run(tmp_path, stub_deck(ORDERS_UP, ORDERS_DN))
    assert figures["reset_fb_late_ps"] == pytest.approx(180.0, abs=0.5)
    assert figures["reset_ref_late_ps"] == pytest.approx(190.0, abs=0.5)
    assert figures["width_fb_late_ps"] == pytest.approx(185.0, abs=0.5)
    assert figures["width_ref_late_ps"] == pytest.approx(195.0, abs=0.5)
    assert figures["reset_up_ps"] == pytest.approx(210.0, abs=0.5)
    assert figures["reset_dn_ps"] == pytest.approx(211.0, abs=0.5)
    assert figures["window_winlo_ps"] == pytest.approx(500.0, abs=0.5)
    assert figures["window_winhi_ps"] == pytest.approx(1500.0, abs=0.5)
    assert figures["pfd_power_uw"] == pytest.approx(180.0, rel=1e-3)
    levels = [figures[name] for name in ("late_lock_winlo", "late_fb_late_1ns_winlo", "late_fb_early_1ns_winlo",
                                         "late_lock_winhi", "late_fb_late_1ns_winhi", "late_fb_early_1ns_winhi",
                                         "late_fb_late_2ns_winhi", "late_fb_early_2ns_winhi")]
    assert levels == [0, 1, 1, 0, 0, 0, 1, 1]


def test_extremes_taken_over_both_orders(tmp_path):
    # Shortest with the feedback 50 ps late, longest with the reference 50 ps late
    up = {**ORDERS_UP, 6: (0, 220), 7: (0, 262)}
    dn = {**ORDERS_DN, 6: (50, 222), 7: (-50, 260)}
    figures = run(tmp_path, stub_deck(up, dn))
    assert figures["reset_min_ps"] == pytest.approx(170.0, abs=0.5)
    assert figures["reset_max_ps"] == pytest.approx(260.0, abs=0.5)

    # The same two the other way round
    up = {**ORDERS_UP, 6: (0, 302), 7: (0, 165)}
    dn = {**ORDERS_DN, 6: (50, 300), 7: (-50, 160)}
    figures = run(tmp_path, stub_deck(up, dn))
    assert figures["reset_min_ps"] == pytest.approx(160.0, abs=0.5)
    assert figures["reset_max_ps"] == pytest.approx(250.0, abs=0.5)


def test_missing_pulse_fails_the_rows(tmp_path):
    # dn never rises in the cycle with the reference 20 ps late
    dn = {**ORDERS_DN, 5: (6000, 6100)}
    figures = run(tmp_path, stub_deck(ORDERS_UP, dn))
    assert figures["reset_ref_late_ps"] < 0
    assert figures["reset_min_ps"] < 150
    assert figures["deadzone_ok"] == 0


def test_missing_output_fails_the_rows(tmp_path):
    figures = run(tmp_path, stub_deck(ORDERS_UP, ORDERS_DN, with_dn=False))
    assert "no such vector as 'v(dn)'" in figures["log"]
    assert figures["reset_min_ps"] < 0
    assert figures["deadzone_ok"] == 0
