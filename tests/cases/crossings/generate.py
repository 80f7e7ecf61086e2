# Crossing runs for the crossings report tests
#
# Writes a runs folder under good/ beside this file, shaped like the one that
# make crossings leaves: for each group and crossing, the spec/table.md and
# spec/values.csv of a signoff sim run, and the run.txt that names them. The
# figures are close to those of the first run at commit 0701d7e, with every row
# met. Run it again after changing it.

from pathlib import Path

CROSSINGS = ["ff_hot", "ss_cold_low", "ss_hot_low", "ff_cold_high", "tt_low", "tt_high"]
GROUPS = {
    "doublet": [("gm_ratio", "Gm at zero input over the reference pair's Gm", "at least 0.55, at most 0.75", "",
                 0.6653),
                ("offset_systematic", "magnitude of the input offset without mismatch", "at most 1", "mV", 1.5e-08),
                ("startup", "from the end of a 10 us supply ramp until both tails hold 90% of their final current",
                 "at most 50", "us", 0.0)],
    "primitives": [("mirror_n_ratio", "largest error of the output current against the designed ratio, 10 uA in, "
                    "output from 0.5 V to vdd", "at most 1", "%", 0.39),
                   ("mirror_p_ratio", "largest error of the output current against the designed ratio, 10 uA in, "
                    "output from 0 V to vdd - 0.5 V", "at most 1", "%", 0.24),
                   ("pnp_dvbe", "error of the array's delta-VBE at equal emitter currents against two kit pnp_05v5 "
                    "devices at an 8:1 current ratio", "at most 1", "%", 0.21)],
}
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text("command = make crossings\ncommit = 0701d7e\n")
    for group, rows in GROUPS.items():
        for crossing in CROSSINGS:
            spec = folder / f"{group}_{crossing}" / "spec"
            spec.mkdir(parents=True, exist_ok=True)
            table = HEADER + "".join(f"| {about} | {limit} | {value:g} | {unit} | {crossing} | {value:g} | "
                                     f"{value:g} | met |\n" for _, about, limit, unit, value in rows)
            values = "row,where,value,unit,netlist\n" + "".join(
                f"{name},{crossing},{value:g},{unit},layout\n" for name, _, _, unit, value in rows)
            (spec / "table.md").write_text(table)
            (spec / "values.csv").write_text(values)


if __name__ == "__main__":
    write(Path(__file__).with_name("good"))
    print("wrote good/")
