"""Rail and decimated word around the droop step, from a droop bench run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import droop_post
from wrdata import read_wrdata


def main(run_folder, output):
    columns = read_wrdata(os.path.join(run_folder, "words.txt"), droop_post.COLUMNS)
    found = droop_post.words(columns, start=0.0)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(columns["time"] * 1e6, columns["vrail"], color="tab:gray", label="vrail pin")
    axes.step([time * 1e6 for time, _, _, _ in found],
              [droop_post.OFFSET + droop_post.FULL_SCALE * value / 4096 for _, value, _, _ in found],
              where="post", color="tab:blue", label="word, 1.30 V + word/4096 V")
    measured_from = droop_post.step_time(run_folder) + droop_post.SETTLE
    axes.axvline(measured_from * 1e6, color="tab:red", linestyle=":", label="error counted from here")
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
