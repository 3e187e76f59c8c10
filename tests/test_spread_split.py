import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spread_split  # noqa: E402

WIDTH_NS = 4.8


def printed(charges, widths, rf=(1.0, 1.0, 1.0, 1.0), tails=(0.148, 0.148, 0.148, 0.148)):
    charges = np.array(charges)
    conductances = 1 / np.array(rf)
    lines = [f"charge{path} = {value:.9g}" for path, value in enumerate(charges)]
    lines += [f"tail{path} = {value:.9g}" for path, value in enumerate(tails)]
    lines += [f"width{path}_ns = {value:.9g}" for path, value in enumerate(widths)]
    lines += [f"rf{path} = {value:.9g}" for path, value in enumerate(rf)]
    lines += [f"path_spread_pct = {spread_split.rms(100 * (charges * conductances / np.mean(charges * conductances) - 1)):.9g}",
              f"path_spread_charge_pct = {spread_split.rms(100 * (charges / charges.mean() - 1)):.9g}",
              f"path_spread_rf_pct = {spread_split.rms(100 * (conductances / conductances.mean() - 1)):.9g}"]
    return "\n".join(lines) + "\n"


def folder(tmp_path, logs):
    for number, text in logs.items():
        run = tmp_path / "spec" / "model" / f"tt_1v80_27c_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return tmp_path


def widened(path, extra_ps, mean=0.96):
    """Charges and widths of paths whose only difference is path's wider window."""
    widths = [WIDTH_NS] * 4
    widths[path] += extra_ps * 1e-3
    charges = [mean + (width - WIDTH_NS) / 5.0 for width in widths]
    return charges, widths


@pytest.mark.parametrize("path", [0, 3])
def test_a_wider_window_is_all_width(path):
    parts = spread_split.split(spread_split.figures_from(printed(*widened(path, 5.0))))
    assert parts["charge"] == pytest.approx(parts["width"], rel=1e-4)
    assert parts["rest"] < 1e-5
    # 5 ps of one path's four over 5 ns, rms about the mean
    assert parts["width"] == pytest.approx(100 * 5e-3 / 5.0 / 0.96 * np.sqrt(3) / 4, rel=1e-3)
    assert parts["worst_width_ps"] == pytest.approx(5.0, rel=1e-3)


def test_a_charge_at_equal_widths_is_all_rest():
    charges = [0.96, 0.96, 0.962, 0.96]
    parts = spread_split.split(spread_split.figures_from(printed(charges, [WIDTH_NS] * 4)))
    assert parts["width"] == 0
    assert parts["rest"] == pytest.approx(parts["charge"], rel=1e-6)
    assert parts["tail"] == 0


@pytest.mark.parametrize("path", [1, 2])
def test_a_longer_tail_is_its_share_of_the_mean_charge(path):
    tails = [0.148] * 4
    tails[path] += 0.002
    charges = [0.96] * 4
    charges[path] += 0.002
    parts = spread_split.split(spread_split.figures_from(printed(charges, [WIDTH_NS] * 4, tails=tails)))
    assert parts["tail"] == pytest.approx(parts["rest"], rel=1e-6)
    assert parts["tail"] == pytest.approx(100 * 0.002 / 0.9605 * np.sqrt(3) / 4, rel=1e-3)


def test_a_narrow_window_that_delivers_more_leaves_twice_the_rest():
    # path 1 is 5 ps shorter but delivers as much more as a 5 ps wider window would
    widths = [WIDTH_NS, WIDTH_NS - 5e-3, WIDTH_NS, WIDTH_NS]
    charges = [0.96, 0.96 + 5e-3 / 5.0, 0.96, 0.96]
    parts = spread_split.split(spread_split.figures_from(printed(charges, widths)))
    assert parts["rest"] == pytest.approx(2 * parts["width"], rel=1e-3)
    assert parts["cross"] < 0


def test_rf_part_is_passed_through():
    parts = spread_split.split(spread_split.figures_from(printed([0.96] * 4, [WIDTH_NS] * 4, rf=[1.0, 1.002, 1.0, 1.0])))
    assert parts["rf"] == pytest.approx(100 * 0.002 * np.sqrt(3) / 4, rel=2e-2)
    assert parts["charge"] == 0


def test_samples_in_order_with_rms(tmp_path):
    logs = {2: printed(*widened(1, 4.0)), 10: printed(*widened(2, 8.0)), 1: printed(*widened(0, 2.0))}
    results = spread_split.samples(folder(tmp_path, logs))
    assert list(results) == [1, 2, 10]
    assert results[10]["width"] == pytest.approx(2 * results[2]["width"], rel=1e-3)
    text = spread_split.report(results)
    assert text.splitlines()[-1].startswith("   rms")


def test_a_charge_that_disagrees_with_the_printed_part_fails(tmp_path):
    text = printed(*widened(0, 5.0)).replace("charge3 = 0.96", "charge3 = 0.97")
    with pytest.raises(spread_split.SplitError):
        spread_split.split(spread_split.figures_from(text))


def test_garbled_log_fails(tmp_path):
    logs = {1: (ROOT / "tests" / "cases" / "spread_split_garbled.log").read_text()}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spread_split.py"), str(folder(tmp_path, logs))],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "spread_split:" in result.stderr


def test_missing_log_and_empty_folder_fail(tmp_path):
    (tmp_path / "spec" / "model" / "tt_1v80_27c_sample_1").mkdir(parents=True)
    with pytest.raises(spread_split.SplitError, match="missing"):
        spread_split.samples(tmp_path)
    with pytest.raises(spread_split.SplitError, match="no model bench sample"):
        spread_split.samples(tmp_path / "spec")
