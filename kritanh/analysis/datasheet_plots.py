# Datasheet plots and layout picture

import math

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from . import bias

# Fixed salt and no date, so that an unchanged run redraws the same SVG
matplotlib.rcParams.update({
    "svg.hashsalt": "kritanh-datasheet",
    "svg.fonttype": "none",
    "font.size": 9,
    "axes.grid": True,
    "grid.alpha": 0.3,
})
METADATA = {"Date": None, "Creator": "kritanh.analysis.datasheet"}
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf"]
CELL_STYLES = {"dbl": ("-", "doublet"), "ref": ("--", "reference pair")}


def colours(corners):
    return {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, format="svg", metadata=METADATA)
    plt.close(figure)
    return name


def legend(axis, corners, colour):
    # corners by colour, cells by line style
    handles = [plt.Line2D([], [], color=colour[corner], label=corner) for corner in corners]
    handles += [plt.Line2D([], [], color="black", linestyle=style, label=label) for style, label in CELL_STYLES.values()]
    axis.legend(handles=handles, fontsize=7)


def draw_gm(inputs, folder, corners, colour):
    figure, (absolute, relative) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        data = inputs.gm[corner]
        millivolts = data["v"] * 1e3
        for cell, (style, _) in CELL_STYLES.items():
            gm = data[f"gm_{cell}"]
            absolute.plot(millivolts, gm * 1e6, style, color=colour[corner], linewidth=1)
            relative.plot(millivolts, gm / gm[data["zero"]], style, color=colour[corner], linewidth=1)
    relative.axhline(10 ** (-1 / 20), color="grey", linestyle=":", linewidth=1)
    absolute.set(xlabel="differential input (mV)", ylabel="Gm (uS)")
    relative.set(xlabel="differential input (mV)", ylabel="Gm / Gm(0)", ylim=(0, 1.1))
    legend(absolute, corners, colour)
    return save(figure, folder, "gm.svg")


def draw_signature(inputs, folder, corners, colour):
    figure, (distortion, compression) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        items = inputs.signature[corner]
        levels = [20 * math.log10(item.amplitude) for item in items]
        for cell, (style, _) in CELL_STYLES.items():
            hd3 = [max(item.hd3[cell], item.floor) for item in items]
            distortion.plot(levels, hd3, style, color=colour[corner], linewidth=1, marker=".", markersize=3)
            compression.plot(levels, [item.compression[cell] for item in items], style, color=colour[corner], linewidth=1)
    compression.axhline(-1, color="grey", linestyle=":", linewidth=1)
    distortion.set(xlabel="peak differential input (dBV)", ylabel="HD3 (dBc)")
    compression.set(xlabel="peak differential input (dBV)", ylabel="fundamental against Gm(0) x input (dB)")
    legend(distortion, corners, colour)
    return save(figure, folder, "signature.svg")


def draw_noise(inputs, folder, corners, colour):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in corners:
        for cell, (style, _) in CELL_STYLES.items():
            frequency, density = inputs.noise[corner][cell]
            axis.loglog(frequency, density * 1e9, style, color=colour[corner], linewidth=1)
    axis.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)")
    legend(axis, corners, colour)
    return save(figure, folder, "noise.svg")


def draw_bias(inputs, folder, corners, colour):
    figure, (absolute, relative) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        sweep = inputs.sweeps[corner]
        tails = np.array([point.tail for point in sweep.points]) * 1e6
        efficiency = np.array([point.gm / point.tail for point in sweep.points])
        nominal = efficiency[bias.RATIOS.index(1.0)]
        ratios = [point.ratio for point in sweep.points]
        absolute.plot(tails, efficiency, "-o", color=colour[corner], markersize=3, linewidth=1, label=corner)
        relative.plot(ratios, (efficiency / nominal - 1) * 100, "-o", color=colour[corner], markersize=3, linewidth=1)
    for limit in (-5, 5):
        relative.axhline(limit, color="grey", linestyle=":", linewidth=1)
    absolute.set(xlabel="tail current (uA)", ylabel="Gm per tail current (uS/uA)")
    relative.set(xlabel="tail against nominal", ylabel="departure from nominal (%)", xticks=bias.RATIOS)
    absolute.legend(fontsize=7)
    return save(figure, folder, "bias.svg")


def draw_drift(inputs, folder):
    figure, (gm, tail) = plt.subplots(1, 2, figsize=(9, 3.6))
    for table, style, label in (
        (inputs.drift_study, "-o", "with the resistor's coefficient"),
        (inputs.drift_signoff, "--s", "sign-off drift testbench"),
    ):
        gm.plot(table[:, 0], table[:, 1], style, markersize=3, linewidth=1, label=label)
        tail.plot(table[:, 0], table[:, 2], style, markersize=3, linewidth=1, label=label)
    gm.set(xlabel="temperature (C)", ylabel="Gm at tt (uS)")
    tail.set(xlabel="temperature (C)", ylabel="tail current (uA)")
    gm.legend(fontsize=7)
    return save(figure, folder, "drift.svg")


def render_layout(gds, properties, path, width):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(path), width, height, 0, 0, 0, db.DBox(), False)
    return path.name


def draw(inputs, folder, layout_width):
    corners = [corner.name for corner in inputs.config.corners]
    colour = colours(corners)
    return {
        "gm": draw_gm(inputs, folder, corners, colour),
        "signature": draw_signature(inputs, folder, corners, colour),
        "noise": draw_noise(inputs, folder, corners, colour),
        "bias": draw_bias(inputs, folder, corners, colour),
        "drift": draw_drift(inputs, folder),
        "layout": render_layout(inputs.gds, inputs.lyp, folder / "layout.png", layout_width),
    }
