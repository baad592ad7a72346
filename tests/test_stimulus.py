import pytest

from script import load_script


def load():
    return load_script("stimulus", "benches/stimulus.py")


def test_committed_stimulus_is_what_the_generator_writes():
    assert load().main(["--check"]) == 0


def test_staircase_visits_dark_and_bright_in_turn():
    stimulus = load()
    steps = [round(level / (0.5 / 7)) for level in stimulus.LEVELS_V]
    assert steps == [0, 7, 1, 6, 2, 5, 3, 4]


def test_fast_plan_probes_first_and_ends_with_a_pair_after_idle():
    stimulus = load()
    plan = stimulus.fast_plan()
    gaps = [later - earlier for earlier, later in zip(plan.starts, plan.starts[1:])]
    assert gaps[-2] >= 20e-6 and gaps[-1] >= 20e-6
    assert plan.levels[:2] == [None, None] and plan.levels[-2:] == [None, None]
    assert plan.levels[2:-2] == stimulus.LEVELS_V
    assert plan.probes == 2


def test_first_conversion_after_the_reset_level_search():
    stimulus = load()
    for plan in (stimulus.std_plan(), stimulus.fast_plan(), stimulus.idle_plan()):
        assert max(stimulus.GATE_SEARCH_S) + 0.2e-6 < plan.starts[0]


def test_signal_gate_steps_after_phi_r_opens():
    stimulus = load()
    for plan in (stimulus.std_plan(), stimulus.fast_plan()):
        text = stimulus.render(plan)
        assert "vgreset pix_gr 0 dc 2.316" in text
        index = plan.levels.index(stimulus.LEVELS_V[1])
        step = plan.starts[index] + plan.reset_half * plan.half + 0.2 * plan.half
        signal = -stimulus.LEVELS_V[1] / stimulus.FOLLOWER_GAIN
        assert f"{step * 1e9:.3f}n 0 {(step + 5e-9) * 1e9:.3f}n {signal:.5g}" in text


def test_pair_window_covers_the_probes_and_the_pair_only():
    stimulus = load()
    plan = stimulus.fast_plan()
    text = stimulus.render(plan)
    window = next(line for line in text.splitlines() if line.startswith("vwindow "))
    rises = window.count(" 1 ") // 2
    assert rises == 4
    assert "bpair pix_gs pix_gw v = v(window) * v(pair_step)" in text
    assert "bpair" not in stimulus.render(stimulus.std_plan())


def test_clock_stops_only_inside_the_fast_idles_on_a_low_half_cycle():
    stimulus = load()
    plan = stimulus.fast_plan()
    stops = plan.clock_stops()
    assert len(stops) == 2
    period = 2 * plan.half
    for (stop, restart), (earlier, later) in zip(stops, [(plan.starts[-3], plan.starts[-2]), (plan.starts[-2], plan.starts[-1])]):
        # after the conversion's frame, and well before the next start
        assert earlier + plan.frame + 0.9e-6 < stop < restart < later - 1.9e-6
        # in the low half of a period: the clock is high for the first half of each period
        for when in (stop, restart):
            phase = when / period - int(when / period)
            assert 0.6 < phase < 0.9
    text = stimulus.render(plan)
    assert f"{stops[0][0] * 1e9:.3f}n {{vdd}} {(stops[0][0] + stimulus.EDGE) * 1e9:.3f}n 0" in text
    for other in (stimulus.std_plan(), stimulus.idle_plan()):
        assert other.clock_stops() == []
        assert "vclkrun clk_run_s 0 {vdd}" in stimulus.render(other)


def clock_edges(text):
    """Times (s) of the clock source's PWL points, from a rendered stimulus."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("vclk "))
    words = []
    for line in lines[start:]:
        if line is not lines[start] and not line.startswith("+"):
            break
        words += line.replace("vclk clk_s 0 pwl(", "").lstrip("+").replace(")", "").split()
    return [float(word[:-1]) * 1e-9 for word in words[0::2]], words[1::2]


def test_fast_clock_source_has_the_pulse_edges_outside_the_stops_and_none_inside():
    stimulus = load()
    plan = stimulus.fast_plan()
    times, values = clock_edges(stimulus.render(plan))
    assert times == sorted(times)
    stops = plan.clock_stops()
    period = 2 * plan.half
    # the top of every period's rise where the gate lets the clock through, none between a stop and
    # its restart
    rises = [when for when, value in zip(times, values) if value == "{vdd}"][0::2]
    expected = [index * period + stimulus.EDGE for index in range(int(plan.end / period) + 1)
                if not any(stop < index * period + plan.half + stimulus.EDGE and index * period < restart for stop, restart in stops)
                and index * period < plan.end]
    assert rises == [pytest.approx(when, abs=1e-12) for when in expected]
    for stop, restart in stops:
        assert not [when for when in times if stop < when < restart]
        # the last pulse before a stop and the first after its restart are whole, with 0.5 ns edges
        before = [when for when in times if when < stop][-4:]
        assert [round((when - before[0]) * 1e9, 3) for when in before] == [0, 0.5, 50, 50.5]
    # the standard staircase and the idle bench keep the pulse source
    for other in (stimulus.std_plan(), stimulus.idle_plan()):
        assert "vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})" in stimulus.render(other)
