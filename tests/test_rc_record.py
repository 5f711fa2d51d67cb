"""Tuning points read from the tuning bench's log"""

import rc_record

LOG = """Doing analysis at TEMP = 27.000000
period80            =  3.475612e-09 targ=  1.349897e-08 trig=  1.002336e-08
range 0 tune 0: f_ghz_end = 23.0175, vout_pk_mv_end = 628.999, vtap_pk_mv_end = 419.856, vreg_drift_mv = 0.3398
period80            =  3.281853e-09 targ=  1.328552e-08 trig=  1.000367e-08
range 0 tune 1: f_ghz_end = 24.3765, vout_pk_mv_end = 888.149, vtap_pk_mv_end = 482.266, vreg_drift_mv = 0.3337
Error: measure  period80  (TRIG) : out of interval
range 1 tune 0: f_ghz_end = 24.3765, vout_pk_mv_end = 2.1e-07, vtap_pk_mv_end = 1e-07, vreg_drift_mv = 0.1
period80            =  3.2e-09 targ=  1.3e-08 trig=  1.0e-08
range 1 tune 1: f_ghz_end = nan, vout_pk_mv_end = 810.5
"""


def test_points_with_counted_periods_keep_their_figures():
    print("reading a log of four points")
    points = rc_record.read_points(LOG)
    assert points[(0, 0)] == (23.0175, 628.999)
    assert points[(0, 1)] == (24.3765, 888.149)


def test_a_failed_period_or_garbled_frequency_is_no_figure():
    points = rc_record.read_points(LOG)
    assert points[(1, 0)] == (None, 2.1e-07)
    assert points[(1, 1)] == (None, 810.5)


def test_missing_points_and_empty_log_fail():
    points = rc_record.read_points(LOG.split("range 0 tune 1")[0])
    assert points[(0, 1)] == (None, None)
    assert all(point == (None, None) for point in rc_record.read_points("").values())


def test_difference_is_rc_against_c_with_its_sign():
    assert rc_record.difference(22.0, 20.0) == "+10.00"
    assert rc_record.difference(20.0, 22.0) == "-9.09"
    assert rc_record.difference(None, 20.0) == "failed"
    assert rc_record.difference(20.0, None) == "failed"
    assert rc_record.shown(None, 3) == "failed"


def test_summary_names_the_largest_difference_in_either_order():
    c = {end: (24.0, 600.0) for end in rc_record.ENDS}
    first = {**c, (0, 0): (23.0, 500.0), (1, 1): (23.9, 500.0)}
    last = {**c, (0, 0): (23.9, 500.0), (1, 1): (23.0, 500.0)}
    assert "4.17% (range 0, VTUNE 0.1 V)" in rc_record.summary({"c": c, "rc": first})
    assert "4.17% (range 1, VTUNE 1.0 V)" in rc_record.summary({"c": c, "rc": last})
    dead = {end: (None, 4e-6) for end in rc_record.ENDS}
    assert "did not oscillate" in rc_record.summary({"c": c, "rc": dead})


def test_drift_over_the_bench_limit_is_named_in_either_order():
    log = ("range 0 tune 0: f_ghz_end = 23, vreg_drift_mv = 2.25, power_mw_end = 7\n"
           "range 0 tune 1: f_ghz_end = 24, vreg_drift_mv = 0.4\n")
    assert rc_record.largest_drift(log) == 2.25
    assert rc_record.largest_drift("\n".join(reversed(log.splitlines()))) == 2.25
    assert rc_record.largest_drift("nothing here") is None
    sentences = rc_record.settling({"c": 0.05, "rc": 2.25})
    assert len(sentences) == 1 and "rc run" in sentences[0] and "2.25 mV" in sentences[0]
