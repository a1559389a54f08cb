import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import datasheet_plots  # noqa: E402

TABLE = """    {kind} (delay_template) {{
          index_1 ("0.02, 0.1");
          index_2 ("1, 10");
          values ( \\
            "{a}, {b}", \\
            "{c}, {d}" \\
          );
        }}
"""


def liberty(rise, fall, cell="sg13g2_IOPadOut4mA"):
    return (f"cell ({cell}) {{\n  pin (c2p) {{ }}\n  pin (pad) {{\n      timing () {{\n"
            + TABLE.format(kind="cell_rise", a=1.0, b=2.0, c=1.5, d=rise)
            + TABLE.format(kind="rise_transition", a=9.0, b=9.0, c=9.0, d=9.0)
            + TABLE.format(kind="cell_fall", a=1.0, b=2.0, c=1.5, d=fall)
            + "      }\n  }\n}\n")


def test_pad_skew_is_fall_less_rise_at_the_chosen_point():
    assert datasheet_plots.pad_skew_ns(liberty(5.4, 5.2)) == pytest.approx(-0.2)


def test_pad_skew_has_the_sign_of_the_slower_edge():
    assert datasheet_plots.pad_skew_ns(liberty(5.2, 5.4)) == pytest.approx(0.2)


def test_pad_skew_of_a_missing_cell_fails():
    with pytest.raises(datasheet_plots.Missing):
        datasheet_plots.pad_skew_ns(liberty(5.4, 5.2, cell="sg13g2_IOPadIn"))


def test_pad_skew_of_a_garbled_table_fails():
    text = liberty(5.4, 5.2).replace('"1.5, 5.4"', '"1.5"')
    with pytest.raises(datasheet_plots.Missing):
        datasheet_plots.pad_skew_ns(text)


def test_pad_skew_off_the_table_grid_fails():
    with pytest.raises(datasheet_plots.Missing):
        datasheet_plots.pad_skew_ns(liberty(5.4, 5.2), load_pf=7.0)
