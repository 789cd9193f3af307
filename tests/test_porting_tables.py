"""The porting report's table generator (bench/porting/tables.py) on hand-written figures."""

import pathlib

import pytest

from bench.porting import tables

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "porting"
FIGURES = CASES / "figures.csv"
GAINS = CASES / "gain.csv"
DOCUMENT = f"# Report\n\nBefore.\n\n{tables.BEGIN}\nold table\n{tables.END}\n\nAfter.\n"


def generated():
    return tables.replace(DOCUMENT, tables.generated(FIGURES, GAINS))


def test_rows_and_their_figures():
    text = generated()
    assert ("| product | 3 | whole cycles | MASH 1-1 | 1 | 5.12 | 0.0 | 9.13 | 41.61 at 10.71 | -28.2 at 10.25 "
            "| 278 at 10.5 |") in text
    assert ("| taps35 | 35 | thirds | MASH 1-1-1 | 1 | 5.25 | 0.1 | 3.48 | 2.00 at 11.9 | -51.6 at 11.37 "
            "| -115 at 11.9 |") in text
    assert "> porting comparison, loop model with the fit tests/cases/model/fit_tt_design.txt, commit 0000000" in text


def test_a_row_that_lost_lock_says_where():
    text = generated()
    assert "| taps35_cycles | 35 | whole cycles | MASH 1-1 |" in text
    assert "The row taps35_cycles failed at 10.5 (lock was lost at 10.6424 us)" in text


def test_gain_rows_keep_whole_gains_and_the_chosen_one():
    text = generated()
    assert "| 1 | 5.120 | 0.00 |" in text
    assert "| 6.5 | 24.668 | 16.82 |" in text
    assert "| 8 | no lock and no calfail within 20 us | |" in text
    assert "| 1.5 |" not in text


def test_text_outside_the_markers_is_kept():
    text = generated()
    assert text.startswith("# Report\n\nBefore.\n\n" + tables.BEGIN)
    assert text.endswith(tables.END + "\n\nAfter.\n")
    assert "old table" not in text
    assert tables.replace(text, tables.generated(FIGURES, GAINS)) == text


@pytest.mark.parametrize("document", ["# Report\n", f"{tables.END}\n{tables.BEGIN}\n",
                                      f"{tables.BEGIN}\n{tables.BEGIN}\n{tables.END}\n"])
def test_markers_missing_or_out_of_order_fail(document):
    with pytest.raises(tables.TableError):
        tables.replace(document, "block")


def test_garbled_gain_fails(tmp_path):
    garbled = tmp_path / "gain.csv"
    garbled.write_text(GAINS.read_text().replace("10.682", "ten"))
    with pytest.raises(tables.TableError, match="ten"):
        tables.generated(FIGURES, garbled)


def test_garbled_or_missing_figures_fail(tmp_path):
    garbled = tmp_path / "figures.csv"
    garbled.write_text(FIGURES.read_text().replace("9.131", "nine"))
    with pytest.raises(tables.TableError, match="nine"):
        tables.generated(garbled, GAINS)
    empty = tmp_path / "empty.csv"
    empty.write_text(FIGURES.read_text().replace(",-28.24,", ",,"))
    with pytest.raises(tables.TableError, match="frac_spur_dbc"):
        tables.generated(empty, GAINS)
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.generated(tmp_path / "absent.csv", GAINS)
    header = tmp_path / "header.csv"
    header.write_text("row,description\n")
    with pytest.raises(tables.TableError, match="no rows"):
        tables.generated(header, GAINS)
