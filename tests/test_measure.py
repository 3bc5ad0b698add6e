"""Tests of benches/measure.py on synthetic waveforms with known answers."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("fro_measure", SCRIPT)
m = importlib.util.module_from_spec(_spec)
sys.modules["fro_measure"] = m
_spec.loader.exec_module(m)

VDD = 1.2
TR = 8e-12      # edge time of the synthetic outputs
STEP = 0.5e-12  # sample step


# builders


def pulse_train(t, rises, falls, lows, highs, tr=TR):
    """Trapezoid pulses; the mid-level crossings sit exactly at rises/falls.

    lows/highs give each pulse's levels; the levels must be symmetric about
    the level at which the test measures.
    """
    xs, ys = [], []
    for r, f, lo, hi in zip(rises, falls, lows, highs):
        xs += [r - tr / 2, r + tr / 2, f - tr / 2, f + tr / 2]
        ys += [lo, hi, hi, lo]
    return np.interp(t, xs, ys)


def square_set(t, f, spacing_deg, duty=(0.5,) * 5, lo=0.0, hi=VDD, t0=20e-12):
    """Five periodic outputs; out[j+1] rises spacing_deg[j] after out[j]."""
    per = 1.0 / f
    offs = np.concatenate([[0.0], np.cumsum(spacing_deg[:4])]) / 360.0 * per
    outs = []
    for j in range(5):
        k = np.arange(-3, int((t[-1] - t[0]) / per) + 3)
        r = t0 + offs[j] + k * per
        outs.append(pulse_train(t, r, r + duty[j] * per, [lo] * len(r), [hi] * len(r)))
    return outs


def cycle_set(t, t0, per, spacings, swings):
    """Five outputs built cycle by cycle.

    spacings[k] holds the spacings (deg) of pairs (0,1)..(3,4) in cycle k
    (pair (4,0) closes the turn); swings[k] is (lo, hi) of cycle k.
    """
    outs = []
    for j in range(5):
        rises, lows, highs = [], [], []
        for k, (sp, (lo, hi)) in enumerate(zip(spacings, swings)):
            off = sum(sp[:j]) / 360.0 * per
            rises.append(t0 + k * per + off)
            lows.append(lo)
            highs.append(hi)
        rises = np.array(rises)
        outs.append(pulse_train(t, rises, rises + per / 2, lows, highs))
    return outs


def grid(t_end, step=STEP):
    return np.arange(0.0, t_end + step / 2, step)


def write_wrdata(path, t, columns, digits=12):
    """Write columns in the layout of ngspice wrdata (single scale, names)."""
    names = ["time"] + list(columns)
    width = digits + 7
    lines = ["".join(f" {n:<{width}}" for n in names)]
    data = np.column_stack([t] + [columns[n] for n in columns])
    for row in data:
        lines.append("".join(f"{x: .{digits}e} " for x in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = []
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        out.append((name, float(value)))
    return out


def values(figs, name):
    return [v for n, v in figs if n == name]


# reading


def test_read_ngspice_sample():
    d = m.read_wrdata(CASES / "measure_wrdata_sample.txt")
    assert list(d) == ["time", "p0", "out0"]
    assert d["time"][2] == pytest.approx(2e-12, rel=1e-9)
    assert d["p0"][1] == pytest.approx(0.6012, rel=1e-9)
    assert d["out0"][3] == pytest.approx(1.2, rel=1e-9)


def test_read_roundtrip(tmp_path):
    t = grid(100e-12)
    write_wrdata(tmp_path / "w.txt", t, {"v(out0)": np.sin(t * 1e10), "p3": t * 1e9})
    d = m.read_wrdata(tmp_path / "w.txt")
    assert sorted(d) == ["out0", "p3", "time"]
    np.testing.assert_allclose(d["out0"], np.sin(t * 1e10), atol=1e-11)


BAD_FILES = {
    "empty": "",
    "blank": "\n  \n",
    "header_only": " time v(out0)\n",
    "one_row": " time v(out0)\n 0.0 1.0\n",
    "no_header": " 0.0 1.0\n 1e-12 1.1\n 2e-12 1.2\n",
    "garbled": " time v(out0)\n 0.0 1.0\n 1e-12 1.x1\n 2e-12 1.2\n",
    "word": " time v(out0)\n 0.0 1.0\n 1e-12 abc\n 2e-12 1.2\n",
    "nan": " time v(out0)\n 0.0 1.0\n 1e-12 nan\n 2e-12 1.2\n",
    "inf": " time v(out0)\n 0.0 1.0\n 1e-12 inf\n 2e-12 1.2\n",
    "short_row": " time v(out0)\n 0.0 1.0\n 1e-12\n 2e-12 1.2\n",
    "long_row": " time v(out0)\n 0.0 1.0\n 1e-12 1.1 0.3\n 2e-12 1.2\n",
    "truncated": " time v(out0) v(out1)\n 0.0 1.0 0.0\n 1e-12 1.1 0.1\n 2e-12 1.2\n",
    "repeated_time": " time v(out0)\n 0.0 1.0\n 1e-12 1.1\n 1e-12 1.2\n 2e-12 1.2\n",
    "backwards_time": " time v(out0)\n 0.0 1.0\n 2e-12 1.1\n 1e-12 1.2\n",
    "duplicate_name": " time v(out0) out0\n 0.0 1.0 1.0\n 1e-12 1.1 1.1\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_rejects(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(m.MeasureError, match="no such file"):
        m.read_wrdata(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(m.MeasureError, match="out3"):
        m.column({"time": np.zeros(2), "out0": np.zeros(2)}, "out3")


# edges


def test_crossings_rise_and_fall_are_not_swapped():
    t = grid(200e-12)
    v = pulse_train(t, [40e-12], [130e-12], [0.0], [VDD])
    np.testing.assert_allclose(m.crossings(t, v, VDD / 2, "rise"), [40e-12], atol=1e-15)
    np.testing.assert_allclose(m.crossings(t, v, VDD / 2, "fall"), [130e-12], atol=1e-15)
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, VDD / 2, "up")


def test_crossings_reject_nan():
    t = grid(10e-12)
    v = np.zeros_like(t)
    v[3] = np.nan
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5, "rise")


def test_frequency_reads_8_not_4_or_16():
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    f = 1e-9 / m.period(t, outs[0], VDD / 2, 0.2e-9)
    assert f == pytest.approx(8.0, abs=0.01)


def test_period_needs_three_edges():
    t = grid(300e-12)
    v = pulse_train(t, [50e-12, 175e-12], [100e-12, 225e-12], [0.0] * 2, [VDD] * 2)
    with pytest.raises(m.MeasureError, match="rising edges"):
        m.period(t, v, VDD / 2, 0.0)
    with pytest.raises(m.MeasureError):
        m.period(t, np.zeros_like(t), VDD / 2, 0.0)


@pytest.mark.parametrize("f_ghz,step", [(8.0, 1e-12), (4.0, 2e-12), (13.0, 1e-12)])
def test_two_tones_two_percent_apart(f_ghz, step):
    rng = np.random.default_rng(7)
    measured = []
    for f in (f_ghz * 1e9, 1.02 * f_ghz * 1e9):
        # Uneven steps, as a simulator takes them.
        t = np.cumsum(rng.uniform(0.5, 1.5, int(20 / f / step) + 2) * step)
        v = 0.6 + 0.3 * np.sin(2 * np.pi * f * t + 0.3)
        measured.append(1e-9 / m.period(t, v, 0.6, 0.0))
    true = 0.02 * f_ghz
    up = m.tune_steps(measured)
    down = m.tune_steps(measured[::-1])
    assert up > 0 > down
    assert up == pytest.approx(true, rel=0.1)
    assert down == pytest.approx(-true, rel=0.1)


# spacing


def test_spacing_wanted_mode():
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    per_cycle = m.signed_spacing_deg(t, outs, VDD / 2, 0.3e-9)
    assert len(per_cycle) == 5
    for d in per_cycle:
        assert len(d) >= 10
        np.testing.assert_allclose(d, 72.0, atol=0.5)
    for v in m.mean_spacing_deg(t, outs, VDD / 2, 0.3e-9):
        assert v == pytest.approx(72.0, abs=0.5)
    dts = m.spacing_ps(t, outs, VDD / 2, 0.3e-9)
    assert list(dts) == ["dt01_ps", "dt12_ps", "dt23_ps", "dt34_ps", "dt40_ps"]
    for v in dts.values():
        assert v == pytest.approx(25.0, abs=0.2)


@pytest.mark.parametrize("spacing,dt_ps", [(-144.0, 75.0), (144.0, 50.0)])
def test_spacing_other_modes(spacing, dt_ps):
    t = grid(2e-9)
    outs = square_set(t, 8e9, [spacing] * 5)
    for v in m.mean_spacing_deg(t, outs, VDD / 2, 0.3e-9):
        assert v == pytest.approx(spacing, abs=0.5)
    for v in m.spacing_ps(t, outs, VDD / 2, 0.3e-9).values():
        assert v == pytest.approx(dt_ps, abs=0.2)


def test_spacing_per_pair_in_order():
    t = grid(2e-9)
    want = [70.0, 72.0, 74.0, 71.0, 73.0]
    outs = square_set(t, 8e9, want)
    got = m.mean_spacing_deg(t, outs, VDD / 2, 0.3e-9)
    np.testing.assert_allclose(got, want, atol=0.5)
    dts = list(m.spacing_ps(t, outs, VDD / 2, 0.3e-9).values())
    np.testing.assert_allclose(dts, np.array(want) / 360 * 125.0, atol=0.2)


def test_spacing_fails_when_an_output_stops():
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    outs[2] = np.zeros_like(t)
    with pytest.raises(m.MeasureError, match="out2"):
        m.signed_spacing_deg(t, outs, VDD / 2, 0.3e-9)
    with pytest.raises(m.MeasureError):
        m.spacing_ps(t, outs, VDD / 2, 0.3e-9)


def test_spacing_fails_when_not_steady():
    t = grid(3e-9)
    per = 125e-12
    sp = [[60, 72, 72, 72] if k % 2 else [84, 72, 72, 72] for k in range(20)]
    outs = cycle_set(t, 50e-12, per, sp, [(0.0, VDD)] * 20)
    with pytest.raises(m.MeasureError, match="steady"):
        m.mean_spacing_deg(t, outs, VDD / 2, 0.1e-9)


def test_spacing_needs_edges():
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    with pytest.raises(m.MeasureError, match="rising edges"):
        m.signed_spacing_deg(t, outs, VDD / 2, 1.85e-9)


def test_circular_mean_across_180():
    assert m.circular_mean_deg([179.0, -179.0]) == pytest.approx(180.0, abs=1e-9)
    assert m.circular_mean_deg([-143.0, -145.0]) == pytest.approx(-144.0, abs=1e-9)


# duty


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty(duty):
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5, duty=(duty,) * 5)
    assert m.duty_pct(t, outs[3], VDD / 2, 0.3e-9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_needs_edges():
    t = grid(2e-9)
    with pytest.raises(m.MeasureError):
        m.duty_pct(t, np.full_like(t, VDD), VDD / 2, 0.0)


# t_lock

PER = 125e-12
T0 = 200e-12
T_KICK = 100e-12
N_CYC = 20
T_END = T0 + (N_CYC - 0.5) * PER   # half a period after the last rising edge
FULL = (0.0, VDD)
SMALL = (0.3, 0.9)
GOOD = [72, 72, 72, 72]


def lock_case(spacings, swings):
    t = grid(T_END)
    return t, cycle_set(t, T0, PER, spacings, swings)


def rise(k):
    return T0 + k * PER


def test_t_lock_after_small_swing():
    swings = [SMALL] * 6 + [FULL] * (N_CYC - 6)
    t, outs = lock_case([GOOD] * N_CYC, swings)
    got = m.t_lock(t, outs, VDD, T_KICK, T_END)
    assert got == pytest.approx(rise(6) - T_KICK, abs=1e-13)


def test_t_lock_bad_spacing_early():
    sp = [GOOD] * N_CYC
    sp[3] = [72, 78, 66, 72]
    t, outs = lock_case(sp, [FULL] * N_CYC)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(rise(4) - T_KICK, abs=1e-13)


@pytest.mark.parametrize("early,late", [("spacing", "swing"), ("swing", "spacing")])
def test_t_lock_last_bad_cycle_decides(early, late):
    sp = [GOOD] * N_CYC
    swings = [FULL] * N_CYC
    for k, kind in ((3, early), (10, late)):
        if kind == "spacing":
            sp[k] = [72, 72, 79, 65]
        else:
            swings[k] = SMALL
    t, outs = lock_case(sp, swings)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(rise(11) - T_KICK, abs=1e-13)


def test_t_lock_spacing_inside_tolerance_is_good():
    sp = [GOOD] * N_CYC
    sp[3] = [72, 76, 68, 72]
    t, outs = lock_case(sp, [FULL] * N_CYC)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(rise(0) - T_KICK, abs=1e-13)


def test_t_lock_bad_spacing_at_the_end():
    sp = [GOOD] * N_CYC
    sp[N_CYC - 2] = [72, 80, 64, 72]
    t, outs = lock_case(sp, [FULL] * N_CYC)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


def test_t_lock_bad_swing_at_the_end():
    swings = [FULL] * (N_CYC - 2) + [SMALL] * 2
    t, outs = lock_case([GOOD] * N_CYC, swings)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


@pytest.mark.parametrize("n_good,locked", [(3, False), (4, True)])
def test_t_lock_needs_four_good_cycles(n_good, locked):
    # Cycle indices 0 .. N_CYC-2 are whole; the last whole good ones decide.
    first = N_CYC - 1 - n_good
    sp = [GOOD] * N_CYC
    sp[first - 1] = [72, 80, 64, 72]
    t, outs = lock_case(sp, [FULL] * N_CYC)
    want = rise(first) - T_KICK if locked else T_END - T_KICK
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(want, abs=1e-13)


def test_t_lock_reverse_mode_never_locks():
    t, outs = lock_case([[-144] * 4] * N_CYC, [FULL] * N_CYC)
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


def test_t_lock_no_oscillation():
    t = grid(T_END)
    outs = [np.full_like(t, VDD / 2 + 0.01 * k) for k in range(5)]
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


def test_t_lock_oscillation_stops():
    t = grid(T_END + 8 * PER)
    outs = cycle_set(t, T0, PER, [GOOD] * N_CYC, [FULL] * N_CYC)
    t_end = T_END + 8 * PER
    assert m.t_lock(t, outs, VDD, T_KICK, t_end) == pytest.approx(t_end - T_KICK)


def test_t_lock_missing_pulse():
    t, outs = lock_case([GOOD] * N_CYC, [FULL] * N_CYC)
    late = (t > rise(N_CYC - 4) + 0.5 * PER) & (t < rise(N_CYC - 3) + 0.75 * PER)
    outs[3][late] = 0.0
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


def test_t_lock_extra_pulse():
    t, outs = lock_case([GOOD] * N_CYC, [FULL] * N_CYC)
    k = N_CYC - 3
    glitch = (t > rise(k) + 0.93 * PER) & (t < rise(k) + 0.97 * PER)
    outs[2][glitch] = VDD
    assert m.t_lock(t, outs, VDD, T_KICK, T_END) == pytest.approx(T_END - T_KICK)


def test_t_lock_record_too_short():
    t, outs = lock_case([GOOD] * N_CYC, [FULL] * N_CYC)
    with pytest.raises(m.MeasureError, match="before t_end"):
        m.t_lock(t, outs, VDD, T_KICK, T_END + PER)


# modes

F72 = 8e9
F144 = 1.3 * F72
OP = np.array([0.60, 0.61, 0.59, 0.605, 0.595])
T_KE = 50e-12
A0 = 0.4e-3
S72 = 4.3e9
FULL_SWING = 0.25
A_SAT = 0.3


def core_nodes(t, s144, harmonics=True):
    """A growing 72-degree mode, its harmonics, and a 144-degree mode."""
    k = np.arange(5)[:, None]
    w = 2 * np.pi * F72
    grow = A0 * np.exp(S72 * (t - T_KE))
    a72 = grow / (1 + grow / A_SAT)   # exponential, then saturating
    a144 = A0 * np.exp(s144 * (t - T_KE))
    ph = w * t - 2 * np.pi * k / 5
    p144 = a144 * np.cos(2 * np.pi * F144 * t - 4 * np.pi * k / 5 + 0.4)
    p = OP[:, None] + a72 * np.cos(ph) + p144
    if harmonics:
        h2 = 0.1 * a72 ** 2 / FULL_SWING   # 10 % of the fundamental at full swing
        h3 = 0.03 * a72 ** 3 / FULL_SWING ** 2
        p = p + h2 * np.cos(2 * ph + 0.2) + h3 * np.cos(3 * ph + 0.5)
    return list(p)


def test_mode_amplitudes_single_waves():
    t = grid(0.5e-9)
    k = np.arange(5)[:, None]
    w = 2 * np.pi * F72
    for sign in (1, -1):
        p = OP[:, None] + 0.2 * np.cos(w * t + sign * 2 * np.pi * k / 5)
        a72, a144 = m.mode_amplitudes(t, list(p), OP)
        np.testing.assert_allclose(a72, 0.2, atol=1e-12)
        np.testing.assert_allclose(a144, 0.0, atol=1e-12)
        p = OP[:, None] + 0.05 * np.cos(w * t + sign * 4 * np.pi * k / 5)
        a72, a144 = m.mode_amplitudes(t, list(p), OP)
        np.testing.assert_allclose(a72, 0.0, atol=1e-12)
        np.testing.assert_allclose(a144, 0.05, atol=1e-12)


def t_at(amplitude):
    """When the 72-degree amplitude of core_nodes reaches ``amplitude``."""
    return T_KE + np.log(amplitude / (1 - amplitude / A_SAT) / A0) / S72


def test_mode144_decaying_reads_below_one():
    s144 = -0.5e9
    t = grid(2.5e-9)
    g = m.mode144_growth(t, core_nodes(t, s144), OP, T_KE)
    want = np.exp(s144 * (t_at(5e-3) - T_KE))
    assert g < 1
    assert g == pytest.approx(want, rel=0.05)


def test_mode144_window_matters():
    # The same signal judged up to full swing: the harmonics dominate.
    t = grid(2.5e-9)
    g = m.mode144_growth(t, core_nodes(t, -0.5e9), OP, T_KE, threshold=FULL_SWING)
    assert g > 1


def test_mode144_growing_reads_above_one():
    s144 = 1.0e9
    t = grid(2.5e-9)
    g = m.mode144_growth(t, core_nodes(t, s144), OP, T_KE)
    want = np.exp(s144 * (t_at(5e-3) - T_KE))
    assert g > 1
    assert g == pytest.approx(want, rel=0.05)


# linear model of the ring at the fast corner

GMR = 2.02
ALPHA = 2.0
RC = 25e-12


def ring_rates(gmr, alpha):
    """s RC of spatial mode m = 0..4 (theta = 72 m degrees) of the single-pole ring.

    A mode has v[k+1] = exp(j theta) v[k], and v[k+1] = G v[k] with
    G = -gmR (1 + alpha exp(-j theta)) / (1 + s RC).
    """
    theta = 2 * np.pi * np.arange(5) / 5
    return -1 - gmr * (np.exp(-1j * theta) + alpha * np.exp(-2j * theta))


def linear_start(t, kick=1e-3):
    """The five nodes of the linear ring held with p0 kicked by ``kick`` until T_KE, then released."""
    rates = ring_rates(GMR, ALPHA) / RC
    x0 = np.fft.fft(kick * np.eye(5)[0])
    x = x0[:, None] * np.exp(rates[:, None] * np.clip(t - T_KE, 0.0, None))
    return list(OP[:, None] + np.fft.ifft(x, axis=0).real)


def test_ring_rates_match_the_mode_table():
    rates = ring_rates(GMR, ALPHA)
    assert rates[0] == pytest.approx(-(1 + 3 * GMR))
    assert rates[1].real == pytest.approx(1.309 * GMR - 1, abs=2e-3)
    assert rates[2].real == pytest.approx(0.191 * GMR - 1, abs=2e-3)
    # the 144-degree pair turns backwards, so it is the reverse mode (-144 at positive frequency)
    assert rates[1].imag > 0 > rates[2].imag
    np.testing.assert_allclose(rates[3:], np.conj(rates[2:0:-1]))
    assert ring_rates(0.764, ALPHA)[1].real == pytest.approx(0, abs=2e-3)
    assert ring_rates(0.764, ALPHA)[1].imag == pytest.approx(1.625, abs=2e-3)


def test_mode144_linear_model_at_fast():
    # The wanted mode reaches 5 mV about one of its own periods after the kick; a maximum
    # over a window reaching back to the kick would read 1 here.
    t = grid(0.2e-9, 0.05e-12)
    p = linear_start(t)
    a72, a144 = m.mode_amplitudes(t, p, OP)
    assert a72[t > T_KE][0] == pytest.approx(0.4e-3, rel=0.01)
    assert a144[t > T_KE][0] == pytest.approx(0.4e-3, rel=0.01)
    g = m.mode144_growth(t, p, OP, T_KE)
    assert g == pytest.approx(0.39, abs=0.05)


def test_mode144_needs_the_threshold():
    t = grid(0.5e-9)   # the 72-degree mode stays below 5 mV
    with pytest.raises(m.MeasureError, match="never reaches"):
        m.mode144_growth(t, core_nodes(t, -0.5e9), OP, T_KE)


# tuning


@pytest.mark.parametrize("freqs,want", [
    ([4.0, 4.1, 5.0, 6.0], 0.1),
    ([4.0, 5.0, 6.0, 6.1], 0.1),
    ([4.0, 5.0, 4.8, 6.0], -0.2),
    ([4.0, 5.0, 6.0, 5.9], -0.1),
])
def test_tune_steps(freqs, want):
    assert m.tune_steps(freqs) == pytest.approx(want, abs=1e-12)


@pytest.mark.parametrize("freqs", [[], [4.0], [4.0, float("nan")]])
def test_tune_steps_rejects(freqs):
    with pytest.raises(m.MeasureError):
        m.tune_steps(freqs)


# CLI


def cycle_file(path, spacing, duty):
    t = grid(2e-9)
    outs = square_set(t, 8e9, spacing, duty=duty)
    write_wrdata(path, t, {f"v(out{j})": outs[j] for j in range(5)})


def test_cli_cycle(tmp_path):
    duty = (0.40, 0.45, 0.50, 0.55, 0.60)
    cycle_file(tmp_path / "c.txt", [72] * 5, duty)
    res = run_cli("cycle", tmp_path / "c.txt", "--vdd", VDD, "--t-from", 0.3e-9)
    assert res.returncode == 0, res.stderr
    figs = figures(res.stdout)
    assert [n for n, _ in figs] == (["f_ghz"] + ["spacing_deg"] * 5 + ["duty_pct"] * 5
                                    + ["dt01_ps", "dt12_ps", "dt23_ps", "dt34_ps", "dt40_ps"])
    assert values(figs, "f_ghz")[0] == pytest.approx(8.0, abs=0.01)
    np.testing.assert_allclose(values(figs, "spacing_deg"), 72.0, atol=0.5)
    np.testing.assert_allclose(values(figs, "duty_pct"), np.array(duty) * 100, atol=0.2)
    for name in m.DT_NAMES:
        assert values(figs, name)[0] == pytest.approx(25.0, abs=0.2)


def test_cli_cycle_reverse(tmp_path, capsys):
    cycle_file(tmp_path / "c.txt", [-144] * 5, (0.5,) * 5)
    rc = m.main(["cycle", str(tmp_path / "c.txt"), "--vdd", "1.2", "--t-from", "0.3e-9"])
    assert rc == 0
    figs = figures(capsys.readouterr().out)
    np.testing.assert_allclose(values(figs, "spacing_deg"), -144.0, atol=0.5)
    assert values(figs, "dt01_ps")[0] == pytest.approx(75.0, abs=0.2)


def startup_file(path, columns_drop=()):
    t = grid(T_END)
    swings = [SMALL] * 6 + [FULL] * (N_CYC - 6)
    outs = cycle_set(t, T0, PER, [GOOD] * N_CYC, swings)
    p = core_nodes(t - (T_KE_S - T_KE), -0.5e9)
    cols = {f"v(p{k})": p[k] for k in range(5)}
    cols.update({f"v(out{k})": outs[k] for k in range(5)})
    for name in columns_drop:
        del cols[name]
    write_wrdata(path, t, cols)
    return t, p


T_KE_S = T_KICK + 20e-12   # end of the kick in the start-up file
OP_ARG = ",".join(f"p{k}={v}" for k, v in enumerate(OP))


def startup_args(path, op=OP_ARG, tolerance="0.05"):
    # OP is spread by 20 mV to test the mode analysis, so these calls widen the op check
    return ["startup", str(path), "--vdd", "1.2", "--t-kick", str(T_KICK),
            "--t-kick-end", str(T_KE_S), "--t-end", str(T_END),
            "--op-tolerance", tolerance, "--op", op]


@pytest.mark.parametrize("spread, ok", [(0.5e-3, True), (2e-3, False)])
def test_cli_startup_op_must_agree(tmp_path, spread, ok):
    startup_file(tmp_path / "s.txt")
    op = [0.6] * 5
    op[3] += spread
    args = startup_args(tmp_path / "s.txt", op=",".join(f"p{k}={v}" for k, v in enumerate(op)))
    args.remove("--op-tolerance")
    args.remove("0.05")
    res = run_cli(*args)
    assert (res.returncode == 0) == ok
    if not ok:
        assert res.stdout == "" and "disagree" in res.stderr


def test_cli_startup(tmp_path):
    t, p = startup_file(tmp_path / "s.txt")
    res = run_cli(*startup_args(tmp_path / "s.txt"))
    assert res.returncode == 0, res.stderr
    figs = figures(res.stdout)
    assert [n for n, _ in figs] == ["t_lock_ns", "mode144_growth"]
    assert values(figs, "t_lock_ns")[0] == pytest.approx((rise(6) - T_KICK) * 1e9, abs=1e-3)
    want = m.mode144_growth(t, p, OP, T_KE_S)
    assert values(figs, "mode144_growth")[0] == pytest.approx(want, rel=1e-4)
    assert want < 1


def test_cli_startup_op_is_required(tmp_path):
    startup_file(tmp_path / "s.txt")
    args = startup_args(tmp_path / "s.txt")
    for bad in (args[:-2], args[:-1] + ["p0=0.6,p1=0.6,p2=0.6,p4=0.6"],
                args[:-1] + [OP_ARG + ",p0=0.6"]):
        with pytest.raises(SystemExit) as exc:
            m.main(bad)
        assert exc.value.code != 0


def test_non_finite_figure_is_not_printed(capsys):
    with pytest.raises(m.MeasureError):
        m._emit([("f_ghz", 8.0), ("spacing_deg", float("nan"))])
    assert capsys.readouterr().out == ""


def test_cli_steps(capsys):
    assert m.main(["steps", "4", "5", "5.5", "7"]) == 0
    assert figures(capsys.readouterr().out) == [("step_min_ghz", 0.5)]
    assert m.main(["steps", "4", "5", "4.8", "6"]) == 0
    assert figures(capsys.readouterr().out)[0][1] == pytest.approx(-0.2)


def test_cli_steps_fail():
    res = run_cli("steps", "4")
    assert res.returncode != 0 and res.stdout == "" and res.stderr
    res = run_cli("steps", "4", "nan")
    assert res.returncode != 0 and res.stdout == ""


@pytest.mark.parametrize("content", [None, "", BAD_FILES["garbled"]])
def test_cli_unreadable_file(tmp_path, content):
    path = tmp_path / "w.txt"
    if content is not None:
        path.write_text(content)
    for args in (["cycle", path, "--vdd", "1.2", "--t-from", "0"],
                 startup_args(path)):
        res = run_cli(*args)
        assert res.returncode == 1
        assert res.stdout == ""
        assert "measure.py" in res.stderr


def test_cli_missing_column(tmp_path, capsys):
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    write_wrdata(tmp_path / "c.txt", t, {f"v(out{j})": outs[j] for j in (0, 1, 2, 4)})
    rc = m.main(["cycle", str(tmp_path / "c.txt"), "--vdd", "1.2", "--t-from", "0.3e-9"])
    cap = capsys.readouterr()
    assert rc == 1
    names = [n for n, _ in figures(cap.out)]
    assert names == ["f_ghz"]   # f_ghz needs out0 only; the rest fail
    assert "out3" in cap.err

    startup_file(tmp_path / "s.txt", columns_drop=("v(p2)",))
    rc = m.main(startup_args(tmp_path / "s.txt"))
    cap = capsys.readouterr()
    assert rc == 1
    assert [n for n, _ in figures(cap.out)] == ["t_lock_ns"]
    assert "p2" in cap.err


def test_cli_too_few_edges(tmp_path):
    t = grid(2e-9)
    outs = square_set(t, 8e9, [72] * 5)
    write_wrdata(tmp_path / "c.txt", t, {f"v(out{j})": outs[j] for j in range(5)})
    res = run_cli("cycle", tmp_path / "c.txt", "--vdd", "1.2", "--t-from", "1.85e-9")
    assert res.returncode == 1
    assert res.stdout == ""
    assert "rising edges" in res.stderr


# tuning points

POINT_LENGTH = 8e-9
POINT_WINDOW = 1.5e-9
CONTROLS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def point_data(f_ghz, duty=0.5, dt=0.25e-12, vdd=1.2, vtune=0.5, t=None,
               out_ghz=None, levels=None, stuck=None, control=0.5):
    """One control point: p0 at f_ghz and five square outputs 72 degrees apart.

    The outputs run at out_ghz (f_ghz unless given), levels[j] gives out[j]'s
    (low, high), and stuck maps an output to the level at which it stays.
    """
    if t is None:
        t = np.arange(0.0, POINT_LENGTH + dt / 2, dt)
    phase = f_ghz * 1e9 * t
    out_phase = (out_ghz or f_ghz) * 1e9 * t
    data = {"time": t}
    for j in range(5):
        cycle = np.mod(out_phase - j / 5.0 - 0.3, 1.0)
        low, high = levels[j] if levels else (0.0, vdd)
        data[f"out{j}"] = np.where(cycle < duty, high, low)
        if stuck and j in stuck:
            data[f"out{j}"] = np.full_like(t, stuck[j])
    data["p0"] = 0.7 + 0.3 * np.sin(2 * np.pi * phase)
    data["vtune"] = np.full_like(t, vtune)
    data["vctrl"] = np.full_like(t, control)
    return data


def at_controls(records, controls=CONTROLS):
    """The records with the control points of the bench, from 0.2 V up, one each."""
    return [{**data, "vctrl": np.full_like(data["time"], control)}
            for data, control in zip(records, controls)]


def test_tune_points_known_answer():
    freqs = [5, 6, 7, 8, 9, 10, 11, 12]
    records = [point_data(f, vtune=1.0 - 0.1 * k) for k, f in enumerate(freqs)]
    points = m.tune_points(at_controls(records), 1.2, POINT_WINDOW)
    assert [p["f_ghz"] for p in points] == pytest.approx(freqs, rel=2e-3)
    for p, control in zip(points, CONTROLS):
        assert p["control_v"] == pytest.approx(control)
        assert p["stuck"] == []
        assert p["spacing_deg"] == pytest.approx([72.0] * 5, abs=1.0)
        assert p["duty_pct"] == pytest.approx([50.0] * 5, abs=1.0)
        assert p["swing_v"] == pytest.approx(0.6, abs=0.01)
        assert p["vdc_v"] == pytest.approx(0.7, abs=1e-3)
        assert p["out_low_v"] == 0.0 and p["out_high_v"] == 1.2
    assert [p["vtune_v"] for p in points] == pytest.approx([1.0 - 0.1 * k for k in range(8)])


def test_tune_vdc_over_whole_cycles():
    # 7.5 cycles of 5 GHz in the window; the spare half cycle is a low one
    data = point_data(5)
    points = m.tune_points(at_controls([data, point_data(6)]), 1.2, POINT_WINDOW)
    keep = data["time"] >= POINT_LENGTH - POINT_WINDOW
    assert np.mean(data["p0"][keep]) < 0.7 - 5e-3
    assert points[0]["vdc_v"] == pytest.approx(0.7, abs=1e-3)


def test_tune_frequency_from_p0_not_out0():
    records = [point_data(9, out_ghz=4.5), point_data(10, out_ghz=5)]
    points = m.tune_points(at_controls(records), 1.2, POINT_WINDOW)
    assert [p["f_ghz"] for p in points] == pytest.approx([9.0, 10.0], rel=2e-3)
    assert points[0]["spacing_deg"] == pytest.approx([72.0] * 5, abs=1.0)


def test_tune_frequency_from_p0_when_outputs_stuck():
    low = {j: 0.0 for j in range(5)}
    high = {j: 1.2 for j in range(5)}
    records = [point_data(8, stuck=low), point_data(9, stuck=high)]
    points = m.tune_points(at_controls(records), 1.2, POINT_WINDOW)
    assert [p["f_ghz"] for p in points] == pytest.approx([8.0, 9.0], rel=2e-3)
    assert points[0]["duty_pct"] == [0.0] * 5
    assert points[1]["duty_pct"] == [100.0] * 5
    for p in points:
        assert p["spacing_deg"] == [None] * 5
        assert p["stuck"] == ["out0", "out1", "out2", "out3", "out4"]


def test_tune_p0_level_is_its_mean():
    # A spike lifts (max + min) / 2 above the wave's own peak; the mean hardly moves.
    data = point_data(7)
    t, p0 = data["time"], data["p0"]
    k = int(np.nonzero((t > 7e-9) & (p0 > 0.95))[0][0])
    p0[k] += 0.8
    keep = t >= POINT_LENGTH - POINT_WINDOW
    assert (p0[keep].max() + p0[keep].min()) / 2 > 1.0
    points = m.tune_points(at_controls([data, point_data(8)]), 1.2, POINT_WINDOW)
    assert points[0]["f_ghz"] == pytest.approx(7.0, rel=2e-3)


def test_tune_distorted_p0():
    data = point_data(6)
    phase = 2 * np.pi * 6e9 * data["time"]
    data["p0"] = 0.7 + 0.3 * np.sin(phase) + 0.1 * np.cos(2 * phase + 0.5)
    points = m.tune_points(at_controls([data, point_data(7)]), 1.2, POINT_WINDOW)
    assert points[0]["f_ghz"] == pytest.approx(6.0, rel=2e-3)
    assert points[0]["vdc_v"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("case, match", [
    ("flat", "not oscillating"),
    ("small", "not oscillating"),
    ("two_rates", "not steady"),
    ("few_cycles", "rising edges"),
])
def test_tune_p0_must_oscillate(case, match):
    data = point_data(6)
    t = data["time"]
    if case == "flat":
        data["p0"] = np.full_like(t, 0.7)
    elif case == "small":
        data["p0"] = 0.7 + 5e-3 * np.sin(2 * np.pi * 6e9 * t)
    elif case == "two_rates":
        f = np.where(t < 7.25e-9, 6e9, 8e9)
        data["p0"] = 0.7 + 0.3 * np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))
    else:
        data["p0"] = 0.7 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(m.MeasureError, match=match):
        m.tune_points(at_controls([point_data(5), data]), 1.2, POINT_WINDOW)


def test_tune_points_duty_of_one_point():
    records = [point_data(6), point_data(6.5, duty=0.4), point_data(7)]
    points = m.tune_points(at_controls(records), 1.2, POINT_WINDOW)
    assert points[1]["duty_pct"] == pytest.approx([40.0] * 5, abs=1.0)
    assert points[0]["duty_pct"] == pytest.approx([50.0] * 5, abs=1.0)


@pytest.mark.parametrize("duty", [0.25, 0.75])
def test_time_above(duty):
    t = grid(1e-9)
    rises = np.arange(5) * 200e-12 + 20e-12
    v = pulse_train(t, rises, rises + duty * 200e-12, [0.0] * 5, [VDD] * 5)
    assert m.time_above_pct(t, v, VDD / 2) == pytest.approx(100 * duty, abs=0.1)
    assert m.time_above_pct(t, np.zeros_like(t), VDD / 2) == 0.0
    assert m.time_above_pct(t, np.full_like(t, VDD), VDD / 2) == 100.0


def test_tune_stuck_and_sparse_outputs():
    data = point_data(8, stuck={1: 0.0, 4: 1.2})
    t = data["time"]
    sparse = np.zeros_like(t)
    for start in (7.0e-9, 7.5e-9):
        sparse[(t >= start) & (t < start + 50e-12)] = 1.2
    data["out3"] = sparse
    points = m.tune_points(at_controls([point_data(7), data]), 1.2, POINT_WINDOW)
    p = points[1]
    assert p["stuck"] == ["out1", "out3", "out4"]
    assert p["spacing_deg"] == [None] * 5
    assert p["duty_pct"][1] == 0.0 and p["duty_pct"][4] == 100.0
    assert p["duty_pct"][3] == pytest.approx(100 * 100e-12 / POINT_WINDOW, abs=0.05)
    assert p["duty_pct"][0] == pytest.approx(50.0, abs=1.0)
    assert p["duty_pct"][2] == pytest.approx(50.0, abs=1.0)
    assert points[0]["stuck"] == [] and None not in points[0]["spacing_deg"]


LEVELS = [(0.0, 1.2), (0.05, 1.0), (0.2, 1.15), (0.1, 1.2), (0.0, 1.1)]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_tune_worst_output_levels(levels):
    points = m.tune_points(at_controls([point_data(6, levels=levels), point_data(7)]),
                           1.2, POINT_WINDOW)
    assert points[0]["out_low_v"] == pytest.approx(0.2)
    assert points[0]["out_high_v"] == pytest.approx(1.0)
    assert points[1]["out_low_v"] == 0.0 and points[1]["out_high_v"] == 1.2


@pytest.mark.parametrize("passes, want", [
    ([1, 1, 1, 0, 0, 0, 0, 0], 0.4),
    ([0, 0, 0, 0, 0, 1, 1, 1], 0.9),
    ([1, 0, 0, 0, 0, 0, 1, 0], 0.8),
    ([0, 1, 0, 0, 0, 0, 0, 0], 0.3),
    ([0] * 8, None),
])
def test_rail_control(passes, want):
    points = [{"control_v": c, "out_low_v": 0.05 if ok else 0.3, "out_high_v": 1.15}
              for c, ok in zip(CONTROLS, passes)]
    assert m.rail_control(points, 1.2) == want


@pytest.mark.parametrize("low, high, ok", [
    (0.119, 1.081, True),
    (0.12, 1.15, False),
    (0.05, 1.08, False),
])
def test_rail_control_levels(low, high, ok):
    points = [{"control_v": 0.5, "out_low_v": low, "out_high_v": high}]
    assert m.rail_control(points, 1.2) == (0.5 if ok else None)


@pytest.mark.parametrize("freqs, smallest", [
    ([6, 5.8, 7, 8], -0.2),
    ([6, 7, 8, 7.8], -0.2),
    ([6, 6.1, 7, 8], 0.1),
    ([6, 7, 8, 8.1], 0.1),
])
def test_tune_points_smallest_step_either_end(freqs, smallest):
    points = m.tune_points(at_controls([point_data(f) for f in freqs]), 1.2, POINT_WINDOW)
    assert m.tune_steps([p["f_ghz"] for p in points]) == pytest.approx(smallest, abs=0.03)


@pytest.mark.parametrize("f_ghz,step", [(4.0, 2e-12), (8.0, 1e-12), (13.0, 1e-12)])
def test_tune_points_resolve_two_percent(f_ghz, step):
    rng = np.random.default_rng(11)
    freqs = []
    for f in (f_ghz, 1.02 * f_ghz):
        # uneven steps, as a simulator takes them, and a distorted p0
        t = np.cumsum(rng.uniform(0.5, 1.5, int(POINT_LENGTH / step) + 2) * step)
        data = point_data(f, t=t - t[0])
        phase = 2 * np.pi * f * 1e9 * data["time"]
        data["p0"] = 0.7 + 0.3 * np.sin(phase) + 0.05 * np.cos(2 * phase + 0.4)
        freqs.append(m.tune_points(at_controls([data, data]), 1.2, POINT_WINDOW)[0]["f_ghz"])
    up = m.tune_steps(freqs)
    down = m.tune_steps(freqs[::-1])
    assert up == pytest.approx(0.02 * f_ghz, rel=0.1)
    assert down == pytest.approx(-0.02 * f_ghz, rel=0.1)


def test_tune_points_bad_arguments():
    records = [point_data(6), point_data(7)]
    with pytest.raises(m.MeasureError):
        m.tune_points(at_controls(records), 1.2, 2 * POINT_LENGTH)
    with pytest.raises(m.MeasureError):
        m.tune_points(at_controls(records[:1]), 1.2, POINT_WINDOW)
    for controls in ([0.3, 0.2], [0.4, 0.4]):
        with pytest.raises(m.MeasureError, match="ascending"):
            m.tune_points(at_controls(records, controls), 1.2, POINT_WINDOW)
    moving = at_controls(records)
    moving[1]["vctrl"] = 0.3 + 1e-3 * (moving[1]["time"] > 4e-9)
    with pytest.raises(m.MeasureError, match="within one record"):
        m.tune_points(moving, 1.2, POINT_WINDOW)
    without = at_controls(records)
    del without[0]["vctrl"]
    with pytest.raises(m.MeasureError, match="vctrl"):
        m.tune_points(without, 1.2, POINT_WINDOW)


def write_columns(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def tune_files(tmp_path, records, controls=CONTROLS):
    files = []
    for k, data in enumerate(at_controls(records, controls)):
        files.append(str(tmp_path / f"tune_{k}.dat"))
        write_columns(files[-1], data)
    return files


def tune_args(files):
    return ["tune", *files, "--vdd", "1.2", "--window", str(POINT_WINDOW)]


POINT_NAMES = (["f_ghz"] + ["spacing_deg"] * 5 + ["duty_pct"] * 5
               + ["out_low_v", "out_high_v", "vtune_v", "vdc_v", "swing_v"])


def test_cli_tune(tmp_path):
    freqs = [5, 6, 7, 8, 9, 10, 11, 12]
    files = tune_files(tmp_path, [point_data(f) for f in freqs])
    res = run_cli(*tune_args(files))
    assert res.returncode == 0, res.stderr
    assert res.stderr == ""
    figs = figures(res.stdout)
    assert [n for n, _ in figs] == POINT_NAMES * 8 + [
        "f_low_ghz", "f_high_ghz", "step_min_ghz", "rail_control_v"]
    assert values(figs, "f_ghz") == pytest.approx(freqs, rel=2e-3)
    assert values(figs, "f_low_ghz") == pytest.approx([5.0], rel=2e-3)
    assert values(figs, "f_high_ghz") == pytest.approx([12.0], rel=2e-3)
    assert values(figs, "step_min_ghz") == pytest.approx([1.0], abs=0.05)
    assert values(figs, "rail_control_v") == [0.9]


def test_cli_tune_stuck_outputs(tmp_path):
    freqs = [5, 6, 7, 8, 9, 10, 11, 12]
    stuck = {2: {2: 0.0}, 6: {4: 1.2}, 7: {j: 0.0 for j in range(5)}}
    records = [point_data(f, stuck=stuck.get(k)) for k, f in enumerate(freqs)]
    res = run_cli(*tune_args(tune_files(tmp_path, records)))
    assert res.returncode == 0, res.stderr
    figs = figures(res.stdout)
    assert [n for n, _ in figs] == POINT_NAMES * 8 + [
        "f_low_ghz", "f_high_ghz", "step_min_ghz", "rail_control_v"]
    assert values(figs, "f_ghz") == pytest.approx(freqs, rel=2e-3)
    spacing = np.reshape(values(figs, "spacing_deg"), (8, 5))
    duty = np.reshape(values(figs, "duty_pct"), (8, 5))
    for k in range(8):
        if k in stuck:
            assert np.all(np.isnan(spacing[k]))
        else:
            np.testing.assert_allclose(spacing[k], 72.0, atol=1.0)
    assert duty[2, 2] == 0.0 and duty[6, 4] == 100.0
    assert list(duty[7]) == [0.0] * 5
    np.testing.assert_allclose(duty[2, [0, 1, 3, 4]], 50.0, atol=1.0)
    assert values(figs, "f_high_ghz") == pytest.approx([12.0], rel=2e-3)
    assert values(figs, "step_min_ghz") == pytest.approx([1.0], abs=0.05)
    assert values(figs, "rail_control_v") == [0.7]
    lines = res.stderr.splitlines()
    assert len(lines) == 3
    assert "vctrl 0.4 V" in lines[0] and "out2" in lines[0]
    assert "vctrl 0.8 V" in lines[1] and "out4" in lines[1]
    assert "vctrl 0.9 V" in lines[2] and "out0, out1, out2, out3, out4" in lines[2]


def test_cli_tune_never_at_the_rails(tmp_path):
    levels = [(0.3, 0.9)] * 5
    files = tune_files(tmp_path, [point_data(f, levels=levels) for f in (6, 7, 8)])
    res = run_cli(*tune_args(files))
    assert res.returncode == 0, res.stderr
    figs = figures(res.stdout)
    assert np.isnan(values(figs, "rail_control_v")[0])
    assert "rail_control_v" in res.stderr
    assert values(figs, "out_low_v") == pytest.approx([0.3] * 3)


@pytest.mark.parametrize("controls", [CONTROLS[::-1], CONTROLS[:4] + CONTROLS[3:7]])
def test_cli_tune_controls_must_ascend(tmp_path, controls):
    files = tune_files(tmp_path, [point_data(f) for f in range(5, 13)], controls)
    res = run_cli(*tune_args(files))
    assert res.returncode == 1 and res.stdout == ""
    assert "ascending" in res.stderr


def test_cli_tune_controls_from_the_records(tmp_path):
    controls = [0.25, 0.5, 0.75]
    levels = [[(0.0, 1.2)] * 5, [(0.0, 1.2)] * 5, [(0.3, 0.9)] * 5]
    records = [point_data(f, levels=lv) for f, lv in zip((6, 7, 8), levels)]
    res = run_cli(*tune_args(tune_files(tmp_path, records, controls)))
    assert res.returncode == 0, res.stderr
    assert values(figures(res.stdout), "rail_control_v") == [0.5]


@pytest.mark.parametrize("case", ["no_p0", "no_vtune", "no_out3", "no_vctrl", "garbled",
                                  "missing", "flat_p0"])
def test_cli_tune_fails(tmp_path, case):
    files = tune_files(tmp_path, [point_data(6), point_data(7)])
    if case == "missing":
        files[1] = str(tmp_path / "absent.dat")
    elif case == "garbled":
        Path(files[1]).write_text(BAD_FILES["garbled"])
    else:
        data = point_data(7)
        if case == "flat_p0":
            data["p0"] = np.full_like(data["time"], 0.7)
        else:
            del data[case[3:]]
        write_columns(files[1], data)
    res = run_cli(*tune_args(files))
    assert res.returncode == 1 and res.stdout == ""
    assert "measure.py tune" in res.stderr


def test_none_figure_prints_nan(capsys):
    m._emit([("spacing_deg", None), ("f_ghz", 8.0)])
    assert capsys.readouterr().out == "spacing_deg = nan\nf_ghz = 8\n"


def test_tune_irregular_outputs():
    # out2 drops every third cycle, as a buffer at its speed limit does
    data = point_data(8)
    t = data["time"]
    cycle = np.floor(8e9 * t - 2 / 5.0 - 0.3)
    data["out2"] = np.where(np.mod(cycle, 3) == 0, 0.0, data["out2"])
    points = m.tune_points(at_controls([point_data(7), data]), 1.2, POINT_WINDOW)
    p = points[1]
    assert p["stuck"] == []
    assert p["irregular"]
    assert p["spacing_deg"] == [None] * 5
    assert p["duty_pct"][2] == pytest.approx(100 * 0.5 * 2 / 3, abs=1.5)
    assert p["duty_pct"][0] == pytest.approx(50.0, abs=1.0)
    assert points[0]["irregular"] is None and None not in points[0]["spacing_deg"]
    assert p["f_ghz"] == pytest.approx(8.0, rel=1e-3)
