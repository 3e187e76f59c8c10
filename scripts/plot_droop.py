"""Rail and decimated word around the droop step, from a droop bench run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import droop
import droop_post
from wrdata import read_wrdata

TOLERANCE_MV = 10.0


def settled_word(found, step_at, step_rail, tolerance_mv=TOLERANCE_MV):
    """Time of the first word after the step from which every word stays within tolerance_mv of step_rail."""
    after = [(time, value) for time, value, _, _ in found if time > step_at]
    errors = [1e3 * (droop_post.OFFSET + droop_post.FULL_SCALE * value / droop_post.BOX ** 3 - step_rail)
              for _, value in after]
    return droop.settled_from([time for time, _ in after], errors, tolerance_mv)


def main(run_folder, output):
    columns = read_wrdata(os.path.join(run_folder, "words.txt"), droop_post.column_names(4))
    found = droop_post.words(columns, start=0.0)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(columns["time"] * 1e6, columns["vrail"], color="tab:gray", label="vrail pin")
    axes.step([time * 1e6 for time, _, _, _ in found],
              [droop_post.OFFSET + droop_post.FULL_SCALE * value / droop_post.BOX ** 3 for _, value, _, _ in found],
              where="post", color="tab:blue", label="word, 1.30 V + word/4096 V")
    step_at = droop_post.step_time(run_folder)
    settled = settled_word(found, step_at, float(columns["vrail"][-1]))
    axes.axvline(settled * 1e6, color="tab:green", linestyle="--",
                 label=f"within 10 mV from {1e9 * (settled - step_at):.0f} ns after the step")
    axes.axvline((step_at + droop_post.SETTLE) * 1e6, color="tab:red", linestyle=":", label="error counted from here")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {len(found)} words")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_droop.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
