#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channel import LOSS_FREQUENCY, loss_db, pulse_response, read_link, trapezoid  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"
TIME_STEP = 1e-12
SAMPLES = 16384


def main():
    ladder = read_link().ladder
    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)

    # S21
    frequency = np.geomspace(10e6, 20e9, 400)
    loss_axis.semilogx(frequency / 1e9, -loss_db(ladder.s21(frequency)), color="tab:blue")
    nyquist_loss = loss_db(ladder.s21([LOSS_FREQUENCY]))[0]
    loss_axis.plot(LOSS_FREQUENCY / 1e9, -nyquist_loss, "o", color="tab:red")
    loss_axis.annotate(f"{nyquist_loss:.2f} dB at 4 GHz", (LOSS_FREQUENCY / 1e9, -nyquist_loss),
                       xytext=(0.05, -2.6), fontsize=8, arrowprops=dict(arrowstyle="->", lw=0.8))
    loss_axis.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="Bump and trace, 50 ohm",
                  ylim=(-3.5, 0.2))
    loss_axis.grid(True, which="both", lw=0.3)

    # PULSE RESPONSE
    time = np.arange(SAMPLES) * TIME_STEP
    incident = trapezoid(time, 100e-12, 20e-12, 105e-12, 20e-12, 0.5)
    output = pulse_response(ladder.s21, incident, TIME_STEP)
    shown = time < 600e-12
    pulse_axis.plot(time[shown] * 1e12, incident[shown], color="gray", lw=0.8, label="incident")
    pulse_axis.plot(time[shown] * 1e12, output[shown], color="tab:blue", label="through ladder")
    pulse_axis.set(xlabel="time (ps)", ylabel="wave (V)", title="125 ps pulse")
    pulse_axis.legend(fontsize=7)
    pulse_axis.grid(True, lw=0.3)

    for axis in (loss_axis, pulse_axis):
        axis.title.set_fontsize(9)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_fontsize(8)
        axis.yaxis.label.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
