import numpy as np
import pytest

from hodsar import stair
from hodsar.waves import MeasureError, Waves, read_wrdata

VDD = 1.2
FRAME = 12e-6
STEP = 1e-9


def pulse(time, start, stop, high=VDD):
    """A logic level that is high from start to stop, with 0.5 ns edges."""
    rise = np.clip((time - start) / 0.5e-9, 0, 1)
    fall = np.clip((time - stop) / 0.5e-9, 0, 1)
    return high * (rise - fall)


def column_run(codes, inputs, power=None, frames=None, resets=None):
    """A synthetic standard run: a conversion every frame, done at 11.5 us, the bus at its reset level
    (0.95 V unless given for each frame) then that less the input."""
    frames = frames or len(codes)
    time = np.arange(0, frames * FRAME + STEP / 2, STEP)
    vectors = {name: np.zeros_like(time) for name in ("start", "done", "phi_r", "phi_s", "bias_en", "strobe")}
    for bit in range(10):
        vectors[f"code{bit}"] = np.zeros_like(time)
    bus = np.full_like(time, 0.95)
    for index, (code, value) in enumerate(zip(codes, inputs)):
        base = index * FRAME + 100e-9
        if resets is not None:
            bus[(time >= index * FRAME) & (time < (index + 1) * FRAME)] = resets[index]
        vectors["start"] += pulse(time, base, base + 1e-6)
        vectors["phi_r"] += pulse(time, base + 20e-9, base + 520e-9)
        vectors["phi_s"] += pulse(time, base + 520e-9, base + 1020e-9)
        vectors["bias_en"] += pulse(time, base + 20e-9, base + 11.5e-6)
        vectors["strobe"] += pulse(time, base + 2.02e-6, base + 2.52e-6)
        done_at = base + 11.52e-6
        vectors["done"] += pulse(time, done_at, (index + 1) * FRAME + 100e-9)
        for bit in range(10):
            if code >> bit & 1:
                vectors[f"code{bit}"] += pulse(time, done_at - 1e-9, (index + 1) * FRAME + 50e-9)
        bus -= np.where((time > base + 530e-9) & (time < base + 11e-6), value, 0)
    vectors["bus"] = bus
    for pin in stair.PINS:
        vectors[f"v_{pin}"] = np.full_like(time, VDD)
        vectors[f"i_{pin}"] = np.zeros_like(time) if power is None else power(time) / VDD / 4
    return Waves(time, vectors, source="synthetic")


def ideal_codes(inputs, lsb=0.55e-3, pedestal=33):
    return [int(round(pedestal + value / lsb)) for value in inputs]


LEVELS = [level * 0.5 / 7 for level in (0, 7, 1, 6, 2, 5, 3, 4)]


def test_codes_and_fit_of_ideal_converter():
    codes = ideal_codes(LEVELS)
    result = stair.staircase(column_run(codes, LEVELS), VDD, 10, FRAME, 0.95)
    assert list(result["codes"]) == codes
    assert result["max_err_lsb"] <= 0.5
    assert result["lsb_mv"] == pytest.approx(0.55, rel=0.01)
    assert result["fs_v"] == pytest.approx(0.55e-3 * 1024, rel=0.01)
    assert result["conv_us"] == pytest.approx(11.52, abs=0.01)
    np.testing.assert_allclose(result["inputs"], LEVELS, atol=1e-6)


def test_one_wrong_code_is_seen_at_its_size():
    codes = ideal_codes(LEVELS)
    codes[3] += 4
    result = stair.staircase(column_run(codes, LEVELS), VDD, 10, FRAME, 0.95)
    # the fit takes up part of it: 4 codes on one of 8 points leaves about 2.9
    assert 2.5 < result["max_err_lsb"] < 3.5


def test_fast_codes_drop_two_bits():
    codes = [code & ~3 for code in ideal_codes(LEVELS)]
    result = stair.staircase(column_run(codes, LEVELS), VDD, 8, FRAME, 0.95)
    assert list(result["codes"]) == [code >> 2 for code in codes]
    assert result["lsb_mv"] == pytest.approx(2.2, rel=0.02)


