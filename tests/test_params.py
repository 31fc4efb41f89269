from pathlib import Path

import pytest

from rocpet import params
from rocpet.params import ParamsError, Table

ROOT = Path(__file__).resolve().parent.parent


def full_tables(corner="tt"):
    def table(block, values):
        return Table(block, corner, f"train bench at {corner}", "schematic", values)

    replica = {"vnode_v": [0.3, 0.35, 0.4], "rref_ohm": [200.0], "vmid_ratio": [0.5]}
    for code in range(64):
        replica[f"ipu_ma_{code}"] = [0.1 * code, 0.09 * code, 0.08 * code]
        replica[f"ipd_ma_{code}"] = [0.08 * code, 0.09 * code, 0.1 * code]
    return [
        table("lane", {"vdd_v": [0.7], "ui_ps": [62.5]}),
        table("tx_pe", {"ck_to_q_even_rise_ps": [41.0], "ck_to_q_even_fall_ps": [42.5],
                        "ck_to_q_odd_rise_ps": [40.5], "ck_to_q_odd_fall_ps": [43.0],
                        "tap1_ps": [0.45 * k for k in range(16)], "tap2_ps": [0.7 * k for k in range(8)],
                        "tap3_ps": [0.7 * k for k in range(8)]}),
        table("pad_step", {"dt_ps": [0.5], "v_low_mv": [-148.6], "rise_mv": [0.0, 12.5, 150.25, 296.3] * 7,
                           "fall_mv": [0.0, 11.0, 149.0, 296.3], "xtalk_rise_mv": [0.0, 4.9, -1.2, 0.0],
                           "xtalk_fall_mv": [0.0, 4.8, -1.1, 0.0]}),
        table("clock_path", {"select_ps": [15.625 * k for k in range(8)], "fine_ps": [3.0 * k for k in range(8)],
                             "clock_delay_ps": [176.4]}),
        table("slicer", {"aperture_ps": [5.6], "offset_mv": [-4.25]}),
        table("zq_replica", replica),
        table("zq_comp", {"offset_mv": [1.2], "sigma_mv": [3.1]}),
        table("channel", {"loss_db_8ghz": [3.05]}),
    ]


# ROUND TRIP
def test_written_file_reads_back(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, full_tables(), ["generated for a test"])
    tables = params.read(path)
    assert set(tables) == set(params.LAYOUT)
    assert tables["pad_step"].values["rise_mv"] == [0.0, 12.5, 150.25, 296.3] * 7
    assert tables["pad_step"].values["v_low_mv"] == [-148.6]
    assert tables["clock_path"].values["select_ps"][3] == pytest.approx(46.875)
    assert tables["zq_replica"].values["ipd_ma_63"] == pytest.approx([5.04, 5.67, 6.3])
    assert tables["slicer"].corner == "tt"
    assert tables["slicer"].run == "train bench at tt"
    assert tables["slicer"].source == "schematic"


def test_long_lists_continue_on_plus_lines(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, full_tables())
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("rise_mv "))
    assert len(lines[start].split()) == 1 + params.PER_LINE
    assert lines[start + 1].startswith("+ ")
    assert len(lines[start + 2].split()) == 1 + 28 - 2 * params.PER_LINE


def test_numbers_keep_six_digits(tmp_path):
    path = tmp_path / "params.txt"
    tables = full_tables()
    tables[4].values["aperture_ps"] = [5.6491234]
    tables[4].values["offset_mv"] = [-0.000123456]
    params.write(path, tables)
    read = params.read(path)["slicer"].values
    assert read["aperture_ps"] == [5.64912]
    assert read["offset_mv"] == [-0.000123456]


def test_comments_come_first(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, full_tables(), ["first line", "second line"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# first line", "# second line"]


# WRITER REFUSALS
def test_writer_refuses_a_missing_key(tmp_path):
    tables = full_tables()
    del tables[1].values["tap2_ps"]
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", tables)


def test_writer_refuses_a_wrong_length(tmp_path):
    tables = full_tables()
    tables[1].values["tap1_ps"] = tables[1].values["tap1_ps"][:15]
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", tables)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "12", None, True])
def test_writer_refuses_what_is_not_a_finite_number(tmp_path, value):
    tables = full_tables()
    tables[4].values["aperture_ps"] = [value] if value != "12" else ["12 mV"]
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", tables)


def test_writer_refuses_mixed_corners_and_missing_tables(tmp_path):
    tables = full_tables()
    tables[2].corner = "ss"
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", tables)
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", full_tables()[:-1])


def test_writer_takes_the_calibration_tables_alone_when_asked(tmp_path):
    wanted = {"lane", "zq_replica", "zq_comp"}
    tables = [table for table in full_tables() if table.block in wanted]
    path = tmp_path / "calibration.txt"
    params.write(path, tables, required=wanted)
    assert set(params.parse(path.read_text())) == wanted
    with pytest.raises(ParamsError):
        params.write(path, [table for table in tables if table.block != "zq_comp"], required=wanted)
    with pytest.raises(ParamsError):
        params.write(path, tables)


def test_writer_refuses_a_comment_sign_in_text(tmp_path):
    tables = full_tables()
    tables[0].run = "run # one"
    with pytest.raises(ParamsError):
        params.write(tmp_path / "params.txt", tables)


# READER REFUSALS
GOOD = """# a comment
block slicer
corner tt
run train bench
source schematic
aperture_ps 5.6   # trailing comment
offset_mv -4.25
end
"""


def test_parse_reads_a_small_table():
    tables = params.parse(GOOD)
    assert tables["slicer"].values == {"aperture_ps": [5.6], "offset_mv": [-4.25]}


@pytest.mark.parametrize("text", [
    GOOD.replace("5.6", "5.6.1"),                     # garbled number
    GOOD.replace("-4.25", "four"),
    GOOD.replace("end\n", ""),                        # no end
    GOOD.replace("corner tt\n", ""),                  # no corner
    GOOD.replace("source schematic\n", "source\n"),   # empty text
    GOOD + GOOD,                                      # block twice
    GOOD.replace("offset_mv -4.25", "aperture_ps 1"),  # key twice
    GOOD.replace("offset_mv -4.25", "offset_mv"),     # key without a value
    GOOD.replace("source schematic\n", "source schematic\n+ 1 2\n"),   # continuation after text
    "aperture_ps 5.6\n",                              # outside a block
    GOOD.replace("block slicer", "block slicer extra"),
    GOOD.replace("end", "end now"),
    "",                                                # empty file
])
def test_parse_rejects_garbled_files(text):
    with pytest.raises(ParamsError):
        params.parse(text)


def test_read_rejects_a_missing_table_and_a_short_list(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, full_tables())
    text = path.read_text()
    start = text.index("block channel")
    path.write_text(text[:start])
    with pytest.raises(ParamsError):
        params.read(path)
    path.write_text(text.replace("tap2_ps 0 0.7 1.4 2.1 2.8 3.5 4.2 4.9", "tap2_ps 0 0.7 1.4 2.1 2.8 3.5 4.2"))
    with pytest.raises(ParamsError):
        params.read(path)


def test_read_of_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        params.read(tmp_path / "none.txt")


# COMMITTED FILES
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameter_files_read(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    if not path.is_file():
        pytest.fail(f"{path} has not been generated")
    tables = params.read(path)
    assert {table.corner for table in tables.values()} == {corner}
    assert path.read_text().startswith(f"# Generated by make params CORNER={corner}: rocpet/benches/train.py")
