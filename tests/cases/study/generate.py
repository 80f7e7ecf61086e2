# Sign-off run logs for the tutorial study tests
#
# Writes a run folder under good/ beside this file, shaped like the one that
# signoff run leaves for signoff/doublet.toml, and one under long/ like that of
# make long, with only the lines the study reads. The figures are those of the
# whole run at commit 0701d7e and, for HD3 at -50 dBV, of the long run at commit
# 49b67a4, rounded. Run it again after changing it.

from pathlib import Path

CORNERS = {
    "tt": {"hd3_dbl_m50dbv_dbc": -103.93, "hd3_ref_m50dbv_dbc": -77.08, "slopes": (1.418, 1.4517, 1.4939), "gm_ratio": 0.6652, "noise_excess_db": 2.487,
           "p1db_dbv": -19.39, "p1db_ref_dbv": -25.33, "hd3_dbc": -83.17, "hd3_ref_10mv_dbc": -57.11},
    "ss_hot": {"hd3_dbl_m50dbv_dbc": -110.43, "hd3_ref_m50dbv_dbc": -81.78, "slopes": (1.4072, 1.4379, 1.4738), "gm_ratio": 0.6653, "noise_excess_db": 2.361,
               "p1db_dbv": -17.01, "p1db_ref_dbv": -22.97, "hd3_dbc": -89.86, "hd3_ref_10mv_dbc": -61.80},
    "ss_cold": {"hd3_dbl_m50dbv_dbc": -98.43, "hd3_ref_m50dbv_dbc": -72.77, "slopes": (1.4375, 1.4776, 1.5301), "gm_ratio": 0.6653, "noise_excess_db": 2.799,
                "p1db_dbv": -21.53, "p1db_ref_dbv": -27.54, "hd3_dbc": -77.40, "hd3_ref_10mv_dbc": -52.82},
    "ff_cold": {"hd3_dbl_m50dbv_dbc": -97.16, "hd3_ref_m50dbv_dbc": -73.41, "slopes": (1.4517, 1.4968, 1.5553), "gm_ratio": 0.6653, "noise_excess_db": 2.582,
                "p1db_dbv": -21.31, "p1db_ref_dbv": -27.23, "hd3_dbc": -76.42, "hd3_ref_10mv_dbc": -53.45},
    "ss_hot_low": {"hd3_dbl_m50dbv_dbc": -110.25, "hd3_ref_m50dbv_dbc": -81.96, "slopes": (1.4182, 1.4510, 1.4887), "gm_ratio": 0.6656, "noise_excess_db": 2.280,
                   "p1db_dbv": -16.94, "p1db_ref_dbv": -22.88, "hd3_dbc": -89.72, "hd3_ref_10mv_dbc": -61.98},
}
LOGS = {
    ("dc", "post.log"): ["gm_ratio"],
    ("noise", "post.log"): ["noise_excess_db"],
    ("sig", "post.log"): ["p1db_dbv", "p1db_ref_dbv", "hd3_dbc", "hd3_ref_10mv_dbc"],
}
LONG_NAMES = ["hd3_dbl_m50dbv_dbc", "hd3_ref_m50dbv_dbc"]
SLOPES = ("unit_slope_low", "unit_slope", "unit_slope_high")


def write_long(folder, corners=CORNERS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text("command = signoff sim signoff/doublet.toml dc sig noise --at long=1 "
                                    "--samples 0 -j 4 --out build/study/long\ncommit = 49b67a4\n")
    for corner, figures in corners.items():
        path = folder / "spec" / "sig" / f"{corner}_long_1.0" / "post.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"{name} = {figures[name]}\n" for name in LONG_NAMES))


def write(folder, corners=CORNERS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text("command = signoff run signoff/doublet.toml\ncommit = 0701d7e\n")
    for corner, figures in corners.items():
        spec = folder / "spec"

        # write the unit finger's slope factors amid ngspice output
        path = spec / "dc" / corner / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {value}" for name, value in zip(SLOPES, figures["slopes"])]
        path.write_text("\n".join(["Note: a line of ngspice output", *lines,
                                   "Note: Simulation executed from .control section"]) + "\n")

        # write each post's figures
        for (bench, log), names in LOGS.items():
            path = spec / bench / corner / log
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("".join(f"{name} = {figures[name]}\n" for name in names))


if __name__ == "__main__":
    write(Path(__file__).with_name("good"))
    write_long(Path(__file__).with_name("long"))
    print("wrote good/ and long/")
