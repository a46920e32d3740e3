import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep.loopgain import (  # noqa: E402
    MeasurementError,
    RationalFit,
    crossover,
    damping_from_decay,
    decay_ratio,
    equivalent_phase_margin,
    fit_loop,
    loop_gain,
    nyquist,
    read_wrdata,
)

CASES = ROOT / "tests" / "cases" / "loopgain"
POST = ROOT / "benches" / "stability_post.py"
TAGS = ["0p1ma", "2ma", "20ma", "sw1", "sw2", "sw3", "sw4", "sw5", "sw6", "sw7", "1ma", "0ma"]
FREQ = np.logspace(1, 9, 161)


# synthetic loops

def poles_loop(freq, gain, poles_hz):
    s = 2j * np.pi * np.asarray(freq)
    T = gain * np.ones_like(s)
    for pole in poles_hz:
        T = T / (1 + s / (2 * np.pi * pole))
    return T


def exact_crossover(gain, poles_hz):
    low, high = poles_hz[0], 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(poles_loop(middle, gain, poles_hz)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles_hz)


def thevenin(freq, gain, poles_hz):
    """Driver E = -A*V(Y) behind Zo at X, load Zi at Y."""
    s = 2j * np.pi * freq
    return poles_loop(freq, gain, poles_hz), 1e3 + s * 1e-6, 1 / (1 / 10e3 + s * 10e-12)


def thevenin_injection(freq, gain, poles_hz):
    A, Zo, Zi = thevenin(freq, gain, poles_hz)
    return A + Zo / Zi, (A + 1) * Zi / Zo, A * Zi / (Zi + Zo)


def injection_of(T):
    """Injection ratios of the Thevenin loop above whose loop gain is T."""
    s = 2j * np.pi * FREQ
    Zo, Zi = 1e3 + s * 1e-6, 1 / (1 / 10e3 + s * 10e-12)
    A = T * (Zi + Zo) / Zi
    return A + Zo / Zi, (A + 1) * Zi / Zo


# designed loops
# T = (C - D)/D has its open-loop poles at the roots of D and its closed-loop
# poles at the roots of C, so every count is known before the fit.

def polynomial(roots_hz=(), pairs=()):
    """Monic in s, a root at 2 pi f for each f (negative on the left half-plane), and pairs (f, zeta)."""
    roots = [2 * np.pi * f for f in roots_hz]
    for f, zeta in pairs:
        w = 2 * np.pi * f
        roots += [w * complex(-zeta, math.sqrt(1 - zeta**2)), w * complex(-zeta, -math.sqrt(1 - zeta**2))]
    return np.poly(roots).real


def designed_loop(open_poly, closed_poly, freq=FREQ):
    s = 2j * np.pi * np.asarray(freq)
    return np.polyval(np.polysub(closed_poly, open_poly), s) / np.polyval(open_poly, s)


# two open-loop poles on the right, closed-loop pair at 2 MHz with zeta 0.35
CONDITIONAL = (polynomial([1e3, 3e3, -10e6]), polynomial([-20e6], [(2e6, 0.35)]))
# two open-loop poles on the right and too little gain: a growing pair at 300 kHz, yet 97 deg at crossover
HIDDEN_UNSTABLE = (polynomial([1e3, 3e3, -1e6]), polynomial([-10e6], [(300e3, -0.2)]))


# synthetic kicks

def kick_time(periods, period=100e-9):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.002, 0.014, size=int(periods / 0.008)) * period
    return np.concatenate([[-1e-9], np.cumsum(steps) - steps[0]])


def ringing_kick(zeta, sign=-1, periods=6, period=100e-9):
    time = kick_time(periods, period)
    omega_d = 2 * np.pi / period
    sigma = zeta * omega_d / math.sqrt(1 - zeta**2)
    t = np.clip(time, 0, None)
    ring = np.exp(-sigma * t) * np.sin(omega_d * t)
    regulation = 50e-6 * (time >= 0)
    return time, 1.5 + sign * (10e-3 * ring + regulation)


def monotonic_kick(periods=6, period=100e-9):
    time = kick_time(periods, period)
    t = np.clip(time, 0, None)
    return time, 1.5 - 10e-3 * (np.exp(-t / period) - np.exp(-t / (0.2 * period))) - 50e-6 * (time >= 0)


