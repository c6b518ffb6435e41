import math

import pytest

from tools import enc_budget

TABLE = """onoise_total = 4.0e-03
onoise_total.m.xdut.xcore.xxkrum_m4.msky130_fd_pr__nfet_01v8 = 3.0e-03
onoise_total.m.xdut.xcore.xxkrum_m4.msky130_fd_pr__nfet_01v8.1overf = 1.0e-04
onoise_total.m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8 = 2.0e-03
onoise_total.m.xdut.xcore.xxcsa_m1.msky130_fd_pr__nfet_01v8 = 1.0e-03
"""


def test_names_follow_the_schematic():
    assert enc_budget.device_name("xcore.xxkrum_m4") == "core krum M4"
    assert enc_budget.device_name("xbias.xm2") == "bias M2"


def test_contributions_leave_out_the_parts_of_a_device():
    total, found = enc_budget.contributions(TABLE)
    assert total == pytest.approx(4.0e-3)
    assert found == pytest.approx({"core krum M4": 3.0e-3, "bias M2": 2.0e-3, "core csa M1": 1.0e-3})


def test_budget_in_electrons_ranks_the_largest_first():
    total, found = enc_budget.contributions(TABLE)
    # 60 mV/fC: 3 mV is 0.05 fC, about 312 electrons
    rows = enc_budget.budget(total, found, 60e12, 2)
    assert [row[0] for row in rows] == ["core krum M4", "bias M2", "all others", "total"]
    assert rows[0][1] == pytest.approx(3e-3 / 60e12 / 1.602177e-19)
    assert rows[0][2] == pytest.approx(9 / 16)
    assert rows[2][1] == pytest.approx(math.sqrt(16 - 9 - 4) * 1e-3 / 60e12 / 1.602177e-19)
    assert rows[-1][1] == pytest.approx(4e-3 / 60e12 / 1.602177e-19)


def test_charge_gain_takes_the_last_printed_value():
    assert enc_budget.charge_gain("charge_gain_mv_fc = 50\ncharge_gain_mv_fc = 64.5\n") == pytest.approx(64.5e12)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "garbage = 1\n"])
def test_a_table_without_total_or_devices_fails(text):
    with pytest.raises(enc_budget.BudgetError):
        enc_budget.contributions(text)


def test_a_log_without_gain_fails():
    with pytest.raises(enc_budget.BudgetError):
        enc_budget.charge_gain("enc_e = 150\n")
    with pytest.raises(enc_budget.BudgetError):
        enc_budget.budget(1e-3, {"a": 1e-3}, 0.0, 1)
