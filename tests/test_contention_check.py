from pathlib import Path

import pytest

from ulsca import contention_check, hand_power

line = ("contention: at 70 % of the 22 input periods with S2A low, S3 at {level} mV with S2A at -80.4 mV, and the supply "
        "current less that of the 23 others: {current} uA; S3's highest level while CLK is high in those periods: 624.3 mV")


def run_folder(tmp_path, level="580.0", current="200.00", extra=""):
    folder = tmp_path / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (folder / "command.log").write_text("mode div2: pass\n" + line.format(level=level, current=current) + "\n" + extra)
    return folder


@pytest.fixture
def operating_point(monkeypatch):
    decks = []

    def fake(deck, work, name="states"):
        decks.append(deck)
        return "v(s3) = 5.800000e-01\n-i(vsupply) = 2.000000e-04\n", Path(work) / f"{name}.sp"

    monkeypatch.setattr(hand_power, "operating_point", fake)
    return decks


def test_agreeing_run_passes_and_drives_the_pull_up_from_s2a(tmp_path, operating_point):
    agree, lines = contention_check.check(run_folder(tmp_path), tmp_path / "work")
    assert agree and "ratio 1.000" in lines[1] and "ratio 1.000" in lines[2]
    deck = operating_point[0]
    assert "vgate s2a 0 -0.0804" in deck and "vsupply vdd 0 1.2" in deck
    assert "xmp14 s3 s2a vdd vdd sg13_lv_pmos w=1.0u l=0.13u m=1" in deck
    assert "xmn16 s3 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u m=1" in deck


@pytest.mark.parametrize("level, current, agree", [
    ("580.0", "200.00", True),
    (f"{580 * 0.851:.1f}", "200.00", True), (f"{580 * 0.849:.1f}", "200.00", False),
    (f"{580 / 0.851:.1f}", "200.00", True), (f"{580 / 0.849:.1f}", "200.00", False),
    ("580.0", f"{200 * 0.851:.2f}", True), ("580.0", f"{200 * 0.849:.2f}", False),
    ("580.0", f"{200 / 0.851:.2f}", True), ("580.0", f"{200 / 0.849:.2f}", False),
    ("290.0", "200.00", False), ("580.0", "400.00", False),
])
def test_band_on_each_figure_in_both_directions(tmp_path, operating_point, level, current, agree):
    assert contention_check.check(run_folder(tmp_path, level, current), tmp_path / "work")[0] == agree


def test_missing_or_garbled_run_fails(tmp_path, operating_point):
    with pytest.raises(contention_check.CheckError, match="missing"):
        contention_check.check(tmp_path / "none", tmp_path / "work")
    with pytest.raises(contention_check.CheckError, match="garbled contention line"):
        contention_check.check(run_folder(tmp_path, level="5.8.0"), tmp_path / "work")
    with pytest.raises(contention_check.CheckError, match="2 contention lines"):
        contention_check.check(run_folder(tmp_path, extra=line.format(level="1", current="1") + "\n"), tmp_path / "work")
    with pytest.raises(contention_check.CheckError, match="must be positive"):
        contention_check.check(run_folder(tmp_path, current="-200.00"), tmp_path / "work")
    folder = run_folder(tmp_path)
    (folder / "header.spice").write_text("* tt\n")
    with pytest.raises(contention_check.CheckError, match="0 lines '.param vdd='"):
        contention_check.check(folder, tmp_path / "work")


def test_unprinted_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(hand_power, "operating_point", lambda deck, work, name="states": ("v(s3) = 0.58\n", Path(work) / "x.sp"))
    with pytest.raises(contention_check.CheckError, match="-i\\(vsupply\\)"):
        contention_check.check(run_folder(tmp_path), tmp_path / "work")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert contention_check.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "out.txt")]) == 1
    assert "contention check failed" in capsys.readouterr().err


def test_main_reads_the_run_folders_it_is_given(tmp_path, operating_point, capsys):
    first = run_folder(tmp_path / "one", level="590.0")
    second = run_folder(tmp_path / "two", level="610.0", current="190.00")
    second = second.rename(second.with_name("ss"))
    out = tmp_path / "report" / "contention.txt"
    assert contention_check.main(["--run", str(first), "--run", str(second), "--out", str(out)]) == 0
    text = out.read_text()
    assert "contention, tt (1.2 V)" in text and "S3: 590.0 mV in the mode bench" in text
    assert "contention, ss (1.2 V)" in text and "S3: 610.0 mV in the mode bench" in text and "190.00 uA in the mode bench" in text
    assert len(operating_point) == 2