def ratio_of(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


# wrdata files

def write_wrdata(path, names, columns):
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, tag, T):
    tv, ti = injection_of(T)
    write_wrdata(
        folder / f"loop_{tag}.txt",
        ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"],
        [FREQ, tv.real, tv.imag, ti.real, ti.imag],
    )


def write_load(folder, tag, poles_hz, kick):
    tv, ti, _ = thevenin_injection(FREQ, 1000, poles_hz)
    write_wrdata(
        folder / f"loop_{tag}.txt",
        ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"],
        [FREQ, tv.real, tv.imag, ti.real, ti.imag],
    )
    write_wrdata(folder / f"kick_{tag}.txt", ["time", "vout"], list(kick))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(POST)], env=environment, capture_output=True, text=True, cwd=ROOT, timeout=60
    )


# Loads for the post script: the ring-down sets the row at 0p1ma, the break at 2ma.
LOADS = {
    "0p1ma": ([1e3, 1e6], 0.2),
    "2ma": ([1e3, 300e3], None),
    **{tag: ([1e3], 0.5) for tag in TAGS[2:]},
}


@pytest.fixture
def stability_dir(tmp_path):
    for tag, (poles_hz, zeta) in LOADS.items():
        kick = ringing_kick(zeta) if zeta else monotonic_kick()
        write_load(tmp_path, tag, poles_hz, kick)
    return tmp_path


# reader

def test_reads_ngspice_ac_file():
    names = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]
    freq, tv_re, tv_im, ti_re, ti_im = read_wrdata(CASES / "wrdata_ac.txt", names)
    assert freq.size == 8
    assert freq[0] == 10.0
    assert tv_im[0] == pytest.approx(-6.28318528e-05)


def test_reads_ngspice_tran_file():
    # ngspice printed the last time point twice here
    time, vout = read_wrdata(CASES / "wrdata_tran.txt", ["time", "vout"])
    assert time.size == 6
    assert time[-1] == time[-2] == 12e-6
    assert vout[-1] == pytest.approx(-7.94965214e-05)


def test_rejects_complex_pair_columns(tmp_path):
    path = tmp_path / "pairs.txt"
    write_wrdata(path, ["frequency", "tv", "tv"], [FREQ, FREQ, FREQ])
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, ["frequency", "tv_re", "tv_im"])


def test_rejects_nan_value(tmp_path):
    path = tmp_path / "nan.txt"
    write_wrdata(path, ["time", "vout"], [[0.0, 1e-9, 2e-9], [1.5, float("nan"), 1.5]])
    assert " nan " in path.read_text()
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(path, ["time", "vout"])


# loop gain

def test_double_injection_gives_thevenin_loop_gain():
    tv, ti, T_true = thevenin_injection(FREQ, 1000, [1e3, 5e6])
    assert np.max(np.abs(loop_gain(tv, ti) / T_true - 1)) < 1e-9


def test_injection_ratios_from_node_equations():
    A, Zo, Zi = thevenin(FREQ, 1000, [1e3, 5e6])
    tv_known, ti_known, _ = thevenin_injection(FREQ, 1000, [1e3, 5e6])

    # 1 V in series, V(Y) - V(X) = 1
    v_y = 1 / (1 + A + Zo / Zi)
    v_x = v_y - 1
    assert np.allclose(-v_x / v_y, tv_known, rtol=1e-12)

    # 1 A into the junction; both currents run from X toward Y, as ti needs
    v = 1 / (1 / Zi + (A + 1) / Zo)
    i_x = (-A * v - v) / Zo
    i_y = v / Zi
    assert np.allclose(-i_x / i_y, ti_known, rtol=1e-12)


@pytest.mark.parametrize("poles_hz", [[1e3], [1e3, 1e6], [1e3, 300e3], [1e3, 2e6, 4e6]])
def test_crossover_of_pole_loops(poles_hz):
    ugf, pm = crossover(FREQ, poles_loop(FREQ, 1000, poles_hz))
    ugf_true, pm_true = exact_crossover(1000, poles_hz)
    assert ugf == pytest.approx(ugf_true, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.5)


def test_two_pole_margin_known_value():
    # second pole at the one-pole crossover: 90 - atan(0.786) deg
    ugf, pm = crossover(FREQ, poles_loop(FREQ, 1000, [1e3, 1e6]))
    assert ugf == pytest.approx(786.2e3, rel=0.01)
    assert pm == pytest.approx(51.8, abs=0.5)