def test_code_bits_in_order():
    waves = column_run([1, 512], [0.0, 0.28])
    found = stair.conversions(waves, VDD)
    assert [code for _, _, code in found] == [1, 512]


def test_inverted_polarity_fails():
    codes = [1023 - code for code in ideal_codes(LEVELS)]
    with pytest.raises(MeasureError, match="polarity"):
        stair.staircase(column_run(codes, LEVELS), VDD, 10, FRAME, 0.95)


def test_energy_of_known_power_and_worst_in_both_orders():
    # 10 uW for the first frame, then 20 uW: 120 pJ and 240 pJ
    levels = LEVELS[:2]
    rising = column_run(ideal_codes(levels), levels, power=lambda t: np.where(t < FRAME, 10e-6, 20e-6), frames=3)
    falling = column_run(ideal_codes(levels), levels, power=lambda t: np.where(t < FRAME, 20e-6, 10e-6), frames=3)
    starts = [start for start, _, _ in stair.conversions(rising, VDD)]
    assert stair.energies(rising, starts, FRAME) == pytest.approx([121e-12, 240e-12], rel=0.02)
    assert max(stair.energies(falling, starts, FRAME)) == pytest.approx(239e-12, rel=0.02)


def test_energy_without_a_current_trace_fails():
    waves = column_run(ideal_codes(LEVELS[:2]), LEVELS[:2], frames=3)
    del waves.vectors["i_vref"]
    with pytest.raises(MeasureError, match="i_vref"):
        stair.pin_power(waves)


def test_wake_time_is_strobe_after_bias_enable():
    waves = column_run(ideal_codes(LEVELS[:2]), LEVELS[:2])
    starts = [start for start, _, _ in stair.conversions(waves, VDD)]
    assert stair.wake_times(waves, VDD, starts) == pytest.approx([2.0e-6, 2.0e-6], abs=2e-9)


def test_idle_current_sums_pins():
    waves = column_run([0], [0.0], power=lambda t: np.full_like(t, 4 * 50e-9 * VDD))
    assert stair.idle_current(waves, 2e-6, 10e-6) == pytest.approx(200e-9, rel=1e-3)


def test_missing_done_fails():
    waves = column_run(ideal_codes(LEVELS[:2]), LEVELS[:2])
    waves.vectors["done"][:] = 0
    with pytest.raises(MeasureError, match="no done"):
        stair.conversions(waves, VDD)


def test_missing_file_and_garbled_file_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "none.dat")
    garbled = tmp_path / "bad.dat"
    garbled.write_text("time bus done\n0 1 0\n1e-9 1 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time bus done\n0 1 0\n1e-9 1\n")
    with pytest.raises(MeasureError, match="fields"):
        read_wrdata(short)


