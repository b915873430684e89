"""Plots for the datasheet from a signoff run: python3 -m zanvik.datasheet RUN_FOLDER OUT_FOLDER.

RUN_FOLDER is the spec folder of a run (build/signoff/zanvik/spec or a signoff sim's).
"""
import sys
from pathlib import Path

import numpy as np

from .bench_sine import RECORD, SAMPLE_RATE, TONE, WARM_UP


def read_list(text, label):
    for line in text.splitlines():
        if line.startswith(label + ":"):
            return np.array([float(word) for word in line.split(":", 1)[1].split()])
    raise ValueError(f"no '{label}:' line")


def sine_plot(post_log, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    text = Path(post_log).read_text()
    codes, fitted = read_list(text, "codes"), read_list(text, "fitted")
    times = (np.arange(RECORD) + WARM_UP) / SAMPLE_RATE * 1e9 + 10.0
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=[3, 1])
    upper.plot(times, codes, "o", label="codes")
    upper.plot(times, fitted, "x", label="fitted sine")
    upper.set_ylabel("code")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.stem(times, codes - fitted)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sampling instant (ns)")
    lower.axhline(2, color="grey", linewidth=0.5)
    lower.axhline(-2, color="grey", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    post = run / "sine" / "tt" / "post.log"
    sine_plot(post, out / "sine_tt.png",
              f"16 codes of a -0.5 dBFS {TONE / 1e6:.4g} MHz tone at tt, transistors and cosim register")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