def two_crossing_loop(first_phase, last_phase):
    """|T| falls through 1 at 10^3.13 Hz, comes back at 10^4.14 Hz and falls again at 10^5.5 Hz."""
    log_freq = np.log10(FREQ)
    log_mag = np.interp(log_freq, [1, 3.5, 5, 6, 9], [2.13, -0.37, 0.5, -0.5, -3.5])
    phase = np.interp(
        log_freq,
        [1, 2.9, 3.3, 3.9, 4.4, 5.3, 5.7, 9],
        [0, first_phase, first_phase, -125, -125, last_phase, last_phase, last_phase - 100],
    )
    return 10**log_mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, last_phase", [(-150, -110), (-110, -150)])
def test_two_crossings_report_worse_margin(first_phase, last_phase):
    ugf, pm = crossover(FREQ, two_crossing_loop(first_phase, last_phase))
    assert ugf == pytest.approx(10**5.5, rel=0.01)
    assert pm == pytest.approx(30, abs=0.5)


def test_conditionally_stable_loop_margin():
    # the lag jumps by 200 deg between two points, which unwrapping reads as a
    # 160 deg lead; the margin must still be 45 deg, not 405
    log_freq = np.log10(FREQ)
    log_mag = np.interp(log_freq, [1, 6, 9], [4, 0, -3])
    jump = log_freq > 4.5
    phase = np.where(jump, -300 + (log_freq - 4.5) / 1.5 * 165, np.interp(log_freq, [1, 4.5], [0, -100]))
    ugf, pm = crossover(FREQ, 10**log_mag * np.exp(1j * np.radians(phase)))
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert pm == pytest.approx(45, abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        crossover(FREQ, -poles_loop(FREQ, 1000, [1e3]))


@pytest.mark.parametrize("gain, match", [(0.5, "below unity"), (1e9, "above unity")])
def test_loop_without_crossing_fails(gain, match):
    with pytest.raises(MeasurementError, match=match):
        crossover(FREQ, poles_loop(FREQ, gain, [1e3]))


def test_garbled_loop_fails():
    T = poles_loop(FREQ, 1000, [1e3])
    with pytest.raises(MeasurementError, match="NaN"):
        crossover(FREQ, np.where(FREQ == FREQ[40], np.nan, T))
    with pytest.raises(MeasurementError, match="ascending"):
        crossover(FREQ[[0, 1, 3, 2, *range(4, FREQ.size)]], T)
    with pytest.raises(MeasurementError, match="ascending"):
        crossover(FREQ[[0, 1, 1, *range(3, FREQ.size)]], T)
    with pytest.raises(MeasurementError, match="shape"):
        crossover(FREQ[:-1], T)


# Nyquist test

def test_conditionally_stable_loop():
    T = designed_loop(*CONDITIONAL)
    loop = nyquist(FREQ, T)
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (2, 2, 0)
    assert loop.least_damping == pytest.approx(0.35, abs=0.005)
    assert equivalent_phase_margin(loop.least_damping) == pytest.approx(38.6, abs=0.5)

    # the gain can fall to where T last crosses the negative real axis
    dense = np.geomspace(10, 1e9, 400001)
    exact = designed_loop(*CONDITIONAL, freq=dense)
    crossing = np.flatnonzero((np.sign(exact.imag[:-1]) != np.sign(exact.imag[1:])) & (exact.real[:-1] < -1))
    assert crossing.size == 1
    assert loop.gain_down_db == pytest.approx(20 * math.log10(abs(exact[crossing[0]])), abs=0.05)


def test_plain_stable_loop():
    loop = nyquist(FREQ, designed_loop(polynomial([-1e3, -100e3, -10e6]), polynomial([-20e6], [(2e6, 0.35)])))
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (0, 0, 0)
    assert loop.least_damping == pytest.approx(0.35, abs=0.005)
    assert loop.gain_down_db == math.inf


def test_loop_with_gain_left_at_high_frequency():
    # a leading coefficient of 1.5 in C leaves T at 0.5 above the band, and the
    # closed-loop poles are still the roots of C
    open_poly = polynomial([-1e3, -100e3, -10e6])
    loop = nyquist(FREQ, designed_loop(open_poly, 1.5 * polynomial([-20e6], [(2e6, 0.35)])))
    assert loop.fit.d == pytest.approx(0.5, rel=1e-3)
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (0, 0, 0)
    assert loop.least_damping == pytest.approx(0.35, abs=0.005)


def test_one_right_half_plane_pole():
    # T(0) = -(2 MHz)^2 / (1 kHz * 10 MHz) - 1 = -401: one turn, and 52.06 dB before it is lost
    loop = nyquist(FREQ, designed_loop(polynomial([1e3, -10e6]), polynomial(pairs=[(2e6, 0.5)])))
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (1, 1, 0)
    assert loop.gain_down_db == pytest.approx(20 * math.log10(401), abs=0.01)


def test_unstable_loop_with_a_good_crossover():
    T = designed_loop(*HIDDEN_UNSTABLE)
    _, pm = crossover(FREQ, T)
    assert pm > 90
    loop = nyquist(FREQ, T)
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (2, 0, 2)
    assert loop.least_damping == pytest.approx(-0.2, abs=0.005)
    assert equivalent_phase_margin(loop.least_damping) < -20


@pytest.mark.parametrize("pairs", [[(1e6, 0.3), (5e6, 0.6)], [(1e6, 0.6), (5e6, 0.3)]])
def test_least_damped_pair_either_order(pairs):
    open_poly = polynomial([1e3, 3e3, -10e6, -50e6])
    loop = nyquist(FREQ, designed_loop(open_poly, polynomial(pairs=pairs)))
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (2, 2, 0)
    assert loop.least_damping == pytest.approx(0.3, abs=0.005)


def test_sharp_resonance_between_points():
    # a pole pair at 300 kHz under a zero pair at 330 kHz, both with zeta 0.003,
    # where the loop gain is near 70 dB: 1 + T turns by up to 158 deg from one
    # point to the next, and the closed loop has a growing pair
    zeros = polynomial(pairs=[(330e3, 0.003)])
    poles = np.polymul(polynomial([-1e3, -20e6]), polynomial(pairs=[(300e3, 0.003)]))
    numerator, denominator = 1e3 * zeros / zeros[-1], poles / poles[-1]
    s = 2j * np.pi * FREQ
    T = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert np.max(np.abs(np.angle((1 + T[1:]) / (1 + T[:-1])))) > math.radians(150)

    growing = int(np.sum(np.roots(np.polyadd(denominator, numerator)).real > 0))
    assert growing == 2
    loop = nyquist(FREQ, T)
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (0, -2, growing)
    assert loop.least_damping < 0


def test_cancelled_pair_is_not_counted():
    # an open-loop pole at +10 MHz cancelled by a zero 10 ppm away is no pole that the data can show
    s = 2j * np.pi * FREQ
    p = 2 * np.pi * 10e6
    T = designed_loop(polynomial([-1e3, -100e3, -10e6]), polynomial([-20e6], [(2e6, 0.35)]))
    loop = nyquist(FREQ, T * (s - p * (1 + 1e-5)) / (s - p))
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (0, 0, 0)


def test_switchover_loop_from_the_bench():
    freq, tv_re, tv_im, ti_re, ti_im = read_wrdata(
        CASES / "loop_switchover.txt", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]
    )
    loop = nyquist(freq, loop_gain(tv_re + 1j * tv_im, ti_re + 1j * ti_im))
    assert (loop.open_rhp, loop.encirclements, loop.closed_rhp) == (2, 2, 0)
    assert loop.fit.error <= 1e-3


