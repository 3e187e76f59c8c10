import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import tone_post  # noqa: E402
import tone_records  # noqa: E402

from test_ota1_branches import figures_with_branches  # noqa: E402


def test_model_record_at_a_transistor_phase_is_the_noiseless_record_of_that_phase():
    figures = figures_with_branches()
    records = tone_records.model_records(figures, 512, records=4, noise=False)
    same = tone_records.same_phase_figures(figures, 512, [180.0, 90.0])
    assert list(same) == [180.0, 90.0]
    for phase, index in ((180.0, 2), (90.0, 1)):
        assert same[phase] == pytest.approx(tone_post.tone_figures(records[index]))


def test_averages_in_power_over_the_records():
    # noise at -60, -60 and -63 dB of the signal averages to -60.79 dB, against the model's -62
    result = tone_records.averages([60.0, 60.0, 63.0], [62.0, 62.0], [-80.0, -70.0, -80.0])
    assert result["noise_over_model_db"] == pytest.approx(10 * np.log10((2e-6 + 10 ** -6.3) / 3) + 62.0)
    assert result["noise_over_model_db"] == pytest.approx(1.21, abs=0.01)
    # -70 dBc among two at -80 dBc averages to about -74.0 dBc, not to the -76.7 of the dB figures
    assert result["hd3_mean_dbc"] == pytest.approx(10 * np.log10((1e-7 + 2e-8) / 3))
    assert result["hd3_mean_dbc"] == pytest.approx(-73.98, abs=0.01)


def test_averages_in_either_order_and_of_a_quieter_model():
    one = tone_records.averages([58.0, 64.0], [60.0], [-66.0, -90.0])
    other = tone_records.averages([64.0, 58.0], [60.0], [-90.0, -66.0])
    assert one == pytest.approx(other)
    # transistors noisier than the model read positive
    assert tone_records.averages([57.0], [60.0], [-80.0])["noise_over_model_db"] == pytest.approx(3.0)
    assert tone_records.averages([63.0], [60.0], [-80.0])["noise_over_model_db"] == pytest.approx(-3.0)


def test_averages_of_no_record_or_a_garbled_one_fail():
    with pytest.raises(tone_records.BenchError):
        tone_records.averages([], [60.0], [-80.0])
    with pytest.raises(tone_records.BenchError):
        tone_records.averages([60.0], [60.0], [float("nan")])
