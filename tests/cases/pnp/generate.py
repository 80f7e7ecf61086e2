# Delta-VBE post test case generator

from pathlib import Path

HEADER = " i-sweep         v(e1)           v(e8)           v(k8)           v(k1)          \n"
CURRENT = 40e-9
BASE_ARRAY = 0.60
BASE_KIT = 0.65
KIT_MV = 56.0


def row(*values):
    return "".join(f" {value:.8e}" for value in values) + " \n"


def point(array_mv, kit_mv=KIT_MV):
    return row(CURRENT, BASE_ARRAY + array_mv * 1e-3, BASE_ARRAY, BASE_KIT + kit_mv * 1e-3, BASE_KIT)


def cases():
    good = [HEADER, point(KIT_MV * 1.002)]
    return {
        # array against kit, about the 1 % limit in both orders
        "past_limit_high.txt": [HEADER, point(KIT_MV * 1.0101)],
        "past_limit_low.txt": [HEADER, point(KIT_MV * 0.9899)],
        "under_limit_high.txt": [HEADER, point(KIT_MV * 1.0099)],
        "under_limit_low.txt": [HEADER, point(KIT_MV * 0.9901)],

        # plausibility window and sign of the kit's delta-VBE
        "array_below_window.txt": [HEADER, point(19.9, 20.1)],
        "array_above_window.txt": [HEADER, point(120.1, 119.9)],
        "kit_below_window.txt": [HEADER, point(20.1, 19.9)],
        "kit_above_window.txt": [HEADER, point(119.9, 120.1)],
        "inside_window_low.txt": [HEADER, point(20.1, 20.1)],
        "inside_window_high.txt": [HEADER, point(119.9, 119.9)],
        "kit_zero.txt": [HEADER, point(KIT_MV, 0.0)],
        "kit_negative.txt": [HEADER, point(KIT_MV, -KIT_MV)],
        "array_negative.txt": [HEADER, point(-KIT_MV)],

        # damaged files
        "good.txt": good,
        "empty.txt": [],
        "header_only.txt": [HEADER],
        "wrong_header.txt": [HEADER.replace("v(k1)", "v(k2)"), good[1]],
        "two_rows.txt": good + [good[1]],
        "missing_field.txt": [HEADER, good[1].rsplit(" ", 2)[0] + " \n"],
        "non_numeric.txt": [HEADER, good[1].replace("e-01", "e-0l", 1)],
        "nan.txt": [HEADER, row(CURRENT, float("nan"), BASE_ARRAY, BASE_KIT + 0.056, BASE_KIT)],
        "inf.txt": [HEADER, row(CURRENT, BASE_ARRAY, BASE_ARRAY, float("inf"), BASE_KIT)],
    }


def main():
    folder = Path(__file__).resolve().parent
    for name, lines in cases().items():
        (folder / name).write_text("".join(lines))
        print(f"generate: wrote {name}")


if __name__ == "__main__":
    main()
