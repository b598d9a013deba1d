# ==============================================================================
# ramp_plot.py : waveform of the supply ramp at the fast corner
# ==============================================================================
"""VDD and the rail current over the first 2 us of the 100 ns supply ramp, on
the extracted core at fast_1p32V_125C."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import sweep  # noqa: E402

CONFIG  = "benches/sweeps.toml"
CORNER  = "fast_1p32V_125C"
FIGURES = ["idd_peak_ua", "idd_1us_na", "idd_2us_na"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", default="doc/ramp.png")
    parser.add_argument("--work", default="build/sweeps/ramp")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the last run's output and table again")
    arguments = parser.parse_args()

    text = sweep.simulate(CONFIG, ["ramp_wave"], [CORNER], arguments.work, jobs=arguments.jobs,
                          reuse=arguments.reuse)
    figures = sweep.complete(sweep.summaries(text, "ramp_wave", FIGURES), [CORNER])[(CORNER, None)]
    table = (sweep.run_folder(arguments.work, "ramp_wave", CORNER) / "ramp_wave.txt").read_text()
    columns = sweep.columns(table, "time")
    for name in ("v(vdd)", "i(vvdd)"):
        if name not in columns:
            raise sweep.SweepError(f"the table lacks {name}")

    time_us = [moment * 1e6 for moment in columns["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(time_us, columns["v(vdd)"])
    upper.set_ylabel("VDD (V)")
    upper.set_title(f"railclamp supply ramp, {CORNER}, extracted core")
    lower.plot(time_us, [current * 1e6 for current in columns["i(vvdd)"]])
    lower.axvline(1.1, color="grey", linestyle="--", linewidth=1)
    lower.set_yscale("log")
    lower.set_ylim(0.05, 100)
    lower.set_ylabel("rail current (uA)")
    lower.set_xlabel("time (us)")
    lower.text(1.15, 3, f"peak {figures['idd_peak_ua']:.4g} uA\n"
               f"{figures['idd_1us_na']:.4g} nA 1 us after the ramp", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.plot, dpi=100)
    print(figures)


if __name__ == "__main__":
    main()