def test_main_exits_nonzero_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert stair.main(["std", "--frame-us", "12", "--reset-v", "0.95"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_main_needs_the_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert stair.main(["std", "--frame-us", "12"]) == 1


def test_main_prints_figures_from_a_written_run(tmp_path, monkeypatch, capsys):
    codes = ideal_codes(LEVELS)
    waves = column_run(codes, LEVELS)
    names = ["time"] + list(waves.vectors)
    columns = [waves.time] + [waves.vectors[name] for name in names[1:]]
    np.savetxt(tmp_path / "column.dat", np.column_stack(columns)[::20], header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert stair.main(["std", "--frame-us", "12", "--reset-v", "0.95"]) == 0
    out = capsys.readouterr().out
    assert "codes: " + " ".join(map(str, codes)) in out
    assert "max_err_lsb = " in out and "conv_us = 11.5" in out


def test_a_start_that_was_not_taken_fails():
    waves = column_run(ideal_codes(LEVELS[:3]), LEVELS[:3])
    first_done = waves.time < FRAME + 1e-6
    waves.vectors["done"][first_done] = 0
    with pytest.raises(MeasureError, match="not taken"):
        stair.conversions(waves, VDD)


def test_reset_level_and_its_worst_error_in_both_orders():
    for resets, worst in (([0.95, 0.958, 0.947], 8.0), ([0.941, 0.95, 0.953], 9.0)):
        codes = ideal_codes(LEVELS[:3])
        result = stair.staircase(column_run(codes, LEVELS[:3], resets=resets), VDD, 10, FRAME, 0.95)
        assert result["reset_err_mv"] == pytest.approx(worst, abs=0.01)
        assert result["reset_v"] == pytest.approx(np.mean(resets), abs=1e-6)


def test_main_needs_the_reset_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert stair.main(["std", "--frame-us", "12"]) == 1
    assert "--reset-v" in capsys.readouterr().err


def test_msb_transition_by_secant():
    # inp - top rises one for one with the input and crosses zero at 0.264 V
    assert stair.msb_transition([0.26, 0.27], [-0.004, 0.006]) == pytest.approx(0.264, abs=1e-9)
    assert stair.msb_transition([0.27, 0.26], [0.006, -0.004]) == pytest.approx(0.264, abs=1e-9)
    # half the slope puts the crossing twice as far
    assert stair.msb_transition([0.26, 0.27], [-0.002, 0.003]) == pytest.approx(0.264, abs=1e-9)
    assert stair.msb_transition([0.26, 0.27], [-0.004, 0.001]) == pytest.approx(0.268, abs=1e-9)
    with pytest.raises(MeasureError, match="falls"):
        stair.msb_transition([0.26, 0.27], [0.004, -0.006])
    with pytest.raises(MeasureError, match="secant"):
        stair.msb_transition([0.26, 0.26], [0.004, -0.006])


def test_half_scale_pair_distances_and_wrong_side():
    low, high, wrong = stair.half_scale_pair([0.262, 0.2665], [127, 128], 0.264, 2.2e-3, 8)
    assert low == pytest.approx(-2 / 2.2, abs=1e-9) and high == pytest.approx(2.5 / 2.2, abs=1e-9)
    assert wrong == 0
    assert stair.half_scale_pair([0.262, 0.2665], [128, 128], 0.264, 2.2e-3, 8)[2] == 1
    assert stair.half_scale_pair([0.262, 0.2665], [127, 127], 0.264, 2.2e-3, 8)[2] == 1
    assert stair.half_scale_pair([0.262, 0.2665], [128, 127], 0.264, 2.2e-3, 8)[2] == 2


def test_search_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        stair.read_search(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("search_diff_v = -0.004\n")
    with pytest.raises(MeasureError, match="expected"):
        stair.read_search(garbled)
    garbled.write_text("search_diff_v = -0.004 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        stair.read_search(garbled)
    good = tmp_path / "good.txt"
    good.write_text("search_diff_v = -4.0e-03 6.0e-03\n")
    assert stair.read_search(good) == (-0.004, 0.006)


def test_main_prints_the_pair_about_the_measured_transition(tmp_path, monkeypatch, capsys):
    # probes at 0.26 and 0.27 V with a transition at 0.264 V, the staircase, then the pair
    lsb = 2.2e-3
    inputs = [0.26, 0.27] + LEVELS + [0.264 - lsb, 0.264 + lsb]
    codes = [int(round(4 * (8 + value / lsb))) for value in inputs]
    waves = column_run(codes, inputs)
    names = ["time"] + list(waves.vectors)
    columns = [waves.time] + [waves.vectors[name] for name in names[1:]]
    np.savetxt(tmp_path / "column.dat", np.column_stack(columns)[::5], header=" ".join(names), comments="")
    (tmp_path / "msb_search.txt").write_text("search_diff_v = -0.004 0.006\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert stair.main(["fast", "--frame-us", "12", "--reset-v", "0.95", "--half-pair"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["msb_transition_mv"]) == pytest.approx(264, abs=0.1)
    assert float(figures["pair_low_lsb"]) == pytest.approx(-1, abs=0.05)
    assert float(figures["pair_high_lsb"]) == pytest.approx(1, abs=0.05)
    assert float(figures["reset_err_mv"]) == pytest.approx(0, abs=0.01)
