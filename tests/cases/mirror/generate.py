# Mirror post test case generator

from pathlib import Path

HEADER = " v-sweep         iout1           iout2          \n"
VOLTS = [round(0.1 * step, 10) for step in range(21)]


def row(*values):
    return "".join(f" {value:.8e}" for value in values) + " \n"


def cases():
    ideal = [HEADER] + [row(volts, 10e-6, 20e-6) for volts in VOLTS]

    # out1 drifts by 0.4 %/V about 1 V, out2 is exact
    linear = [HEADER] + [row(volts, 10e-6 * (1 + 0.004 * (volts - 1)), 20e-6) for volts in VOLTS]

    # corrupt one row in the middle of the window
    def damaged(old, new):
        lines = list(ideal)
        lines[12] = lines[12].replace(old, new)
        return lines

    exact = f" {20e-6:.8e}"
    return {
        "linear_out1.txt": linear,
        "short_of_vdd.txt": ideal[:19],
        "three_columns.txt": [" v-sweep         iout1           iout2           iout3          \n"]
        + [row(volts, 10e-6, 20e-6, 30e-6) for volts in VOLTS],
        "non_numeric.txt": damaged(exact, " 2.0000000e-05x"),
        "nan.txt": damaged(exact, " nan"),
        "missing_field.txt": damaged(exact, ""),
        "empty.txt": [],
        "header_only.txt": [HEADER],
    }


def main():
    folder = Path(__file__).resolve().parent
    for name, lines in cases().items():
        (folder / name).write_text("".join(lines))
        print(f"generate: wrote {name}")


if __name__ == "__main__":
    main()