@pytest.mark.parametrize("extra", ["open", "closed"])
def test_counts_that_disagree_fail(monkeypatch, extra):
    # a right-half-plane pole that only one side of the criterion sees, in the band and above it
    T = designed_loop(*CONDITIONAL)
    method = "poles" if extra == "open" else "closed_loop_poles"
    original = getattr(RationalFit, method)
    for pole in (2 * np.pi * 3e6, 2 * np.pi * 3e9):
        monkeypatch.setattr(RationalFit, method, lambda fit, pole=pole: np.append(original(fit), pole))
        with pytest.raises(MeasurementError, match="right-half-plane"):
            nyquist(FREQ, T)


def test_noisy_loop_has_no_fit():
    rng = np.random.default_rng(3)
    noise = 1 + 0.01 * (rng.standard_normal(FREQ.size) + 1j * rng.standard_normal(FREQ.size))
    with pytest.raises(MeasurementError, match="no rational fit"):
        fit_loop(FREQ, designed_loop(*CONDITIONAL) * noise)


def test_loop_through_minus_one_is_not_resolved():
    # a closed-loop pair with zeta 1e-5 takes the plot within 4e-5 of -1, where no step size follows it
    T = designed_loop(polynomial([-1e3, -100e3, -10e6]), polynomial([-20e6], [(2e6, 1e-5)]))
    with pytest.raises(MeasurementError, match="unresolved"):
        nyquist(FREQ, T)


