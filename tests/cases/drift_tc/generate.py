# Drift study test case generator
#
# Every .csv file under tests/cases/drift_tc is written by this script from the
# sweeps of tests/cases/drift/good. Run it with the project's Python to rewrite them.

from pathlib import Path

from kritanh.analysis import drift

ROOT = Path(__file__).resolve().parent
GOOD_RUN = ROOT.parent / "drift" / "good"


def cases():
    good = drift.csv_text(drift.read_folder(GOOD_RUN))
    lines = good.splitlines()
    return {
        "good": good,
        "not_numeric": lines[:3] + [lines[3].replace("175.", "17x.")] + lines[4:],
        "short_row": lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:],
        "missing_row": lines[:5],
        "wrong_header": ["temp,gm,tail"] + lines[1:],
        "other_run": lines[:5] + [lines[5].replace("200.000000", "200.100000")],
    }


def main():
    for name, text in cases().items():
        if isinstance(text, list):
            text = "\n".join(text) + "\n"
        (ROOT / f"{name}.csv").write_text(text)
        print(f"generate: wrote {name}.csv")


if __name__ == "__main__":
    main()
