"""Tank-pin capacitance read from an extracted netlist"""

import pytest

import tank_caps
from tank_caps import NetlistError

NETLIST = """* extracted core
.subckt sousplit_core DP DN GP GN VSS
X0 DP GN CS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 DP VSS 2.0e-15
Cw1 DN VSS 1.5f
Cw2 DP DN 0.5f
C3 GP VSS 4f
Cw4 GN VSS
+ 3.0e-15
.ends
"""


def test_sums_every_capacitor_at_each_pin():
    totals = tank_caps.node_capacitance(NETLIST, ["DP", "DN", "GP", "GN"])
    assert totals["DP"] == pytest.approx(2.5)
    assert totals["DN"] == pytest.approx(2.0)
    assert totals["GP"] == pytest.approx(4.0)
    assert totals["GN"] == pytest.approx(3.0)


def test_pieces_of_a_net_add_up():
    pieces = """Rw0 DP DP__label0xt1 1.5
Cw0 DP__label0xt1 VSS__label5xt2 2f
Cw1 dp__label0xn3 DN__label2xt0 0.5f
Cw2 DP__label0xt1 DP__label0xn3 1f
Cw3 DPX VSS 7f
"""
    totals = tank_caps.node_capacitance(pieces, ["DP", "DN"])
    assert totals["DP"] == pytest.approx(3.5)
    assert totals["DN"] == pytest.approx(0.5)


def test_mismatch_is_a_share_of_the_smaller_in_both_orders():
    assert tank_caps.mismatch_pct(2.5, 2.0) == pytest.approx(25.0)
    assert tank_caps.mismatch_pct(2.0, 2.5) == pytest.approx(25.0)
    assert tank_caps.mismatch_pct(3.0, 3.0) == 0.0


def test_report_names_each_figure():
    lines = tank_caps.report(NETLIST)
    assert "cap_dp_ff = 2.5000" in lines
    assert "dp_dn_mismatch_pct = 25.0000" in lines
    assert "gp_gn_mismatch_pct = 33.3333" in lines


def test_units_and_garbled_values():
    assert tank_caps.farads("2.3e-16") == pytest.approx(2.3e-16)
    assert tank_caps.farads("12fF") == pytest.approx(12e-15)
    assert tank_caps.farads("0.5p") == pytest.approx(0.5e-12)
    for text in ("two", "1x", "3meg"):
        with pytest.raises(NetlistError):
            tank_caps.farads(text)


def test_missing_pin_or_unreadable_line_fails():
    with pytest.raises(NetlistError):
        tank_caps.report(NETLIST.replace("C3 GP VSS 4f", ""))
    with pytest.raises(NetlistError):
        tank_caps.node_capacitance("Cw0 DP\n", ["DP"])
    with pytest.raises(NetlistError):
        tank_caps.node_capacitance("+ 1f\n", ["DP"])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit) as stop:
        tank_caps.main()
    assert "missing" in str(stop.value)
