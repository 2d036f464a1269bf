# ------------------------------------------------------------------
# test_noise.py  random-jitter arithmetic on cases with known answers
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import model, noise  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
N = 16
T = 250e-12
F0 = 1 / T
FS = 1e-15
PS = 1e-12


def near(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, which at 1e-12 would pass any jitter in seconds."""
    return pytest.approx(expected, rel=rel, abs=abs)


# ------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------

def test_white_phase_noise_integrates_to_known_rms():
    frequencies = np.geomspace(1e3, 1e9, 3001)
    psd = np.full(frequencies.size, 4e-30)
    expected = math.sqrt(4e-30 * (100e6 - 10e3))
    assert noise.integrate(frequencies, psd) == near(expected, rel=1e-6)
    assert noise.integrate(frequencies, 4 * psd) == near(2 * expected, rel=1e-6)


def test_random_walk_phase_noise_integrates_to_known_rms():
    frequencies = np.geomspace(10e3, 100e6, 4001)
    level = 1e-18
    expected = math.sqrt(level * (1 / 10e3 - 1 / 100e6))
    assert noise.integrate(frequencies, level / frequencies ** 2) == near(expected, rel=1e-4)


def test_integration_refuses_short_or_bad_spectra():
    with pytest.raises(ValueError, match="band"):
        noise.integrate(np.geomspace(20e3, 1e9, 100), np.ones(100))
    frequencies = np.geomspace(1e3, 1e9, 100)
    with pytest.raises(ValueError, match="negative"):
        noise.integrate(frequencies, np.r_[np.ones(99), -1.0])
    with pytest.raises(ValueError, match="not finite"):
        noise.integrate(frequencies, np.r_[np.ones(99), np.nan])


# ------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------

GRID = np.arange(512) / 512


def test_sinusoidal_isf_gives_known_white_variance():
    mean, swing, white = 1e3, 5e3, 2e-23
    h = mean + swing * np.sin(2 * np.pi * GRID)
    expected = 0.5 * T * white * (mean ** 2 + swing ** 2 / 2)
    assert noise.white_variance(T, h, np.full(GRID.size, white)) == near(expected, rel=1e-9)


def test_sinusoidal_isf_gives_known_slow_sensitivity():
    mean, swing, gain = 1e3, 5e3, -4e-4
    h = mean + swing * np.sin(2 * np.pi * GRID)
    assert noise.slow_sensitivity(T, h, np.full(GRID.size, gain)) == near(T * mean * gain, rel=1e-9)
    # a gain that moves with the ISF picks its swing, a quarter cycle off picks nothing
    moving = gain * np.sin(2 * np.pi * GRID)
    assert noise.slow_sensitivity(T, h, moving) == near(T * swing * gain / 2, rel=1e-9)
    shifted = gain * np.cos(2 * np.pi * GRID)
    assert noise.slow_sensitivity(T, h - mean, shifted) == near(0.0, abs=1e-12 * T * swing * abs(gain))


def test_sampled_sinusoidal_isf_after_interpolation():
    phases = (0.37 + np.arange(16) * 0.0641) % 1.0
    swing = 6e3
    values = swing * np.sin(2 * np.pi * phases)
    h = noise.periodic(phases, values, GRID)
    variance = noise.white_variance(T, h, np.full(GRID.size, 2e-23))
    assert variance == near(0.5 * T * 2e-23 * swing ** 2 / 2, rel=0.03)


def kicked_train(shifts, phases, period=T, start=5e-9, disturb=3 * PS):
    """Rises of a ring kicked every two periods at the given phases.

    The rise right after a kick, if it comes within half a period, is disturbed on its own.
    """
    kicks = start + period * (2 * np.arange(len(shifts)) + np.asarray(phases))
    rises = start + period * np.arange(-3, 2 * len(shifts) + 6)
    for kick, shift in zip(kicks, shifts):
        later = rises > kick
        rises = rises + shift * later
        first = np.flatnonzero(later)[0]
        if rises[first] - kick < 0.5 * period:
            rises[first] += disturb
    return rises, kicks


def test_edge_shifts_recover_known_kicks():
    shifts = np.array([2.1, -3.4, 0.7, -0.2, 3.3, -1.5]) * PS
    phases = np.array([0.05, 0.2, 0.45, 0.6, 0.8, 0.95])
    rises, kicks = kicked_train(shifts, phases)
    found, kick_phases, period, residual = noise.edge_shifts(rises, kicks)
    np.testing.assert_allclose(found, shifts, rtol=0, atol=1e-4 * PS)
    # each phase counts from the rise before the kick, which the earlier kicks have moved
    moved = np.r_[0.0, np.cumsum(shifts)[:-1]]
    np.testing.assert_allclose(kick_phases, phases - moved / T, rtol=0, atol=1e-6)
    assert period == near(T, rel=1e-6)
    assert residual < 1e-3 * PS


def test_edge_shifts_need_a_settled_rise_after_every_kick():
    rises, kicks = kicked_train(np.array([1.0, 1.0]) * PS, [0.1, 0.3])
    with pytest.raises(MeasurementError, match="kick 2"):
        noise.edge_shifts(rises[rises < kicks[-1] + 0.3 * T], kicks)
    with pytest.raises(MeasurementError, match="before the first kick"):
        noise.edge_shifts(rises[rises > kicks[0]], kicks)


def test_kicks_from_currents():
    time = np.sort(np.r_[np.arange(0, 3e-9, 5e-12), [1e-9, 1.001e-9, 1.002e-9, 1.003e-9],
                         [2e-9, 2.001e-9, 2.002e-9, 2.003e-9]])
    first = np.interp(time, [1e-9, 1.001e-9, 1.002e-9, 1.003e-9], [0, 250e-6, 250e-6, 0])
    second = np.interp(time, [2e-9, 2.001e-9, 2.002e-9, 2.003e-9], [0, 500e-6, 500e-6, 0])
    centres, charges, nodes = noise.kicks_from_currents(time, [second, first])
    np.testing.assert_allclose(centres, [1.0015e-9, 2.0015e-9], rtol=0, atol=1e-16)
    np.testing.assert_allclose(charges, [0.5e-15, 1.0e-15], rtol=1e-9)
    assert list(nodes) == [1, 0]


def test_glitch_over_mid_supply_is_no_rise():
    # rises at 0.1 and 0.35 ns; a kick takes the fall back over 0.35 V at 0.26 ns
    time = np.array([0, 80, 120, 200, 240, 255, 260, 265, 280, 300, 330, 370, 450, 500]) * PS
    value = np.array([0, 0, 0.7, 0.7, 0.38, 0.33, 0.4, 0.3, 0.05, 0.0, 0.0, 0.7, 0.7, 0.0])
    rises = noise.full_swing_rises(time, value, 0.7)
    np.testing.assert_allclose(rises, [100 * PS, 350 * PS], rtol=0, atol=1e-3 * PS)


# ------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------

def stage_text():
    return (CASES / "noise_stage_table.txt").read_text()


def bias_text():
    return (CASES / "noise_bias_table.txt").read_text()


def test_stage_table_reads():
    table = noise.read_stage_table(stage_text(), 2)
    assert table["period"] == near(250e-12)
    assert table["bias"] == near([0.4, 0.24])
    np.testing.assert_allclose(table["volts"][1], [0.02, 0.69, 0.35])
    np.testing.assert_allclose(table["frequencies"], [1e3, 1e6, 1e9])
    assert table["density"].shape == (2, 3, 3)
    assert table["density"][1, 2, 0] == near(6.3e-10)
    np.testing.assert_allclose(table["slopes"][0, :, 0], [-0.001, -2e-5, 0.0])
    np.testing.assert_allclose(table["slopes"][0, :, 1], [0.0, -0.0005, -1e-6])


def test_bias_table_reads():
    table = noise.read_bias_table(bias_text())
    assert table["gains"] == near([0.171217, -0.265665])
    assert table["density"]["scp"][2] == near(5.5e-12)
    assert sorted(table["density"]) == ["scp", "sum", "vbn", "vbp"]


@pytest.mark.parametrize("old, new, words", [
    ("noise_point 1 0.02 0.69 0.35\n", "", "points missing"),
    ("noise_point 1 0.02 0.69 0.35", "noise_point 1 0.02 O.69 0.35", "not a number"),
    ("noise_point 1 0.02 0.69 0.35", "noise_point 1 0.02 0.69", "3 fields, 4 expected"),
    ("noise_point 1 0.02 0.69 0.35", "noise_point 0 0.02 0.69 0.35", "given twice"),
    ("noise_stage 1 3 1E+06", "noise_stage 1 4 1E+06", "index 4 outside"),
    ("noise_stage 1 3 1E+06", "noise_stage 1 3 2E+06", "frequencies differ"),
    ("noise_stage 1 3 1E+06 4.89737e-11", "noise_stage 1 3 1E+06 -4.89737e-11", "not positive"),
    ("noise_stage 1 3 1E+06 4.89737e-11", "noise_stage 1 3 1E+06 nan", "not finite"),
    ("noise_period 2.5E-10\n", "", "0 noise_period lines"),
    ("noise_period 2.5E-10", "noise_period 2.5E-10\nnoise_period 2.5E-10", "2 noise_period lines"),
    ("noise_slope 1 -0.001 -2e-05 0 0 -0.0005 -1E-06\n", "", "slopes missing"),
])
def test_garbled_stage_table_fails(old, new, words):
    text = stage_text()
    assert old in text
    with pytest.raises(noise.NoiseTableError, match=words):
        noise.read_stage_table(text.replace(old, new), 2)


def test_stage_table_with_a_missing_spectrum_fails():
    text = "\n".join(line for line in stage_text().split("\n") if not line.startswith("noise_stage 1 2 "))
    with pytest.raises(noise.NoiseTableError, match=r"\(1, 1\): no spectrum"):
        noise.read_stage_table(text, 2)


def test_empty_or_truncated_tables_fail():
    with pytest.raises(noise.NoiseTableError):
        noise.read_stage_table("", 2)
    with pytest.raises(noise.NoiseTableError):
        noise.read_bias_table("")
    half = stage_text()[:len(stage_text()) // 2]
    with pytest.raises(noise.NoiseTableError):
        noise.read_stage_table(half, 2)


@pytest.mark.parametrize("old, new, words", [
    ("noise_bias scp 1E+09", "noise_bias pump 1E+09", "unknown output 'pump'"),
    ("noise_bias_gain 0.171217 -0.265665", "", "0 noise_bias_gain lines"),
    ("noise_bias sum 1E+06 1.66491e-08", "noise_bias sum 1E+06 1.66491e-08 3", "4 fields, 3 expected"),
])
def test_garbled_bias_table_fails(old, new, words):
    text = bias_text()
    assert old in text
    with pytest.raises(noise.NoiseTableError, match=words):
        noise.read_bias_table(text.replace(old, new))


def test_bias_table_with_a_missing_output_fails():
    text = "\n".join(line for line in bias_text().split("\n") if not line.startswith("noise_bias sum "))
    with pytest.raises(noise.NoiseTableError, match="sum: no spectrum"):
        noise.read_bias_table(text)


def chain_log():
    return (CASES / "noise_chain_log.txt").read_text()


CHAIN = ("in", "xrx.mid", "refck")


def test_chain_log_reads():
    log = noise.read_chain_log(chain_log(), CHAIN)
    assert log["trip"] == near(0.337404)
    assert log["offset"] == near(3.69109e-05)
    assert log["bias"] == {"in": near(0.337404), "xrx.mid": near(0.336912)}
    assert log["offsets"]["xrx.mid"] == near(-0.000156292)


@pytest.mark.parametrize("old, new, words", [
    ("chain_offset refck 3.69109E-05", "chain_offset refck -0.0072", "refck sits -7.2 mV from its level"),
    ("chain_offset xrx.mid -0.000156292", "chain_offset xrx.mid 0.0051", "xrx.mid sits 5.1 mV"),
    ("chain_offset in 1.22925E-10\n", "", "chain_offset missing for \\['in'\\]"),
    ("chain_offset refck 3.69109E-05", "chain_offset ckout 3.69109E-05", "unknown node 'ckout'"),
    ("chain_trip 0.337404\n", "", "0 chain_trip lines"),
    ("chain_trip 0.337404", "chain_trip 0.337404 -2.7E-07", "2 fields, 1 expected"),
    ("chain_bias xrx.mid 0.336912\n", "", "chain_bias missing"),
    ("chain_bias xrx.mid 0.336912", "chain_bias refck 0.336912", "unknown node 'refck'"),
    ("chain_bias xrx.mid 0.336912", "chain_bias in 0.336912", "given twice"),
    ("chain_bias xrx.mid 0.336912", "chain_bias xrx.mid O.336912", "not a number"),
])
def test_garbled_chain_log_fails(old, new, words):
    text = chain_log()
    assert old in text
    with pytest.raises(noise.NoiseTableError, match=words):
        noise.read_chain_log(text.replace(old, new), CHAIN)


def test_chain_spectra_read():
    frequencies, inoise = noise.read_chain_spectra(CASES / "noise_chain", 2)
    assert frequencies.size == 9 and frequencies[0] == near(1e3) and frequencies[-1] == near(1e11)
    assert inoise.shape == (2, 9)
    assert inoise[1, 0] ** 2 == near(3.6e-18 + 4e-12 / 1e3, rel=1e-9)


def copied_spectra(tmp_path, stage=None, text=None):
    for index in (1, 2):
        source = (CASES / "noise_chain" / f"chain_stage{index}.txt").read_text()
        (tmp_path / f"chain_stage{index}.txt").write_text(text if index == stage else source)
    return tmp_path


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "stage 2: .*no data"),
    (lambda text: text.replace("e-09", "e-O9", 1), "stage 2: .*not numeric"),
    (lambda text: text.replace("1.0000000000e+03", "2.0000000000e+03", 1), "frequencies differ"),
    (lambda text: text.replace("  6.6030296077e-09", "  -6.6030296077e-09", 1), "not positive"),
])
def test_garbled_chain_spectra_fail(tmp_path, change, words):
    second = (CASES / "noise_chain" / "chain_stage2.txt").read_text()
    changed = change(second)
    assert changed != second
    with pytest.raises(noise.NoiseTableError, match=words):
        noise.read_chain_spectra(copied_spectra(tmp_path, 2, changed), 2)


def test_missing_stage_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseTableError, match="stage 3"):
        noise.read_chain_spectra(CASES / "noise_chain", 3)


def test_chain_deck_holds_each_stage_input():
    bench = "title\nvsrc src 0 pulse(0 1 1p 1p 1p 1n 2n)\nR1 src in 50\n.tran 1p 1n\n.end\n"
    deck = noise.chain_deck(bench, "vsrc", ("in", "x.mid", "out"), True)
    assert "vsrc src 0 dc 0 ac 1 pulse(0 1 1p 1p 1p 1n 2n)" in deck
    assert "wrdata chain.txt v(in) v(x.mid) v(out)" in deck
    assert "rhold1 x.mid hold1 1e12 noisy=0" in deck and "rhold2" not in deck
    # the first stage keeps the source's noise, the second has its input held
    assert ('alter rhold1 = 1e12\nop\nlet offset = v(x.mid) - $level1\necho "chain_offset x.mid $&offset"\n'
            "destroy all\nnoise v(x.mid) vsrc dec 5 1e3 1e11") in deck
    assert "alter rhold0 = 1e-3\nalter rhold1 = 1e-3\nop\n" in deck
    assert "noise v(out) vhold1 dec 5 1e3 1e11" in deck
    assert "wrdata chain_stage2.txt inoise_spectrum" in deck
    held = noise.chain_deck(bench, "vsrc", ("in", "x.mid", "out"), False)
    assert "alter rhold0 = 1e-3\nop\nlet offset = v(x.mid) - $level1" in held
    assert ".option sparse" in deck
    assert deck.rstrip().endswith(".end") and deck.count(".end\n") == 1
    with pytest.raises(ValueError, match="2 lines define vsrc"):
        noise.chain_deck(bench.replace("R1 src in 50", "vsrc a 0 1"), "vsrc", ("in", "out"), True)
    with pytest.raises(ValueError, match="does not end"):
        noise.chain_deck(bench.replace(".end", ""), "vsrc", ("in", "out"), True)


def test_chain_deck_finds_levels_from_the_output_back():
    bench = "title\nvsrc src 0 pulse(0 1 1p 1p 1p 1n 2n)\n.tran 1p 1n\n.end\n"
    deck = noise.chain_deck(bench, "vsrc", ("a", "b", "c", "d"), False)
    order = [line.split()[1] for line in deck.split("\n") if line.startswith("dc ")]
    assert order == ["vhold2", "vhold1", "vhold0", "vsrc"]
    # while b's input is swept every other node ahead of the output is held
    assert ("alter rhold1 = 1e12\nalter vhold1 dc = $level1\nalter rhold0 = 1e-3\nalter rhold2 = 1e-3\n"
            "dc vhold0 0 $supply 1m") in deck
    assert "let error = v(b) - $level1" in deck and 'set level0 = "$&found"' in deck
    assert "let error = v(d) - $level3" in deck and 'set level3 = "$&level"' in deck
    assert "let found = v(src)[past - 1]" in deck and 'echo "chain_trip $trip"' in deck
    for node, index in (("a", 0), ("b", 1), ("c", 2)):
        assert f'echo "chain_bias {node} $level{index}"' in deck
    for node in "abcd":
        assert f'echo "chain_offset {node} $&offset"' in deck


def ramp_chain(times, slopes, vdd=0.7):
    """Waves that cross mid-supply at the given times with the given slopes, alternating in
    direction and ending on a rise, each after two earlier edges 100 ps apart."""
    time = np.arange(0, times[-1] + 20e-12, 0.25e-12)
    waves = []
    for index, (when, slope) in enumerate(zip(times, slopes)):
        rising = (len(times) - 1 - index) % 2 == 0
        value = np.zeros(time.size)
        for count, edge in enumerate((when - 200e-12, when - 100e-12, when)):
            step = np.clip(0.5 + (time - edge) * slope / vdd, 0, 1)
            value = value + (step if count != 1 else -step)
        waves.append(vdd * (value if rising else 1 - value))
    return time, waves


def test_chain_edges_known_times_and_slopes():
    times = np.array([300e-12, 312e-12, 316e-12])
    slopes = np.array([14e9, 60e9, 90e9])
    time, waves = ramp_chain(times, slopes)
    found, measured = noise.chain_edges(time, waves, 0.7)
    np.testing.assert_allclose(found, times, rtol=0, atol=1e-15)
    np.testing.assert_allclose(measured, slopes, rtol=1e-6)
    # two nodes that rise together are no chain of inverters
    with pytest.raises(MeasurementError):
        noise.chain_edges(time, [waves[0], waves[0], waves[2]], 0.7)


def test_chain_jitter_known_answer():
    frequencies = np.geomspace(1e3, 1e11, 41)
    inoise = np.sqrt([4e-17 + 2e-11 / frequencies, np.full(41, 9e-17)])
    times = np.array([0.0, 10e-12, 14e-12])
    slopes = np.array([14e9, 60e9, 90e9])
    result = noise.chain_jitter(frequencies, inoise, times, slopes)
    expected = 4e-17 / (2 * 10e-12 * 14e9 ** 2) + 9e-17 / (2 * 4e-12 * 60e9 ** 2)
    assert result["white"] == near(expected, rel=1e-6)
    assert result["flicker"] == near(2e-11 / 14e9 ** 2, rel=1e-6)
    # twice the noise power, twice the variance; twice the slope, a quarter
    louder = noise.chain_jitter(frequencies, np.sqrt(2) * inoise, times, slopes)
    assert louder["white"] == near(2 * expected, rel=1e-6)
    steeper = noise.chain_jitter(frequencies, inoise, times, 2 * slopes)
    assert steeper["white"] == near(expected / 4, rel=1e-6)
    with pytest.raises(MeasurementError, match="stage 2: delay"):
        noise.chain_jitter(frequencies, inoise, np.array([0.0, 10e-12, 9e-12]), slopes)
    with pytest.raises(noise.NoiseTableError, match="1 stage spectra"):
        noise.chain_jitter(frequencies, inoise[:1], times, slopes)


def test_chain_from_a_run_folder(tmp_path):
    folder = copied_spectra(tmp_path)
    times = np.array([300e-12, 310e-12, 316e-12])
    slopes = np.array([14e9, 45e9, 90e9])
    time, waves = ramp_chain(times, slopes)
    lines = [" ".join(f"{t:.6e} {v[i]:.9e}" for v in waves for t in [time[i]]) for i in range(time.size)]
    (folder / "chain.txt").write_text("\n".join(lines) + "\n")
    result = noise.chain_from_run("refrx", chain_log(), folder, 0.7)
    frequencies, inoise = noise.read_chain_spectra(CASES / "noise_chain", 2)
    assert result["white"] == near(noise.chain_jitter(frequencies, inoise, times, slopes)["white"], rel=1e-4)
    assert result["white"] == near(1.2e-17 / (2 * 10e-12 * 14e9 ** 2) + 3.6e-18 / (2 * 6e-12 * 45e9 ** 2),
                                   rel=1e-3)
    # the receiver's log and waves do not fit the buffer's five nodes
    with pytest.raises(noise.NoiseTableError):
        noise.chain_from_run("outbuf", chain_log(), folder, 0.7)


def test_sequence_psd_spreads_the_white_variance():
    chain = {"white": (300 * FS) ** 2, "flicker": 0.0}
    frequencies = np.geomspace(1e3, 2e9, 4001)
    psd = noise.sequence_psd(frequencies, chain, 4e9)
    assert noise.integrate(frequencies, psd, (1e3, 2e9)) == near(300 * FS, rel=1e-3)
    assert noise.integrate(frequencies, psd) == near(300 * FS * math.sqrt(2 * (100e6 - 10e3) / 4e9), rel=1e-3)
    flicker = noise.sequence_psd(np.array([1e4, 1e6]), {"white": 0.0, "flicker": 1e-20}, 4e9)
    np.testing.assert_allclose(flicker, [1e-24, 1e-26], rtol=1e-12)


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def test_white_and_flicker_fit():
    frequencies = np.geomspace(1e3, 1e10, 29)
    density = np.sqrt(2e-23 + 4e-17 / frequencies)
    white, flicker = noise.white_and_flicker(frequencies, density)
    assert white == near(2e-23, rel=1e-6)
    assert flicker == near(4e-17, rel=1e-6)
    white, flicker = noise.white_and_flicker(frequencies, np.full(29, math.sqrt(3e-23)))
    assert white == near(3e-23, rel=1e-9)
    assert flicker == near(0.0, abs=1e-12 * 3e-23 * 1e3)


def test_power_at_interpolates_in_log_log():
    frequencies = np.array([1e9, 1e10])
    density = np.sqrt([1e-22, 1e-24])
    assert noise.power_at(frequencies, density, math.sqrt(1e19)) == near(1e-23, rel=1e-9)
    with pytest.raises(noise.NoiseTableError, match="outside"):
        noise.power_at(frequencies, density, 2e10)


def test_pump_sequence_white_variance():
    white, t_on, icp = 3e-23, 20e-12, 20e-6
    psd = noise.pump_sequence(np.array([1e4, 1e7]), white, 0.0, t_on, icp)
    # as a sequence at the reference rate, the per-cycle variance is W t_on / 2 over Icp^2
    np.testing.assert_allclose(model.F_REF * psd / 2, white * t_on / 2 / icp ** 2, rtol=1e-12)


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

LINEAR = np.linspace(0, F0 / 2, 40001)


def full_band_variance(psd):
    """Mean square over every edge: twice the two-sided PSD integrated from 0 to half the edge rate."""
    return 2 * np.trapezoid(psd, LINEAR)


def test_ring_noise_without_loop_is_the_cleared_walk():
    # each cycle's walk restarts at the replaced edge, so edge n carries n periods of it
    sigma = 100 * FS
    psd = noise.edge_psd(LINEAR, N, 1e-9, 1.0, ring_variance=sigma ** 2)["ring"]
    assert full_band_variance(psd) == near(sigma ** 2 * (N - 1) / 2, rel=1e-3)
    # the walk's mean per cycle is white at the reference rate
    low = noise.edge_psd(np.array([10e3]), N, 1e-9, 1.0, ring_variance=sigma ** 2)["ring"][0]
    assert low == near(T / N * sigma ** 2 * (N - 1) * N * (2 * N - 1) / 6, rel=1e-3)


def simulate(cycles, gain, beta, ring=0.0, period=0.0, pump=0.0, reference=0.0, seed=7):
    """Edge errors of the model's map driven by white noise, edge by edge, in time order.

    e is fb's error against the reference edge, which is itself ref[k] late.
    """
    generator = np.random.default_rng(seed)
    walk = ring * generator.standard_normal((cycles, N))
    slow = period * generator.standard_normal(cycles)
    charge = pump * generator.standard_normal(cycles)
    ref = reference * generator.standard_normal(cycles + 1)
    errors, settings = np.zeros(cycles), np.zeros(cycles)
    e = d = 0.0
    for k in range(cycles):
        d = d - gain / N * (e + charge[k])
        errors[k], settings[k] = e, d
        e = (1 - beta) * e + N * (d + slow[k]) + walk[k].sum() + ref[k] - ref[k + 1]
    steps = np.arange(N)
    cleared = np.column_stack([np.zeros(cycles), np.cumsum(walk[:, :-1], axis=1)])
    return (ref[:-1, None] + (1 - beta) * errors[:, None] + steps * (settings + slow)[:, None]
            + cleared).ravel()


def band_power(x, low, high):
    """Mean square of an edge error sequence between low and high, from its periodogram."""
    spectrum = np.fft.rfft(x)
    frequencies = np.fft.rfftfreq(x.size, T)
    psd = 2 * np.abs(spectrum) ** 2 * T / x.size
    use = (frequencies >= low) & (frequencies <= high)
    return psd[use].sum() * frequencies[1]


@pytest.mark.parametrize("gain, beta", [(0.3, 1.2), (0.15, 0.9)])
@pytest.mark.parametrize("source", ["ring", "period", "pump", "reference"])
def test_loop_psd_matches_an_edge_by_edge_run(gain, beta, source):
    sigma = 100 * FS
    x = simulate(60000, gain, beta, **{source: sigma})
    flat = np.full(LINEAR.size, 2 * sigma ** 2 / model.F_REF)
    assert full_band_variance(noise.edge_psd(LINEAR, N, gain, beta, ring_variance=sigma ** 2, period_psd=flat,
                                             pump_psd=flat, reference_psd=flat)[source]
                              ) == near(np.mean(x ** 2), rel=0.03)
    for low, high in [(1e6, 10e6), (20e6, 100e6), (200e6, 1e9)]:
        frequencies = np.linspace(low, high, 2001)
        flat = np.full(frequencies.size, 2 * sigma ** 2 / model.F_REF)
        psd = noise.edge_psd(frequencies, N, gain, beta, ring_variance=sigma ** 2, period_psd=flat,
                             pump_psd=flat, reference_psd=flat)[source]
        assert 2 * np.trapezoid(psd, frequencies) == near(band_power(x, low, high), rel=0.06)


def test_clean_replacement_passes_the_reference_whole():
    # beta = 1 with no loop gain puts every edge of cycle k exactly r[k] late
    sigma = 200 * FS
    flat = np.full(LINEAR.size, 2 * sigma ** 2 / model.F_REF)
    psd = noise.edge_psd(LINEAR, N, 1e-9, 1.0, reference_psd=flat)["reference"]
    assert full_band_variance(psd) == near(sigma ** 2, rel=1e-3)
    low = noise.edge_psd(np.array([10e3]), N, 1e-9, 1.0, reference_psd=flat[:1])["reference"][0]
    assert 2 * low == near(2 * sigma ** 2 / model.F_REF, rel=1e-3)


def test_slow_period_noise_is_high_passed():
    frequencies = np.array([10e3, 20e3])
    psd = noise.edge_psd(frequencies, N, 0.26, 1.0, period_psd=np.ones(2))["period"]
    assert psd[1] / psd[0] == near(4.0, rel=0.01)


def test_unstable_loop_refused():
    with pytest.raises(ValueError, match="unstable"):
        noise.edge_psd(np.array([1e6]), N, 0.3, 2.5, ring_variance=1e-26)
    with pytest.raises(ValueError, match="unstable"):
        noise.edge_psd(np.array([1e6]), N, 2.2, 1.0, ring_variance=1e-26)


# ------------------------------------------------------------------
# Whole estimate on synthetic decks
# ------------------------------------------------------------------

def synthetic(white=2e-23, swing=6e3):
    volts = [0.2, 0.35, 0.5]
    bands = {0: (volts, [(250 + 200 * (0.35 - v)) * 1e-12 for v in volts])}
    fit = model.Fit(corner="tt", window=(0.2, 0.5), bands=bands, icp=20e-6, c_int=400e-15, t_on=20e-12)
    points = noise.POINTS
    phases = (np.arange(16) + 0.5) / 16
    table = {node: (phases, swing * np.sin(2 * np.pi * (phases - node / 3))) for node in range(3)}
    frequencies = np.geomspace(1e3, 1e10, 29)
    density = np.full((points, 3, frequencies.size), math.sqrt(white))
    ramp = np.sin(2 * np.pi * np.arange(points) / points)
    stage = {"period": T, "bias": [0.4, 0.24], "volts": 0.35 + 0.3 * np.column_stack([ramp] * 3),
             "frequencies": frequencies, "density": density, "slopes": np.zeros((points, 3, 2))}
    spectra = {name: np.full(frequencies.size, level) for name, level in
               [("vbn", 6e-9), ("vbp", 5e-9), ("sum", 4e-9), ("scp", 5e-12)]}
    bias = {"frequencies": frequencies, "density": spectra, "gains": [0.17, -0.27]}
    chains = {"refrx": {"white": (40 * FS) ** 2, "flicker": 1e-30},
              "outbuf": {"white": (120 * FS) ** 2, "flicker": 0.0}}
    return fit, (table, T, 1e-15), stage, bias, chains


def test_estimate_on_synthetic_decks():
    fit, isf, stage, bias, chains = synthetic()
    volts = fit.volts_for(0, T)
    figures = noise.estimate(fit, 0, volts, isf, stage, bias, chains)

    # three nodes of a sampled sinusoidal ISF on flat white noise
    expected = math.sqrt(3 * 0.5 * T * 2e-23 * 6e3 ** 2 / 2)
    assert figures["rj_period_white_fs"] * FS == near(expected, rel=0.03)
    assert figures["rj_ring_flicker_ps"] == near(0.0, abs=1e-9)
    # no slope to the bias, so the bias adds nothing
    assert figures["rj_bias_ps"] == near(0.0, abs=1e-9)
    parts = ["rj_ring_white_ps", "rj_ring_flicker_ps", "rj_bias_ps", "rj_pump_ps",
             "rj_reference_ps", "rj_outbuf_ps"]
    assert figures["rj_ps"] == near(math.sqrt(sum(figures[name] ** 2 for name in parts)), rel=1e-9)
    assert figures["rj_loop_gain"] == near(16 * 200e-12 * 20e-6 / 400e-15, rel=1e-3)
    # buffer edges go straight to the output, white over half the output's edge rate
    assert figures["rj_outbuf_ps"] * PS == near(120 * FS * math.sqrt(2 * (100e6 - 10e3) / (N * model.F_REF)),
                                                rel=1e-3)
    assert figures["rj_outbuf_edge_white_fs"] == near(120, rel=1e-9)
    assert 0 < figures["rj_reference_ps"] < 40e-3

    # four times the white noise doubles the ring's share
    louder = noise.estimate(fit, 0, volts, isf, dict(stage, density=2 * stage["density"]), bias, chains)
    assert louder["rj_ring_white_ps"] == near(2 * figures["rj_ring_white_ps"], rel=1e-6)