def test_nyquist_fails_on_garbled_loop():
    T = designed_loop(*CONDITIONAL)
    with pytest.raises(MeasurementError, match="NaN"):
        nyquist(FREQ, np.where(FREQ == FREQ[60], np.nan, T))
    with pytest.raises(MeasurementError, match="ascending"):
        nyquist(FREQ[::-1], T)
    with pytest.raises(MeasurementError, match="shape"):
        nyquist(FREQ[:-1], T)
    with pytest.raises(MeasurementError, match="zero"):
        nyquist(FREQ, np.where(FREQ == FREQ[60], 0, T))


def test_band_must_reach_dc_and_past_crossover():
    # a pole at 3 Hz leaves 1 + T at -73 deg at 10 Hz, too far to guess the turns below
    with pytest.raises(MeasurementError, match="DC value"):
        nyquist(FREQ, poles_loop(FREQ, 1000, [3]))
    with pytest.raises(MeasurementError, match="above unity"):
        nyquist(FREQ, poles_loop(FREQ, 1e9, [1e3]))


# ring-down

@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("zeta", [0.2, 0.5])
def test_decay_of_damped_ring(zeta, sign):
    ratio = decay_ratio(*ringing_kick(zeta, sign))
    assert ratio == pytest.approx(ratio_of(zeta), rel=0.03)
    assert damping_from_decay(ratio) == pytest.approx(zeta, rel=0.03)


def test_kick_time_order():
    time, vout = ringing_kick(0.5)
    repeated = decay_ratio(np.append(time, time[-1]), np.append(vout, vout[-1]))
    assert repeated == pytest.approx(decay_ratio(time, vout), rel=1e-6)
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(MeasurementError, match="ascending"):
        decay_ratio(time, vout)


def test_monotonic_recovery_has_no_decay():
    assert decay_ratio(*monotonic_kick()) == 0


def test_overshoot_under_one_percent_is_none():
    assert ratio_of(0.85) < 0.01
    assert decay_ratio(*ringing_kick(0.85)) == 0


@pytest.mark.parametrize("zeta", [0, -0.05])
def test_unsettled_ring_fails(zeta):
    with pytest.raises(MeasurementError, match="settled"):
        decay_ratio(*ringing_kick(zeta))


def test_record_cut_in_second_lobe_fails():
    time, vout = ringing_kick(0.5)
    keep = time < 60e-9
    with pytest.raises(MeasurementError):
        decay_ratio(time[keep], vout[keep])


def test_growing_ratio_gives_negative_margin():
    assert damping_from_decay(1.5) < 0
    assert equivalent_phase_margin(damping_from_decay(1.5)) < 0


def test_damping_and_equivalent_margin():
    assert damping_from_decay(0) == 1
    for zeta in (0.1, 0.3, 0.7):
        assert damping_from_decay(ratio_of(zeta)) == pytest.approx(zeta, rel=1e-12)
    assert equivalent_phase_margin(1) == pytest.approx(76.3, abs=0.05)
    assert equivalent_phase_margin(0.5) == pytest.approx(51.8, abs=0.05)
    assert equivalent_phase_margin(0.2) == pytest.approx(22.6, abs=0.05)
    with pytest.raises(MeasurementError):
        damping_from_decay(float("nan"))


# post script

def parse_figures(stdout):
    figures = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures.append((name, float(value)))
    return figures


