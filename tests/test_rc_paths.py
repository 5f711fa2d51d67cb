"""RF path resistance read from an extracted netlist"""

import pytest

import rc_paths
from tank_caps import NetlistError

NETLIST = """* extracted core with wire resistance
.subckt sousplit_core VREG VSS DP DN GP GN EN RANGE VTUNE
X1 vts__a vgp1 vts__a VSS sg13_lv_nmos w=4.5u l=0.15u rfmode=1
X2 vts__b vgn1 vts__b VSS sg13_lv_nmos w=4.5u l=0.15u rfmode=1
Rw1 vts__a vts__b 50
X3 vts__c vgp2 vts__d VSS sg13_lv_nmos w=4.5u l=0.15u rfmode=1
X4 vts__e vgn2 vts__e VSS sg13_lv_nmos w=4.5u l=0.15u rfmode=1
Rw2 vts__c vts__e 10
Rw3 vts__d vts__e 30
X5 VTUNE__a GP__v VTUNE__a VSS sg13_lv_nmos w=3u l=0.15u rfmode=1
X6 VTUNE__b GN__v VTUNE__b VSS sg13_lv_nmos w=3u l=0.15u rfmode=1
Rw4 VTUNE__a VTUNE__b 40
Rw5 GP GP__v 100
Rw6 GN GN__v 120
X7 DP__m ba__c cap_cmim l=11u w=11u
X8 ba__s range_b bb__s VSS sg13_lv_nmos w=22u l=0.13u rfmode=1
X9 DN__m bb__c cap_cmim l=11u w=11u
Rw7 ba__c ba__s 3
Rw8 bb__c bb__s 4
X10 DP__d GN__g cs__p VSS sg13_lv_nmos w=5u l=0.13u rfmode=1
X11 cs__n GP__g DN__d VSS sg13_lv_nmos w=5u l=0.13u rfmode=1
X12 cs__p cs__p cs__p VSS sg13_lv_nmos w=5u l=0.13u
Rw9 DP DP__d 2
Rw10 DN DN__d 6
Rw11 GP GP__g 5
Rw12 GN GN__g 8
Rw13 cs__p cs__n 1.5
Rw14 DP DP__m 0.5
Rw15 DN DN__m
+ 0.25
X13 DP__m vgp1__c cap_cmim l=21u w=21u
X14 DN__m vgn1__c cap_cmim l=21u w=21u
X15 DP__m vgp2__c cap_cmim l=21u w=21u
X16 DN__m vgn2__c cap_cmim l=21u w=21u
Rw16 vgp1__c vgp1 7
Rw17 vgn1__c vgn1 9
Rw18 vgp2__c vgp2 11
Rw19 vgn2__c vgn2 13
Cw1 DP DN 1f
.ends
"""


def netlist(text):
    return rc_paths.read_netlist(text)


def test_every_path_has_its_known_resistance():
    print("solving the small core")
    figures = rc_paths.paths(netlist(NETLIST))
    expected = {
        "r_var1_ohm": 50,
        "r_var2_ohm": 7.5,
        "r_var_end_ohm": 40,
        "r_bank_ohm": 7,
        "r_dp_drain_ohm": 2,
        "r_dn_drain_ohm": 6,
        "r_gp_gate_ohm": 5,
        "r_gn_gate_ohm": 8,
        "r_cs_ohm": 1.5,
        "r_feed_vgp1_ohm": 7,
        "r_feed_vgn1_ohm": 9,
        "r_feed_vgp2_ohm": 11,
        "r_feed_vgn2_ohm": 13,
        "r_feed_gp_end_ohm": 100,
        "r_feed_gn_end_ohm": 120,
        "r_dp_mim_ohm": 0.5,
        "r_dn_mim_ohm": 0.25,
    }
    assert list(figures) == list(expected)
    for name, ohms in expected.items():
        assert figures[name] == pytest.approx(ohms, rel=1e-9), name


def test_series_and_parallel_in_both_orders():
    wires = [("A", "M", 10), ("M", "B", 20), ("M", "B", 20), ("A", "X", 1), ("X", "M", 1)]
    print("solving a series and parallel network")
    forward = rc_paths.effective_resistance(wires, {"A"}, {"B"})
    backward = rc_paths.effective_resistance(wires, {"B"}, {"A"})
    assert forward == pytest.approx(10 / 6 + 10)
    assert backward == pytest.approx(forward)


def test_groups_are_joined_into_one_node():
    wires = [("A1", "B", 30), ("A2", "B", 60), ("A2", "C", 5)]
    assert rc_paths.effective_resistance(wires, {"A1", "A2"}, {"B"}) == pytest.approx(20)
    assert rc_paths.effective_resistance(wires, {"B"}, {"A1", "A2"}) == pytest.approx(20)


def test_shared_node_and_zero_ohm_wire_give_zero():
    wires = [("A", "B", 10)]
    assert rc_paths.effective_resistance(wires, {"A", "S"}, {"B", "S"}) == 0.0
    assert rc_paths.effective_resistance([("A", "B", 0.0)], {"A"}, {"B"}) == 0.0


def test_missing_net_or_unjoined_groups_fail():
    with pytest.raises(NetlistError, match="r_var1_ohm"):
        rc_paths.paths(netlist(NETLIST.replace("X2 vts__b vgn1", "X2 vts__b vgx1")))
    with pytest.raises(NetlistError, match="no wire joins"):
        rc_paths.effective_resistance([("A", "M", 1), ("N", "B", 1)], {"A"}, {"B"})
    with pytest.raises(NetlistError, match="empty"):
        rc_paths.effective_resistance([("A", "B", 1)], set(), {"B"})


def test_capacitance_only_or_garbled_netlist_fails():
    without_wires = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Rw", "+")))
    ground_ties = without_wires.replace(".ends", "Rfloat0 vts__a 0 1e15\nRfloat1 DP 0 1e15\n.ends")
    for text in (without_wires, ground_ties):
        with pytest.raises(NetlistError, match="rc"):
            rc_paths.paths(netlist(text))
    with pytest.raises(NetlistError):
        netlist(NETLIST.replace("Rw9 DP DP__d 2", "Rw9 DP DP__d two"))
    with pytest.raises(NetlistError):
        netlist(NETLIST.replace("Rw9 DP DP__d 2", "Rw9 DP"))
    with pytest.raises(NetlistError):
        netlist(NETLIST + "M1 a b c d nmos\n")
    with pytest.raises(NetlistError, match="MOS"):
        netlist(NETLIST.replace("X12 cs__p cs__p cs__p VSS", "X12 cs__p cs__p VSS"))


def test_net_names_ignore_case_and_pieces():
    assert rc_paths.net_of("VTS__A_N13422_N5450T0") == "VTS"
    assert rc_paths.net_of("NET_N68_45") == "NET_N68_45"
    lower = netlist(NETLIST.replace("Rw9 DP DP__d 2", "Rw9 dp dp__D 2"))
    assert rc_paths.paths(lower)["r_dp_drain_ohm"] == pytest.approx(2)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit) as stop:
        rc_paths.main()
    assert "missing" in str(stop.value)
