import pytest

from oltherm.corners import EXTRACTED, PLAIN
from oltherm.extract import ExtractError, check_file, compare, gate_widths, netlist_file, read_subckt, spice_number

from conftest import CASES

FOLDER = CASES / "extract"
PLAIN_TEXT = (FOLDER / "plain.spice").read_text()


def test_a_two_finger_device_written_as_two_devices_is_accepted():
    record = check_file("cell_buf", PLAIN_TEXT, FOLDER / "split.spice")
    assert record["devices"] == 6 and record["plain_devices"] == 4
    assert record["gate_width_um"] == pytest.approx(0.42 + 0.64 + 1.48 + 2.24)


def test_gate_width_is_the_kits_total_width_times_the_multiplier():
    # the kit's w is all fingers together, so ng does not multiply it
    _, devices = read_subckt(PLAIN_TEXT, "cell_buf", "plain")
    widths = gate_widths(devices)
    assert widths[("sg13_lv_nmos", "an")] == pytest.approx(1.48)
    assert widths[("sg13_lv_pmos", "an")] == pytest.approx(2.24)
    doubled = PLAIN_TEXT.replace("w=1.48u l=130.00n ng=2 m=1", "w=1.48u l=130.00n ng=2 m=2")
    _, devices = read_subckt(doubled, "cell_buf", "plain")
    assert gate_widths(devices)[("sg13_lv_nmos", "an")] == pytest.approx(2.96)


@pytest.mark.parametrize(
    "case, says",
    [
        ("absent.spice", "is missing"),
        ("wrong_name.spice", "holds .subckt cell_buff, not cell_buf"),
        ("swapped_ports.spice", "has ports A Y VDD VSS, the kit's netlist Y A VDD VSS"),
        ("missing_device.spice", "of sg13_lv_nmos gate on net an"),
    ],
)
def test_a_wrong_extraction_is_refused_in_one_line_naming_the_cell(case, says):
    with pytest.raises(ExtractError) as error:
        check_file("cell_buf", PLAIN_TEXT, FOLDER / case)
    text = str(error.value)
    assert text.startswith("cell_buf: ") and says in text and "\n" not in text


@pytest.mark.parametrize("factor, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_total_width_may_differ_by_1_pct(factor, accepted):
    text = (FOLDER / "split.spice").read_text().replace("w=0.64u", f"w={0.64 * factor:.7f}u")
    if accepted:
        compare("cell_buf", PLAIN_TEXT, text)
    else:
        with pytest.raises(ExtractError, match="sg13_lv_pmos gate on net a,"):
            compare("cell_buf", PLAIN_TEXT, text)


def test_a_device_the_plain_netlist_lacks_is_refused():
    text = (FOLDER / "split.spice").read_text().replace("Cw0 A VSS", "X6 VSS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nCw0 A VSS")
    with pytest.raises(ExtractError, match="0.72 um of sg13_lv_nmos gate on net a, the kit's netlist 0.42 um"):
        compare("cell_buf", PLAIN_TEXT, text)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt cell_buf Y A VDD VSS\nXN0 an A VSS VSS sg13_lv_nmos w=0.42u\n"])
def test_a_garbled_or_empty_file_is_refused(text):
    with pytest.raises(ExtractError, match="^cell_buf: "):
        compare("cell_buf", PLAIN_TEXT, text)


def test_an_unreadable_width_is_refused():
    text = (FOLDER / "split.spice").read_text().replace("w=0.64u", "w=wide")
    with pytest.raises(ExtractError, match="X1 has no readable w"):
        compare("cell_buf", PLAIN_TEXT, text)


@pytest.mark.parametrize("word, value", [("0.42u", 0.42e-6), ("420.00n", 420e-9), ("1e-6", 1e-6), ("2Meg", 2e6), ("3.5fF", 3.5e-15)])
def test_spice_numbers(word, value):
    assert spice_number(word) == pytest.approx(value)


def test_the_kits_cells_pass_against_their_own_netlist(kit):
    # the plain netlist compared with itself: every cell's subcircuit and widths are read
    text = kit.netlist.read_text()
    for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1"):
        record = compare(cell, text, text)
        assert record["devices"] == record["plain_devices"] > 10


def test_a_bench_takes_the_plain_netlist_or_an_existing_extracted_file(tmp_path):
    assert netlist_file(tmp_path, "cell_buf", PLAIN) is None
    with pytest.raises(ExtractError, match="run oltherm extract first"):
        netlist_file(tmp_path, "cell_buf", EXTRACTED)
    path = tmp_path / "extracted" / "cell_buf.spice"
    path.parent.mkdir()
    path.write_text(PLAIN_TEXT)
    assert netlist_file(tmp_path, "cell_buf", EXTRACTED) == str(path.resolve())
