import argparse
import json
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hunter_quad import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("hq_latch", "hq_coupler", "hq_buffer", "hq_capbank", "hq_rangebank",
         "hq_varactor", "hq_vco_core", "hq_bias")
LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def save(figure, path, source):
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


# TUNING CURVES

def tuning(model_runs, out, source):
    from hunter_quad import model

    parameters = {corner: json.loads((model_runs / corner / "model.json").read_text())
                  for corner in CORNERS}
    codes = np.arange(16)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for range_, colour in ((0, "tab:blue"), (1, "tab:red")):
        for vctrl, style in ((0.3, ":"), (0.9, "-"), (1.5, "--")):
            ghz = [model.frequency_hz(parameters["tt"], range_, code, vctrl) / 1e9 for code in codes]
            axis.plot(codes, ghz, style, color=colour, marker="o" if vctrl == 0.9 else None,
                      markersize=3, label=f"range {range_}, vctrl {vctrl} V (tt)")
        spread = np.array([[model.frequency_hz(parameters[corner], range_, code, 0.9) / 1e9
                            for code in codes] for corner in CORNERS])
        axis.fill_between(codes, spread.min(axis=0), spread.max(axis=0), color=colour, alpha=0.15,
                          label=f"range {range_}, vctrl 0.9 V, ss_cold to ff_hot")
    for centre in (2.1, 2.5):
        axis.axhline(centre, color="0.5", linewidth=0.6)
    axis.set_xlabel("bank code")
    axis.set_ylabel("VCO frequency (GHz)")
    axis.set_title("Tuning curves, model")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    save(figure, out / "tuning.png", source)


# PHASE NOISE ESTIMATE

def phase_noise(model_runs, out, source):
    from hunter_quad import model

    parameters = json.loads((model_runs / "tt" / "model.json").read_text())
    offsets = np.logspace(4, 8, 81)
    dbc = [model.phase_noise_dbc(parameters, offset) for offset in offsets]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.semilogx(offsets, dbc, color="tab:blue")
    axis.plot([1e6], [model.phase_noise_dbc(parameters, 1e6)], "o", color="tab:blue")
    axis.axhline(-110, color="tab:red", linewidth=0.8, label="limit at 1 MHz, -110 dBc/Hz")
    axis.axhline(-116, color="tab:red", linewidth=0.8, linestyle="--", label="stretch, -116 dBc/Hz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Phase noise estimate at the 1.25 GHz output (Leeson, from .noise and tank Q, tt)")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out / "phase_noise.png", source)


# OUTPUT PHASES

def phases(top_run, out, source):
    time, signals = measure.read_wrdata(top_run / "top.txt")
    names = ("out0", "out90", "out180", "out270")
    end = time[-1]
    window = time >= end - 2.5e-9
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for value, name in zip(signals[1:5], names):
        axis.plot((time[window] - (end - 2.5e-9)) * 1e9, value[window] * 1e3, label=name, linewidth=1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title("The four output phases, whole circuit, range 1, tt")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    save(figure, out / "phases.png", source)


# I/Q ERROR HISTOGRAM

def iq_histogram(mismatch_runs, out, source):
    errors = {}
    for post in sorted(mismatch_runs.glob("tt_fin_*_sample_*/post.log")):
        fin = float(re.search(r"fin_([0-9.e+]+)_sample", post.parent.name).group(1))
        match = re.search(r"^error_deg = (\S+)$", post.read_text(), re.MULTILINE)
        if not match:
            raise ValueError(f"{post}: no error_deg")
        errors.setdefault(fin, []).append(float(match.group(1)))
    if not errors:
        raise ValueError(f"{mismatch_runs}: no samples")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    bins = np.linspace(-1.5, 1.5, 31)
    for fin, values in sorted(errors.items()):
        values = np.array(values)
        axis.hist(values, bins=bins, alpha=0.55,
                  label=f"{fin / 1e9:.1f} GHz in, {values.size} samples, "
                        f"mean {values.mean():+.3f}, sigma {values.std(ddof=1):.3f} deg")
    axis.set_xlabel("I/Q error, Q minus I minus 90 (deg)")
    axis.set_ylabel("samples")
    axis.set_title("Untrimmed I/Q error over mismatch, tt")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out / "iq_histogram.png", source)


# DRAWN CELLS

def cells(layout_dir, out, source):
    import klayout.lay as lay

    for cell in CELLS:
        view = lay.LayoutView()
        view.load_layout(str(layout_dir / f"{cell}.gds"))
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        path = out / f"cell_{cell}.png"
        view.save_image(str(path), 600, 600)
        print(f"{path} ({path.stat().st_size // 1024} kB) {source}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, help="folder with the tt, ss_cold and ff_hot model runs")
    parser.add_argument("--top", type=Path, help="a top bench run folder at tt, range 1")
    parser.add_argument("--mismatch", type=Path, help="the iq bench's folder of mismatch samples")
    parser.add_argument("--layout", type=Path, help="folder of the drawn cells' GDS")
    for name in ("model", "top", "mismatch", "layout"):
        parser.add_argument(f"--{name}-run", default="", help="the run, printed on its plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()

    if arguments.model:
        tuning(arguments.model, arguments.out, arguments.model_run)
        phase_noise(arguments.model, arguments.out, arguments.model_run)
    if arguments.top:
        phases(arguments.top, arguments.out, arguments.top_run)
    if arguments.mismatch:
        iq_histogram(arguments.mismatch, arguments.out, arguments.mismatch_run)
    if arguments.layout:
        cells(arguments.layout, arguments.out, arguments.layout_run)


if __name__ == "__main__":
    main()
