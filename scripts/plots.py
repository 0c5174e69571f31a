"""Datasheet plots from a sign-off run's bench folders (generated PNGs in doc/plots).

Usage: python3 scripts/plots.py RUN_FOLDER [OUT_FOLDER], where RUN_FOLDER holds the benches'
corner folders, e.g. build/signoff/column/spec.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

try:
    from . import waveform
except ImportError:
    import waveform


def conversion(run, out):
    table = waveform.read_table(run / "column_x8/tt/column_x8.txt")
    time = table["time"] * 1e6
    inside = (time > 0.25) & (time < 3.9)
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time[inside], table["pix"][inside], label="PIX")
    axes[0].set_ylabel("pixel (V)")
    axes[1].plot(time[inside], table["ramp"][inside], color="tab:orange")
    axes[1].set_ylabel("RAMP (V)")
    axes[2].plot(time[inside], table["cmp"][inside], color="tab:green", label="CMP")
    axes[2].plot(time[inside], table["ramp_rst"][inside] * 0.5, color="tab:gray", label="RAMP_RST (scaled)")
    axes[2].set_ylabel("logic (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[0].set_title("First x8 conversion at tt (schematic): 1.2 V reset, 0.78 V step")
    figure.tight_layout()
    figure.savefig(out / "column_x8_conversion.png", dpi=90)
    plt.close(figure)


def noise(run, out):
    for corner in ("ff_hot", "tt"):
        folder = run / "noise" / corner
        if (folder / "cmp_noise.txt").is_file():
            break
    comparator = waveform.read_table(folder / "cmp_noise.txt")
    ramp = waveform.read_table(folder / "ramp_noise.txt")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    frequency = comparator["frequency"]
    axes[0].loglog(frequency, comparator["onoise"] / comparator["gain"] * 1e9)
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("pixel-referred (nV/rtHz)")
    axes[0].set_title("comparator, one decision", fontsize=9)
    axes[1].loglog(ramp["frequency"], ramp["inoise"] * 1e12, color="tab:orange")
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].set_ylabel("output current (pA/rtHz)")
    axes[1].set_title("ramp source", fontsize=9)
    figure.suptitle(f".noise spectra at {corner} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "noise_spectra.png", dpi=90)
    plt.close(figure)


def wakeup(run, out):
    table = waveform.read_table(run / "wakeup/ss_cold/wakeup.txt")
    time = table["time"] * 1e6
    inside = (time > 5.0) & (time < 7.5)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    axes[0].plot(time[inside], table["a_ramp"][inside], label="woken column")
    axes[0].plot(time[inside], table["b_ramp"][inside], "--", label="always awake")
    axes[0].set_ylabel("RAMP (V)")
    axes[0].legend(fontsize=8)
    axes[1].plot(time[inside], table["a_sleep"][inside], color="tab:gray", label="SLEEP")
    axes[1].plot(time[inside], table["a_cmp"][inside], color="tab:green", label="CMP")
    axes[1].set_ylabel("logic (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    axes[0].set_title("Wake-up at ss_cold (schematic)")
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[0])
    out = Path(argv[1]) if len(argv) > 1 else Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (conversion, noise, wakeup):
            plot(run, out)
    except (waveform.WaveformError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