def test_post_prints_every_figure(stability_dir):
    result = run_post(stability_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = [name for name, _ in figures]
    values = dict(figures)

    for tag in TAGS:
        for name in (f"pm_break_{tag}_deg", f"ugf_{tag}_mhz", f"decay_{tag}", f"pm_ring_{tag}_deg"):
            assert names.count(name) == 1
        for name in (f"rhp_open_{tag}", f"encircle_{tag}", f"rhp_closed_{tag}", f"pm_poles_{tag}_deg"):
            assert names.count(name) == 1
        assert values[f"rhp_closed_{tag}"] == 0
    assert names.count("pm_0p1ma_deg") == names.count("pm_2ma_deg") == names.count("pm_20ma_deg") == 1
    assert names.count("pm_switch_deg") == 8
    assert names.count("pm_noload_deg") == 1

    ugf, pm_break = crossover(FREQ, thevenin_injection(FREQ, 1000, LOADS["0p1ma"][0])[2])
    assert pm_break > 30
    assert values["ugf_0p1ma_mhz"] == pytest.approx(ugf / 1e6, rel=1e-3)
    assert values["pm_break_0p1ma_deg"] == pytest.approx(pm_break, abs=0.05)
    assert values["pm_0p1ma_deg"] == pytest.approx(22.6, abs=0.7)

    _, pm_break = crossover(FREQ, thevenin_injection(FREQ, 1000, LOADS["2ma"][0])[2])
    assert pm_break < 70
    assert values["pm_ring_2ma_deg"] == pytest.approx(76.3, abs=0.05)
    assert values["pm_2ma_deg"] == pytest.approx(pm_break, abs=0.05)

    assert values["decay_sw3"] == pytest.approx(ratio_of(0.5), rel=0.03)
    assert values["pm_switch_deg"] == pytest.approx(51.8, abs=0.7)


def cut_mid_row(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])


def put_nan(path):
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")


def test_post_fails_on_bad_input(stability_dir):
    (stability_dir / "kick_sw3.txt").unlink()
    cut_mid_row(stability_dir / "loop_20ma.txt")
    put_nan(stability_dir / "loop_2ma.txt")
    (stability_dir / "loop_sw5.txt").write_text("Error: no such vector tv_re\n")

    result = run_post(stability_dir)
    assert result.returncode != 0
    for tag in ("sw3", "20ma", "2ma", "sw5"):
        assert f"load {tag}:" in result.stderr
    names = [name for name, _ in parse_figures(result.stdout)]
    assert names.count("pm_switch_deg") == 6
    assert "pm_0p1ma_deg" in names


def test_post_takes_the_closed_loop_poles(stability_dir):
    write_loop(stability_dir, "sw3", designed_loop(*CONDITIONAL))
    write_loop(stability_dir, "sw5", designed_loop(*HIDDEN_UNSTABLE))
    result = run_post(stability_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    values = dict(figures)
    switch = [value for name, value in figures if name == "pm_switch_deg"]

    assert [values[f"{kind}_sw3"] for kind in ("rhp_open", "encircle", "rhp_closed")] == [2, 2, 0]
    assert values["pm_poles_sw3_deg"] == pytest.approx(38.6, abs=0.5)
    assert values["pm_break_sw3_deg"] > values["pm_ring_sw3_deg"] > values["pm_poles_sw3_deg"]
    assert switch[2] == values["pm_poles_sw3_deg"]
    assert values["gain_down_sw3_db"] > 20
    assert "gain_down_sw1_db" not in values

    # the crossover and the ring-down both read well; only the closed-loop poles fail the row
    assert [values[f"{kind}_sw5"] for kind in ("rhp_open", "encircle", "rhp_closed")] == [2, 0, 2]
    assert values["pm_break_sw5_deg"] > 90
    assert values["pm_ring_sw5_deg"] > 45
    assert switch[4] == values["pm_poles_sw5_deg"] < -20


def test_post_fails_when_the_fit_fails(stability_dir):
    rng = np.random.default_rng(5)
    noise = 1 + 0.01 * (rng.standard_normal(FREQ.size) + 1j * rng.standard_normal(FREQ.size))
    write_loop(stability_dir, "sw2", designed_loop(*CONDITIONAL) * noise)
    result = run_post(stability_dir)
    assert result.returncode != 0
    assert "load sw2: no rational fit" in result.stderr
    names = [name for name, _ in parse_figures(result.stdout)]
    assert names.count("pm_switch_deg") == 7
    assert "rhp_open_sw2" not in names
