import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("logic_spice", ROOT / "scripts/logic_spice.py")
logic_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_spice)

CASES = ROOT / "tests" / "cases"
KIT = CASES / "logic_spice_kit.spice"
RAW = CASES / "logic_spice_raw.spice"
USED = {"sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1",
        "sky130_fd_sc_hd__tapvpwrvgnd_1"}


def junctions(line):
    return dict(word.split("=") for word in line.split() if word.split("=")[0] in ("ad", "as", "pd", "ps"))


def test_kit_cells():
    cells = logic_spice.kit_cells(KIT)
    assert set(cells) == USED | {"sky130_fd_sc_hd__buf_1"}
    assert cells["sky130_fd_sc_hd__inv_1"][0].split()[2:] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(cells["sky130_fd_sc_hd__and2_1"]) == 8
    assert cells["sky130_fd_sc_hd__tapvpwrvgnd_1"][-1] == ".ends"


@pytest.mark.parametrize("width, area, perimeter", [("650000u", 0.1885, 1.88), ("1e+06u", 0.29, 2.58),
                                                    ("420000u", 0.1218, 1.42)])
def test_junctions_from_width(width, area, perimeter):
    # widths in the kit's scaled microns, 0.29 um of diffusion beyond the gate
    line = f"X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w={width} l=150000u"
    found = junctions(logic_spice.with_junctions(line))
    assert float(found["ad"]) == pytest.approx(area) and float(found["as"]) == pytest.approx(area)
    assert float(found["pd"]) == pytest.approx(perimeter) and float(found["ps"]) == pytest.approx(perimeter)


@pytest.mark.parametrize("line", ["XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u",
                                  ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                                  "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6"])
def test_junctions_left_alone(line):
    assert logic_spice.with_junctions(line) == line


def test_device_without_width():
    with pytest.raises(logic_spice.NetlistError, match="no width"):
        logic_spice.with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=150000u")


def test_stubs_follow_the_kit_port_order():
    text = logic_spice.stubs(logic_spice.kit_cells(KIT), {"sky130_fd_sc_hd__and2_1"})
    assert "module sky130_fd_sc_hd__and2_1 (A, B, VGND, VNB, VPB, VPWR, X);" in text
    assert text.count("inout") == 7


@pytest.mark.parametrize("net, name", [("\\select$2", "select_2"), ("count[1]", "count[1]"), ("a.b", "a_b")])
def test_spice_name(net, name):
    assert logic_spice.spice_name(net) == name


def test_wrap_known_netlist():
    text = logic_spice.wrap(RAW.read_text(), logic_spice.kit_cells(KIT), USED)
    lines = text.splitlines()
    assert ".subckt pawl_chop_clock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH" in lines
    body = lines[lines.index(".subckt pawl_chop_clock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH") + 1:
                 lines.index(".ends pawl_chop_clock")]
    assert body == ["X0 CHOP EN VSS VSS VDD VDD request sky130_fd_sc_hd__and2_1",
                    "X1 CLK request VSS VSS VDD VDD gated sky130_fd_sc_hd__and2_1",
                    "X2 CDIV0 CDIV1 VSS VSS VDD VDD select_2 sky130_fd_sc_hd__and2_1",
                    "X3 gated VSS VSS VDD VDD PH sky130_fd_sc_hd__inv_1",
                    "X4 VSS VSS VDD VDD net _NC0 sky130_fd_sc_hd__conb_1",
                    "X5 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1"]
    # the used cells follow, every MOS with its junctions, and no unused cell
    assert "sky130_fd_sc_hd__buf_1" not in text
    assert sum(line.startswith(".subckt sky130_fd_sc_hd__") for line in lines) == 4
    devices = [line for line in lines if "sky130_fd_pr__" in line and "fet" in line]
    assert len(devices) == 8 and all("ad=" in line and "ps=" in line for line in devices)


def test_wrap_refuses_a_source():
    raw = RAW.read_text().replace("X5 VSS VDD", "V0 ph net 0\nX5 VSS VDD")
    with pytest.raises(logic_spice.NetlistError, match="source"):
        logic_spice.wrap(raw, logic_spice.kit_cells(KIT), USED)


def test_wrap_refuses_an_unknown_line():
    raw = RAW.read_text().replace("X5 VSS VDD", "R0 ph net 10\nX5 VSS VDD")
    with pytest.raises(logic_spice.NetlistError, match="unexpected"):
        logic_spice.wrap(raw, logic_spice.kit_cells(KIT), USED)


def test_wrap_refuses_an_unlisted_cell():
    raw = RAW.read_text().replace("ph sky130_fd_sc_hd__inv_1", "ph sky130_fd_sc_hd__buf_1")
    with pytest.raises(logic_spice.NetlistError, match="unexpected"):
        logic_spice.wrap(raw, logic_spice.kit_cells(KIT), USED)


@pytest.mark.parametrize("port", ["clk", "cdiv.1", "ph"])
def test_wrap_missing_port(port):
    raw = RAW.read_text().replace(f" {port} ", " other ")
    with pytest.raises(logic_spice.NetlistError, match="no cell reaches"):
        logic_spice.wrap(raw, logic_spice.kit_cells(KIT), USED)
