import math
import pathlib

import numpy as np
import pytest

from vintar import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("shape", [1, 2, 3, 4])
def test_levels_give_the_bench_rms_exactly(shape):
    vrms = stimulus.WAVE_BENCH[shape]
    wave = stimulus.shape_wave(shape, vrms, stimulus.WAVE_FIN)
    assert wave.rms() == pytest.approx(vrms, rel=1e-12)
    assert stimulus.quad_mean_square(wave) == pytest.approx(vrms ** 2, rel=1e-8)
    assert wave.mean() == pytest.approx(0.0, abs=1e-12)


def test_square_edges_follow_the_closed_form():
    fin, edge = 500e3, 10e-9
    wave = stimulus.square(0.5, fin)
    amplitude = wave.values[1]
    assert 0.5 == pytest.approx(amplitude * math.sqrt(1 - 4 * edge * fin / 3), rel=1e-12)
    assert amplitude > 0.5


def test_triangle_and_crest_factor():
    assert stimulus.triangle(0.5, 500e3).values[1] == pytest.approx(0.5 * math.sqrt(3))
    wave = stimulus.crest3(0.25, 500e3)
    assert wave.values.max() / wave.rms() == pytest.approx(3.0, rel=0.02)
    assert wave.values[0] == pytest.approx(-wave.values[1] / 9, rel=1e-12)
    t = np.linspace(0, 2e-6, 200001)
    high = wave(t) > (wave.values[0] + wave.values[1]) / 2
    assert high.mean() == pytest.approx(0.1, abs=1e-4)


def test_crest_train_below_is_the_train_negated():
    above = stimulus.crest3(0.25, 500e3)
    below = stimulus.shape_wave(4, 0.25, 500e3)
    t = np.linspace(0, 2e-6, 20001)
    assert below(t) == pytest.approx(-above(t), abs=1e-15)
    assert below.values.min() == pytest.approx(-0.757042408, rel=1e-8)
    assert below.values[0] > 0


def test_unknown_shape_fails():
    with pytest.raises(ValueError):
        stimulus.shape_wave(5, 0.5, 500e3)
    with pytest.raises(ValueError):
        stimulus.shape_wave(0, 0.5, 500e3)


def test_committed_include_is_current():
    committed = (ROOT / "benches" / "stimulus.inc").read_text()
    assert committed == stimulus.include_text()


def test_pwl_repeats_periods_on_an_offset():
    wave = stimulus.triangle(0.5, 1e6)
    pairs = wave.pwl(2, offset=1.65)
    assert pairs[0] == (0.0, pytest.approx(1.65 - 0.5 * math.sqrt(3)))
    assert pairs[-1][0] == pytest.approx(2e-6)
    assert len(pairs) == 5


def test_wakeup_deck_uses_the_post_script_constants():
    deck = (ROOT / "benches" / "wakeup.sp").read_text()
    assert ".param fin=500k arms=0.3" in deck
    assert stimulus.WAKE_FIN == 500e3 and stimulus.WAKE_ARMS == 0.3
