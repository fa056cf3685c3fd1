import pytest

from ulsca import datasheet


@pytest.fixture
def record(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    (tmp_path / "build").mkdir()
    return tmp_path / "build/check_commit.txt"


def test_stamp_names_the_commit_of_the_run(record):
    record.write_text("f53543a\n")
    assert datasheet.run_stamp() == "f53543a"


def test_stamp_marks_a_changed_tree(record):
    record.write_text("f53543a\n M ulsca/bench.py\n")
    assert datasheet.run_stamp() == "f53543a+"


@pytest.mark.parametrize("text", [None, "", "\n"])
def test_missing_or_empty_record_fails(record, text):
    if text is not None:
        record.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_stamp()


def test_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_cell"):
        datasheet.text("nokit_cell", "f53543a")
