import statistics

import numpy as np

import pytest

from noovar import tuning


def bowed_curve(bow, points=23):
    vtunes = [0.40 + 0.02 * k for k in range(points)]
    codes = []
    for v in vtunes:
        x = (v - 0.46) / 0.24
        codes.append(2 + 11 * x + 4 * bow * 11 * x * (1 - x))
    return vtunes, codes


@pytest.mark.parametrize("bow", [0.02, -0.02, 0.05, -0.05])
def test_quadratic_gives_its_bow(bow):
    vtunes, codes = bowed_curve(bow)
    assert tuning.nonlinearity_pct(vtunes, codes) == pytest.approx(abs(bow) * 100, rel=0.02)


def test_straight_line_is_zero():
    vtunes, codes = bowed_curve(0.0)
    assert tuning.nonlinearity_pct(vtunes, codes) == pytest.approx(0.0, abs=1e-9)


def test_order_of_points_does_not_matter():
    vtunes, codes = bowed_curve(0.03)
    assert tuning.nonlinearity_pct(vtunes[::-1], codes[::-1]) == pytest.approx(3.0, rel=0.02)


def test_sweep_short_of_code_13_fails():
    vtunes, codes = bowed_curve(0.0, points=10)
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes)


def test_falling_or_nan_curve_fails():
    vtunes, codes = bowed_curve(0.0)
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes[::-1])
    codes[5] = float("nan")
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes)


def test_too_few_points_fail():
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct([0.5, 0.7], [2, 13])


def ring_phases(path, rise_delays, fall_delays=None, laps=8, step=2e-12):
    """A file of 15 square phases from one edge that passes from stage to stage, each stage rising after its rise
    delay and falling after its fall delay."""
    fall_delays = fall_delays or rise_delays
    transitions = [[] for _ in range(15)]
    time, level = 0.0, [0] * 15
    for lap in range(laps):
        for k in range(15):
            level[k] = 1 - level[k]
            time += rise_delays[k] if level[k] else fall_delays[k]
            transitions[k].append((time, level[k]))
    rows = []
    for n in range(int(time / step)):
        row = [n * step]
        for k in range(15):
            state = 0
            for moment, value in transitions[k]:
                if moment <= n * step:
                    state = value
            row.append(1.2 * state)
        rows.append(" ".join(f"{value:.6g}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_stage_spread_of_known_delays(tmp_path):
    delays = [300e-12] * 15
    delays[4], delays[9] = 330e-12, 270e-12
    ring_phases(tmp_path / "ring.txt", delays)
    expected = statistics.stdev(delays) / statistics.mean(delays)
    assert tuning.stage_spread(tmp_path / "ring.txt", 0, 0.6) == pytest.approx(expected, rel=0.05)


def test_unequal_rise_and_fall_give_no_spread(tmp_path):
    ring_phases(tmp_path / "ring.txt", [250e-12] * 15, [350e-12] * 15, laps=5)
    assert tuning.stage_spread(tmp_path / "ring.txt", 1.0, 0.6) == pytest.approx(0, abs=1e-3)
    assert tuning.stage_spread(tmp_path / "ring.txt", 2.7, 0.6) == pytest.approx(0, abs=1e-3)


def test_stalled_ring_has_no_spread(tmp_path):
    (tmp_path / "ring.txt").write_text("\n".join(" ".join(["%g" % (n * 1e-11)] + ["0.0"] * 15) for n in range(100)))
    with pytest.raises(tuning.TuningError):
        tuning.stage_spread(tmp_path / "ring.txt", 0, 0.6)


def test_stage_delays_name_the_slow_stage(tmp_path):
    delays = [300e-12] * 15
    delays[4], delays[9] = 360e-12, 250e-12
    ring_phases(tmp_path / "ring.txt", delays)
    found = tuning.stage_delays(tmp_path / "ring.txt", 0, 0.6)
    assert int(np.argmax(found)) == 4 and int(np.argmin(found)) == 9
    assert found[4] == pytest.approx(360e-12, rel=0.05)
