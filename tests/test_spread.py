# Spread of figures over mismatch samples

import statistics

import pytest

from kritanh.study import spread


def write_samples(root, values, name="tail_dbl_ua"):
    bench = root / "dc"
    for number, value in enumerate(values, start=1):
        folder = bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"gm0_dbl_us = 180\n{name} = {value}\n")
    (bench / "tt").mkdir()
    return bench


def test_sigma_and_extremes(tmp_path, capsys):
    print("spread: mean, sigma and the least and greatest over three samples")
    values = [20.0, 21.0, 19.5]
    bench = write_samples(tmp_path, values)
    assert spread.main([str(bench), "tail_dbl_ua"]) == 0
    out = capsys.readouterr().out
    sigma = statistics.stdev(values)
    assert f"| tail_dbl_ua | 3 | {statistics.mean(values):.4g} | {sigma:.4g} |" in out
    assert f"| {sigma / statistics.mean(values) * 100:.2f} | 19.5 | 21 |" in out


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_least_and_greatest_in_either_order(values):
    print(f"spread: extremes of {values}")
    row = spread.spread(values)
    assert (row["least"], row["greatest"]) == (1.0, 3.0)


def test_missing_figure_fails(tmp_path):
    print("spread: a sample without the figure is refused")
    bench = write_samples(tmp_path, [1.0, 2.0])
    (bench / "tt_sample_2" / "post.log").write_text("gm0_dbl_us = 180\n")
    assert spread.main([str(bench), "tail_dbl_ua"]) == 2


def test_garbled_figure_fails(tmp_path):
    print("spread: a figure that is not a number is refused")
    bench = write_samples(tmp_path, [1.0, "2.0x"])
    with pytest.raises(spread.SpreadError, match="not a number"):
        spread.read_post(bench / "tt_sample_2" / "post.log", ["tail_dbl_ua"])


def test_missing_post_log_and_gaps_fail(tmp_path):
    print("spread: a missing post log or a gap in the samples is refused")
    bench = write_samples(tmp_path, [1.0, 2.0, 3.0])
    (bench / "tt_sample_3" / "post.log").unlink()
    assert spread.main([str(bench), "tail_dbl_ua"]) == 2
    (bench / "tt_sample_2" / "post.log").rename(bench / "tt_sample_2" / "other.log")
    for path in (bench / "tt_sample_2").iterdir():
        path.unlink()
    (bench / "tt_sample_2").rmdir()
    with pytest.raises(spread.SpreadError, match="gaps"):
        spread.samples(bench)


def test_one_sample_is_not_a_spread(tmp_path):
    print("spread: one sample gives no sigma")
    bench = write_samples(tmp_path, [1.0])
    assert spread.main([str(bench), "tail_dbl_ua"]) == 2
