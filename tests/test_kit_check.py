import pytest

from ulsca import kit_check
from conftest import root

good = {
    ("mode_kit", "tt"): "div2_periods_min = 2\ndiv2_periods_max = 2\ndiv3_periods_min = 3\ndiv3_periods_max = 3\n"
                        "lock_ns = 2.2\npower_div2_uw = 121\npower_div3_uw = 98\n",
    ("mode_kit", "ss"): "div2_periods_min = 2\ndiv2_periods_max = 2\ndiv3_periods_min = 3\ndiv3_periods_max = 3\n"
                        "lock_ns = 2.3\npower_div2_uw = 96\npower_div3_uw = 78\n",
    ("fmax_kit", "tt"): "fmax_div2_ghz = 2.56\nfmax_div3_ghz = 2.5\n",
    ("fmax_kit", "ss"): "fmax_div2_ghz = 1.56\nfmax_div3_ghz = 1.5\n",
}


def lay_out(folder, texts):
    for (bench, corner), text in texts.items():
        path = folder / "spec" / bench / corner / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("mode div2: pass\n" + text)
    return folder


def run(folder):
    return kit_check.main(["--run", str(folder), "--limits", str(root / "signoff/ulsca.limits.toml")])


def test_good_run_passes(tmp_path, capsys):
    assert run(lay_out(tmp_path, good)) == 0
    assert "16 kit row values" in capsys.readouterr().out


@pytest.mark.parametrize("value, status", [("0.99", 1), ("1.0", 0)])
def test_fmax_just_past_the_limit_fails(tmp_path, value, status):
    texts = dict(good)
    texts[("fmax_kit", "ss")] = f"fmax_div2_ghz = {value}\nfmax_div3_ghz = 1.5\n"
    assert run(lay_out(tmp_path, texts)) == status


@pytest.mark.parametrize("value, status", [("2001", 1), ("2000", 0)])
def test_power_just_past_the_limit_fails(tmp_path, value, status):
    texts = dict(good)
    texts[("mode_kit", "tt")] = texts[("mode_kit", "tt")].replace("power_div2_uw = 121", f"power_div2_uw = {value}")
    assert run(lay_out(tmp_path, texts)) == status


@pytest.mark.parametrize("periods", ["1", "3"])
def test_wrong_period_fails(tmp_path, periods):
    texts = dict(good)
    texts[("mode_kit", "ss")] = texts[("mode_kit", "ss")].replace("div2_periods_max = 2", f"div2_periods_max = {periods}")
    assert run(lay_out(tmp_path, texts)) == 1


def test_missing_log_fails(tmp_path, capsys):
    texts = dict(good)
    del texts[("fmax_kit", "tt")]
    assert run(lay_out(tmp_path, texts)) == 1
    assert "no bench output" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    texts = dict(good)
    texts[("fmax_kit", "tt")] = "fmax_div2_ghz = 2.56\n"
    assert run(lay_out(tmp_path, texts)) == 1
    assert "printed no fmax_div3_ghz at tt" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    texts = dict(good)
    texts[("fmax_kit", "tt")] = "fmax_div2_ghz = 2.5x6\nfmax_div3_ghz = 2.5\n"
    assert run(lay_out(tmp_path, texts)) == 1
    assert "is not a number" in capsys.readouterr().err


def test_figure_printed_twice_fails(tmp_path):
    texts = dict(good)
    texts[("fmax_kit", "tt")] = "fmax_div2_ghz = 2.56\nfmax_div2_ghz = 2.6\nfmax_div3_ghz = 2.5\n"
    assert run(lay_out(tmp_path, texts)) == 1


def test_empty_log_fails(tmp_path):
    texts = dict(good)
    texts[("mode_kit", "tt")] = ""
    assert run(lay_out(tmp_path, texts)) == 1


@pytest.mark.parametrize("values", [[96.0, 121.0], [121.0, 96.0]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert kit_check.worst({"max": 2000}, values) == 121.0


@pytest.mark.parametrize("values", [[1.56, 2.56], [2.56, 1.56]])
def test_worst_of_a_min_row_is_the_least(values):
    assert kit_check.worst({"min": 1.0}, values) == 1.56


def test_goal_takes_the_worst_corner_of_each_row():
    limits = {"spec": [{"name": "power_div2_kit", "max": 2000}, {"name": "power_div2_conv", "max": 120}],
              "goal": [{"figure": "power_ratio_div2_conv", "value": "spec.power_div2_conv / spec.power_div2_kit", "max": 0.5}]}
    results = [("power_div2_kit", "tt", 121.0, "", True), ("power_div2_kit", "ss", 96.0, "", True)]
    found = kit_check.goals(limits, results, {"power_div2_conv": [43.0, 53.0]})
    assert found == [("power_ratio_div2_conv", pytest.approx(53.0 / 121.0), "at most 0.5")]
    assert kit_check.goals(limits, results, {})[0][1] is None
