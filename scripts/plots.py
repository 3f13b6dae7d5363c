"""PNG plots of the main curves from the typical-corner runs of `make typical`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


PREFERRED = ("tt", "tt_temp_27", "tt_sample_1")


def chosen_run(runs, bench, name):
    """The run at tt without mismatch at 27 C where there is one, else the first sample, else the newest."""
    found = list(Path(runs).glob(f"cosmatch*/spec/{bench}/tt*/{name}"))
    if not found:
        raise measure.MeasureError(f"no {name} of bench {bench} at tt under {runs}")

    def rank(path):
        folder = path.parent.name
        return PREFERRED.index(folder) if folder in PREFERRED else len(PREFERRED), -path.stat().st_mtime

    return min(found, key=rank)


def linearity_plot(runs, folder):
    path = chosen_run(runs, "linearity", "linearity.dat")
    _, (code, out, _) = measure.read_columns(path, 3)
    codes, out = measure.integer_codes(code, out)
    dnl, inl = measure.transfer_errors(out)
    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    axes[0].plot(codes, out, ".", markersize=2)
    axes[0].set_ylabel("OUT (V)")
    axes[1].plot(codes[1:], dnl)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes, inl)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    figure.suptitle(f"transfer, 2 us a code, extracted ladder, run {path.parent.name}")
    figure.tight_layout()
    figure.savefig(folder / "linearity_tt.png", dpi=80)


def step_plot(runs, folder):
    path = chosen_run(runs, "step", "step.dat")
    time, (out, clock, msb, _) = measure.read_columns(path, 4)
    edges = measure.update_edges(time, clock, msb, 0.5 * clock.max())
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5))
    for axis, edge in zip(axes, edges[:2]):
        inside = (time > edge - 2e-9) & (time < edge + 40e-9)
        final = np.interp(edge + 150e-9, time, out)
        axis.plot((time[inside] - edge) * 1e9, (out[inside] - final) * 1e3)
        axis.axhspan(-0.98, 0.98, color="0.85")
        axis.axvline(25, color="r", linestyle=":")
        axis.set_ylim(-5, 5)
        axis.set_xlabel("time from CLK edge (ns)")
        axis.set_ylabel("OUT - final (mV)")
    figure.suptitle(f"full-scale step up and down, extracted ladder, run {path.parent.name}")
    figure.tight_layout()
    figure.savefig(folder / "step_tt.png", dpi=80)


def bist_plot(runs, folder):
    path = chosen_run(runs, "bist", "bist.dat")
    time, (out, clock, enable, passed, failed, low, high) = measure.read_columns(path, 7)
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.plot(time * 1e6, out, label="OUT")
    axis.plot(time * 1e6, low, label="lower threshold")
    axis.plot(time * 1e6, high, label="upper threshold")
    axis.plot(time * 1e6, 0.2 + 0.1 * passed / passed.max(), label="BIST_PASS")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7)
    figure.suptitle(f"fault-free self-test, extracted ladder, run {path.parent.name}")
    figure.tight_layout()
    figure.savefig(folder / "bist_tt.png", dpi=80)


def main(runs, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for plot in (linearity_plot, step_plot, bist_plot):
        plot(runs, folder)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (measure.MeasureError, TypeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
