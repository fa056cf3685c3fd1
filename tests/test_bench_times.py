import pytest

from ulsca import bench_times


def lay_out(folder, logs):
    for (name, corner), text in logs.items():
        path = folder / name / corner / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_sums_each_bench_over_its_runs(tmp_path):
    spec = lay_out(tmp_path, {("mode_conv", "tt"): "x = 1\nbench core-seconds: 10.5\n",
                              ("mode_conv", "ss"): "bench core-seconds: 9.5\n",
                              ("toggle_tspc", "tt"): "bench core-seconds: 4.0\n"})
    found = bench_times.times(spec)
    assert sum(found["mode_conv"].values()) == pytest.approx(20.0)
    assert found["toggle_tspc"] == {"tt": 4.0}


@pytest.mark.parametrize("text", ["fmax_ghz = 4\n", "bench core-seconds: 1.0\nbench core-seconds: 2.0\n", "bench core-seconds: lots\n"])
def test_run_without_one_clean_report_fails(tmp_path, text):
    spec = lay_out(tmp_path, {("mode_conv", "tt"): text})
    with pytest.raises(ValueError, match="core-second reports"):
        bench_times.times(spec)


def test_no_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench run"):
        bench_times.times(tmp_path)
