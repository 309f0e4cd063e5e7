import pytest

from hurpi import datasheet

HEADER = "row,where,value,unit,netlist\n"


def values(*pairs, row="r"):
    return [datasheet.Value(row, where, where.split()[0], None, value, "dB", "schematic") for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_is_worst_at_its_highest(order):
    picked = datasheet.worst(values(("tt", 1.54), ("ss_hot", 1.62), ("ff_hot", 1.57))[::order], maximum=2.0)
    assert (picked.where, picked.value) == ("ss_hot", 1.62)


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_is_worst_at_its_lowest(order):
    picked = datasheet.worst(values(("tt", 56.4), ("ss_hot", 50.9), ("ss_cold", 56.8))[::order], minimum=30)
    assert (picked.where, picked.value) == ("ss_hot", 50.9)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_max_row_is_worst_nearest_zero(order):
    picked = datasheet.worst(values(("tt", -16.6), ("ff_hot", -14.2))[::order], maximum=-10)
    assert picked.where == "ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_is_worst_at_the_smallest_margin(order):
    near_top = values(("tt", 1.015), ("ss_hot", 0.95), ("ff_hot", 1.08))[::order]
    assert datasheet.worst(near_top, minimum=0.9, maximum=1.1).where == "ff_hot"
    near_bottom = values(("tt", 1.015), ("ss_hot", 0.902), ("ff_hot", 1.095))[::order]
    assert datasheet.worst(near_bottom, minimum=0.9, maximum=1.1).where == "ss_hot"


def test_worst_needs_values_and_a_limit():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], maximum=1.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(values(("tt", 1.0)))


def test_read_values_groups_rows_and_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "tx_insertion_loss,tt,1.5447,dB,schematic\n"
                    "tx_insertion_loss,ss_hot,1.6155,dB,schematic\n"
                    "break_before_make_gap,tt sample 1,231.1,ns,schematic\n"
                    "break_before_make_gap,tt sample 2,229.3,ns,schematic\n"
                    "pw2dn_card_capacitance,tt,1.0,,configured\n")
    rows = datasheet.read_values(path)
    assert [value.corner for value in rows["tx_insertion_loss"]] == ["tt", "ss_hot"]
    gap = rows["break_before_make_gap"]
    assert [(value.corner, value.sample) for value in gap] == [("tt", 1), ("tt", 2)]
    assert datasheet.typical(gap) == (229.3, 231.1, 2)
    assert datasheet.typical(rows["tx_insertion_loss"]) == (1.5447, 1.5447, 1)
    assert datasheet.typical(rows["tx_insertion_loss"], "ff_hot") is None
    assert datasheet.worst(gap, minimum=20).where == "tt sample 2"


def test_read_values_takes_a_statistic_of_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'voff_mismatch,"ss_hot, 3sigma of 30 samples",0.8974,V,layout\n'
                    'voff_mismatch,"ss_hot, 3sigma of 30 samples",0.9078,V,layout\n')
    values = datasheet.read_values(path)["voff_mismatch"]
    assert [(value.corner, value.sample) for value in values] == [("ss_hot", None), ("ss_hot", None)]
    assert datasheet.worst(values, minimum=0.9, maximum=1.1).value == 0.8974
    assert datasheet.typical(values) is None


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\ntx_insertion_loss,tt,1.5,dB\n",
    HEADER + "tx_insertion_loss,tt,1.5O,dB,schematic\n",
    HEADER + "tx_insertion_loss,tt,nan,dB,schematic\n",
    HEADER + "tx_insertion_loss,tt,1.5,dB\n",
    HEADER + "tx_insertion_loss,tt sample x,1.5,dB,schematic\n",
    HEADER + 'tx_insertion_loss,"tt, 3sigma of x samples",1.5,dB,schematic\n',
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_limit_words():
    assert datasheet.limit_words(maximum=2.0) == "at most 2"
    assert datasheet.limit_words(minimum=30) == "at least 30"
    assert datasheet.limit_words(0.9, 1.1) == "0.9 to 1.1"
