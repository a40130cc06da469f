import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import seq_power as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "fagus_seq"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _000_
*2 open
*3 net1

*D_NET *1 0.00150
*CONN
*END

*D_NET *2 0.00200
*CONN
*END

*D_NET a[2] 0.00050
*CONN
*END
"""


def netlist():
    spef = bench.read_spef(SPEF)
    return bench.routed_netlist((CASES / "seq_routed_small.v").read_text(), KIT, spef)


def test_pins_follow_the_kit_order_and_ports_keep_their_names():
    routed, _ = netlist()
    flop = next(line for line in routed.splitlines() if line.endswith("sky130_fd_sc_hd__dfrtp_1"))
    # CLK D RESET_B VGND VNB VPB VPWR Q, with Q merged into the rdy port by the assign
    assert flop.split()[1:-1] == ["clk", "n__000_", "n_net1", "vss", "vss", "vdd", "vdd", "rdy"]
    inverter = next(line for line in routed.splitlines() if line.endswith("sky130_fd_sc_hd__inv_1"))
    assert inverter.split()[1] == "a2"


def test_wire_capacitance_lands_on_its_node():
    routed, _ = netlist()
    caps = dict(re.findall(r"^cw_\S+ (\S+) vss (\S+)$", routed, re.M))
    assert float(caps["n__000_"]) == pytest.approx(1.5e-15)
    assert float(caps["rdy"]) == pytest.approx(2.0e-15)
    assert float(caps["a2"]) == pytest.approx(0.5e-15)


def test_only_the_cells_used_are_copied_unchanged():
    _, kit = netlist()
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in kit
    assert kit.count(".subckt") == 3
    spare = KIT + ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    _, kit = bench.routed_netlist((CASES / "seq_routed_small.v").read_text(), spare, {})
    assert "buf_2" not in kit


def test_unknown_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.routed_netlist((CASES / "seq_routed_small.v").read_text(), KIT.split(".subckt sky130_fd_sc_hd__conb_1")[0], {})


def test_spef_without_unit_fails():
    with pytest.raises(bench.BenchError):
        bench.read_spef("*D_NET *1 0.1\n")
