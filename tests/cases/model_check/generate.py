# Sign-off run logs for the model check tests
#
# Writes a spec folder under good/ beside this file, shaped like the one that
# signoff run leaves for signoff/doublet.toml. The figures are close to the
# model at n = 1.45 and 27 C. Run it again after changing it.

from pathlib import Path

FIGURES = {
    ("dc", "post.log"): {"gm_ratio": 0.6652, "vos_mv": 0.02, "range_1db_ratio": 2.2},
    ("dc", "run.log"): {"unit_slope_low": 1.418, "unit_slope": 1.4517, "unit_slope_high": 1.4939},
    ("sig", "post.log"): {"hd3_dbc": -83.1, "hd3_ref_10mv_dbc": -57.1, "hd3_dbl_50mv_dbc": -46.1},
    ("bias", "post.log"): {"gm_tracking_pct": 2.8, "gm_per_tail_us_ua": 17.71},
}


def write(folder, figures=FIGURES):
    for (bench, log), values in figures.items():
        path = Path(folder) / bench / "tt" / log
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {value}" for name, value in values.items()]
        if log == "run.log":
            lines = ["Note: a line of ngspice output", *lines, "Note: Simulation executed from .control section"]
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(Path(__file__).with_name("good"))
    print("wrote good/")
