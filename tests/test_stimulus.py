import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_stimulus_is_what_the_generator_writes():
    assert load().main(["--check"]) == 0


def test_staircase_visits_dark_and_bright_in_turn():
    stimulus = load()
    steps = [round(level / (0.5 / 7)) for level in stimulus.LEVELS_V]
    assert steps == [0, 7, 1, 6, 2, 5, 3, 4]


def test_fast_plan_ends_with_two_conversions_after_idle_about_half_scale():
    stimulus = load()
    plan = stimulus.fast_plan()
    gaps = [later - earlier for earlier, later in zip(plan.starts, plan.starts[1:])]
    assert gaps[-2] >= 20e-6 and gaps[-1] >= 20e-6
    low, high = plan.levels[-2:]
    assert abs((high - low) - stimulus.FAST_LSB_V * 2) < 1e-12
    assert low < stimulus.FAST_HALF_V < high


def test_signal_gate_steps_after_phi_r_opens():
    stimulus = load()
    for plan in (stimulus.std_plan(), stimulus.fast_plan()):
        text = stimulus.render(plan)
        assert "vgate pix_gs 0 pwl(" in text
        first_start = plan.starts[0]
        step = first_start + plan.reset_half * plan.half + 0.2 * plan.half
        assert f"{step * 1e9:.3f}n" in text
