# Tail sweep helper tests

import math

import pytest

from kritanh.study import tail_sweep


def test_stand_in_current_hand_values():
    print("tail sweep: stand-in current at tt and at ss, 125 C, res high")
    assert tail_sweep.stand_in_current({"temp": 27, "res": "typical"}) == pytest.approx(10e-6, rel=1e-12)

    # 125 C, sheet 2300 ohm: T ratio, sheet ratio and the card's tc1 and tc2
    tc_hot = 1 + (-1.47e-3 - 5e-7 * 2300) * 100 + 2.7e-6 * 100 ** 2
    tc_room = 1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4
    hand = 10e-6 * 398.15 / 300.15 * 2000 / 2300 * tc_room / tc_hot
    assert tail_sweep.stand_in_current({"temp": 125, "res": "high"}) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(15.0e-6, rel=2e-3)


def values(gm, tail):
    return {"noise_dbl": [18e-9], "noise_ref": [14e-9], "gm": gm, "tail": tail,
            "vds": [0.6] * 5, "vdsat": [0.4] * 5, "reference": [1.0] * 5}


@pytest.mark.parametrize("worst", [0, 4])
def test_summary_picks_the_worst_point_in_both_orders(worst):
    print(f"tail sweep: worst Gm per tail current at point {worst}")
    tail = [5e-6, 7.1e-6, 10e-6, 14.1e-6, 20e-6]
    gm = [17e-6 * t / 1e-6 for t in tail]
    gm[worst] *= 1.04
    gm[4 - worst] *= 0.98
    summary = tail_sweep.summarise(values(gm, tail))
    assert summary["tracking"] == pytest.approx(4.0, rel=1e-9)
    assert summary["excess"] == pytest.approx(20 * math.log10(18 / 14), rel=1e-12)
    assert summary["reach"] == pytest.approx(2.0, rel=1e-12)


def test_parse_ignores_garbled_lines_and_run_counts_them(tmp_path, monkeypatch):
    print("tail sweep: a log short of one tail value is refused")
    log = "\n".join(["noise_dbl = 1.8e-08", "noise_ref = 1.4e-08"]
                    + [f"{name} = 1.0" for name in ("gm", "tail", "vds", "vdsat", "reference") for _ in range(5)])
    short = log.replace("tail = 1.0\n", "tail = garbled\n", 1)
    assert len(tail_sweep.parse(short)["tail"]) == 4

    class Result:
        stdout = short
        stderr = ""

    monkeypatch.setattr(tail_sweep.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError, match="expected 5 values of tail, found 4"):
        tail_sweep.run(tmp_path, "case", "* deck\n")


# run line of the report
def test_report_names_command_and_commit():
    print("tail sweep: the report names its command and commit")
    line = tail_sweep.run_line("python -m kritanh.study.tail_sweep --out doc/tail_sweep.md", "c30ea0c", [])
    lines = tail_sweep.report({}, {}, line)
    assert "Run: `python -m kritanh.study.tail_sweep --out doc/tail_sweep.md` (`make tail-sweep`) at commit c30ea0c." in lines


def test_run_line_names_uncommitted_inputs():
    print("tail sweep: uncommitted inputs are named in the run line")
    line = tail_sweep.run_line("python -m kritanh.study.tail_sweep", "c30ea0c", ["signoff/doublet.toml"])
    assert line.endswith("at commit c30ea0c, with uncommitted changes to `signoff/doublet.toml`.")


def test_commit_of_reads_git(monkeypatch):
    print("tail sweep: commit and changed inputs read from git")
    answers = {"rev-parse": "c30ea0c\n", "status": " M kritanh/study/tail_sweep.py\n?? other\n"}

    class Result:
        def __init__(self, stdout):
            self.returncode, self.stdout, self.stderr = 0, stdout, ""

    monkeypatch.setattr(tail_sweep.subprocess, "run", lambda command, **kwargs: Result(answers[command[1]]))
    commit, changed = tail_sweep.commit_of()
    assert commit == "c30ea0c"
    assert changed == ["kritanh/study/tail_sweep.py", "other"]


@pytest.mark.parametrize("failure", ["exit", "empty", "missing"])
def test_unnamed_run_writes_nothing(failure, tmp_path, monkeypatch, capsys):
    print(f"tail sweep: git {failure} stops the sweep before any run")

    class Result:
        returncode = 128 if failure == "exit" else 0
        stdout = ""
        stderr = "fatal: not a git repository"

    def fake(command, **kwargs):
        if command[0] == "ngspice":
            raise AssertionError("the sweep ran without a named commit")
        if failure == "missing":
            raise FileNotFoundError("git")
        return Result()

    monkeypatch.setattr(tail_sweep.subprocess, "run", fake)
    out = tmp_path / "tail_sweep.md"
    assert tail_sweep.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 2
    assert not out.exists()
    assert "tail_sweep: error: " in capsys.readouterr().err
