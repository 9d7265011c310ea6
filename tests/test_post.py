import pytest

from nitlay import post

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db = 78.59
low_y_v = {low_y}
low_gain_db = {low}
high_y_v = {high_y}
high_gain_db = {high}
"""


def log(low, high, low_y=1.10001, high_y=2.1):
    return LOG.format(low=low, high=high, low_y=low_y, high_y=high_y)


def test_window_gain_takes_the_lesser_edge_in_either_order():
    assert post.window_gain(log(low=77.4, high=79.2)) == 77.4
    assert post.window_gain(log(low=79.2, high=77.4)) == 77.4


def test_window_gain_just_below_the_row():
    assert post.window_gain(log(low=59.99, high=80.0)) == pytest.approx(59.99)


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain_db = 78.6\n", "printed no low_y_v, low_gain_db, high_y_v, high_gain_db"),
        (log(low=77.4, high="nan"), "not finite"),
        (log(low="77.4dB", high=79.0), "not a number"),
        (log(low=77.4, high=79.0) + "low_gain_db = 70\n", "printed twice"),
        ("", "printed no"),
    ],
)
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.window_gain(text)


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(low=76.0, high=75.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 0
    assert capsys.readouterr().out == "window_gain_db = 75.5\n"


def test_command_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 1


def test_command_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["gain"]) == 1


def test_command_refuses_an_unknown_bench():
    assert post.main(["nokit"]) == 2


@pytest.mark.parametrize("low_y, high_y", [(1.1051, 2.1), (1.1, 2.0949), (0.2, 2.1)])
def test_output_away_from_a_window_edge_fails(low_y, high_y):
    with pytest.raises(post.BenchError, match="not at the"):
        post.window_gain(log(low=77.0, high=79.0, low_y=low_y, high_y=high_y))


def test_output_just_inside_the_edge_tolerance_passes():
    assert post.window_gain(log(low=77.0, high=79.0, low_y=1.1049, high_y=2.0951)) == 77.0
