# =============================================================================
# test_ports.py  join check of the loop logic and the analog top
# =============================================================================
from pathlib import Path

import pytest

from kazclk import ports
from kazclk.ports import PortError, logic_ports, unjoined

CASES = Path(__file__).parent / "cases"
TOP = (CASES / "ports_top.sp").read_text()

LOGIC = {"clk_ref": ("input", 1), "rst_n": ("input", 1), "bbpd_q": ("input", 1), "div_clk": ("input", 1),
         "reg_we": ("input", 1), "reg_addr": ("input", 5), "reg_wdata": ("input", 16),
         "reg_rdata": ("output", 16), "div_p": ("output", 5), "div_rst": ("output", 1),
         "dtc_c": ("output", 3), "dtc_f": ("output", 6), "dac_d": ("output", 6), "dac_dith": ("output", 1),
         "band": ("output", 4), "en_bias": ("output", 1), "en_ldo": ("output", 1), "en_dac": ("output", 1),
         "en_ring": ("output", 1), "en_dtc": ("output", 1), "fine_word": ("output", 12),
         "gear": ("output", 3), "out_s": ("output", 2), "lock": ("output", 1), "cal_fail": ("output", 1)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_every_pin_joined():
    assert unjoined(LOGIC, TOP) == []


def test_missing_port_is_unjoined():
    text = TOP.replace("bbpd_sign div_clk\n+ div_p4", "bbpd_sign\n+ div_p4")
    assert text != TOP
    assert unjoined(LOGIC, text) == ["div_clk"]


def test_port_connected_to_nothing_is_unjoined():
    text = TOP.replace("bbpd_sign div_clk\n+      dtc_c2", "bbpd_sign div_x\n+      dtc_c2")
    assert text != TOP
    assert unjoined(LOGIC, text) == ["div_clk"]


def test_two_lost_pins_in_table_order():
    text = TOP.replace("xring  en_ring band3", "xring  en_x band3").replace(" div_p2 div_p1 div_p0 div_rst div_out",
                                                                        " div_p2 div_p1 div_p0 div_x div_out")
    assert unjoined(LOGIC, text) == ["div_rst", "en_ring"]


def test_project_rtl_ports():
    read = logic_ports()
    assert read["div_clk"] == ("input", 1)
    assert read["reg_addr"] == ("input", 5)
    assert read["div_p"] == ("output", 5)
    assert len(read) == len(LOGIC)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_port_in_no_table_raises():
    with pytest.raises(PortError, match="in no join table: spare"):
        unjoined(dict(LOGIC, spare=("input", 1)), TOP)


def test_port_the_logic_lacks_raises():
    logic = dict(LOGIC)
    del logic["div_clk"]
    with pytest.raises(PortError, match="lacks: div_clk"):
        unjoined(logic, TOP)


def test_width_or_direction_off_raises():
    with pytest.raises(PortError, match="dac_d is output \\[5\\]"):
        unjoined(dict(LOGIC, dac_d=("output", 5)), TOP)
    with pytest.raises(PortError, match="div_clk is output"):
        unjoined(dict(LOGIC, div_clk=("output", 1)), TOP)


def test_missing_top_raises():
    with pytest.raises(PortError, match="no subckt kazclk"):
        unjoined(LOGIC, TOP.replace("kazclk", "other"))


def test_unterminated_top_raises():
    with pytest.raises(PortError, match="no .ends"):
        unjoined(LOGIC, TOP.replace(".ends kazclk", ""))


def test_unreadable_rtl_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kazclk_logic (input logic a;\n")
    with pytest.raises(PortError, match="yosys could not read"):
        logic_ports([broken])


def test_pin_lists_follow_the_table():
    assert ports.INPUT_PINS == ["ref_clk", "bbpd_sign", "div_clk"]
    assert ports.OUTPUT_PINS[:6] == ["div_p4", "div_p3", "div_p2", "div_p1", "div_p0", "div_rst"]
    assert len(ports.OUTPUT_PINS) == 33
