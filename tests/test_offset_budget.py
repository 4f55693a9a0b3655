import math
from pathlib import Path

import pytest

from kimladder import offset_budget as ob

CASES = Path(__file__).parent / "cases"

KIT_TEXT = """
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""

LADDER_TEXT = """# generated
1 integrating 3.4112 1.0000 1 47.635
1 input 0.8666 3.9363 1 23.983
1 damping 0.7792 4.3777 1 22.739
1 from_2 0.6000 5.6853 1 19.947
2 integrating 8.9526 1.0000 2 54.575
2 from_1 0.9874 9.0672 1 25.603
2 from_3 0.6000 14.9210 1 19.947
3 integrating 7.7959 1.0000 2 50.923
3 from_2 0.8389 9.2932 1 23.595
3 from_4 0.6000 12.9931 1 19.947
4 integrating 2.6266 1.0000 1 41.793
4 from_3 0.6620 3.9675 1 20.955
4 damping 0.6000 4.3777 1 19.947
"""


def test_devices_of_one_subcircuit():
    devices = ob.subcircuit_devices((CASES / "offset_budget_ota.spice").read_text())
    assert devices == [("xtail", "pmos", 160.0, 1.0), ("xinp", "pmos", 120.0, 1.0), ("xsnkp", "nmos", 90.0, 3.0)]


def test_missing_subcircuit_fails():
    with pytest.raises(ob.BudgetError, match="no subcircuit"):
        ob.subcircuit_devices(".subckt kl_bias a b\n.ends kl_bias\n")


def test_device_without_size_fails():
    with pytest.raises(ob.BudgetError, match="no w and l"):
        ob.subcircuit_devices(".subckt kl_ota a\nx1 d g s b sg13_lv_nmos w=1u ng=1\n.ends kl_ota\n")


def test_kit_figures():
    kit = ob.mismatch_figures(KIT_TEXT)
    assert kit[("nmos", "delvto")] == pytest.approx(3.9e-3)
    assert kit[("pmos", "factuo")] == pytest.approx(3.3e-3)


def test_kit_without_pmos_fails():
    with pytest.raises(ob.BudgetError, match="lacks"):
        ob.mismatch_figures(KIT_TEXT.replace("pmos", "xmos"))


def test_ladder_factors_known_answer():
    # Solved by hand from the DC charge balance of the same ladder without trim capacitors:
    # integrator 1 refers its offset x2.59, integrator 4 x1.05, and the DC gain is 1.0097.
    gain, factors = ob.ladder_factors(ob.ladder_branches(LADDER_TEXT))
    assert gain == pytest.approx(1.0097, abs=2e-4)
    assert factors[0] == pytest.approx(2.2458 / 1.5584 * 1.8157 / 1.0097, rel=1e-3)
    assert factors[3] == pytest.approx(1.262 / 1.2 / 1.0097, rel=1e-3)


def test_trim_capacitance_raises_integrator_4_alone():
    branches = ob.ladder_branches(LADDER_TEXT)
    _, plain = ob.ladder_factors(branches)
    _, trimmed = ob.ladder_factors(branches, trim_pf=0.189)
    assert trimmed[:3] == pytest.approx(plain[:3])
    assert trimmed[3] == pytest.approx(plain[3] * (1.262 + 0.189) / 1.262, rel=1e-6)


def test_ladder_with_missing_branch_fails():
    text = "\n".join(line for line in LADDER_TEXT.splitlines() if "from_3" not in line or line.startswith("4"))
    with pytest.raises(ob.BudgetError, match="integrator 2"):
        ob.ladder_branches(text)


def test_garbled_ladder_row_fails():
    with pytest.raises(ob.BudgetError, match="unreadable"):
        ob.ladder_branches(LADDER_TEXT + "x input abc\n")


def test_trim_capacitance_known_answer():
    text = "xc0p l0p platep cap_cmim w=10u l=10u\nxc0n l0n platen cap_cmim w=10u l=10u\n"
    assert ob.trim_capacitance(text) == pytest.approx(0.150 + 0.0016, rel=1e-9)


def test_budget_known_answer():
    devices = [("xinp", "pmos", 100.0, 1.0), ("xsnkp", "nmos", 25.0, 4.0)]
    kit = ob.mismatch_figures(KIT_TEXT)
    shifts = {("xinp", "delvto"): -1e-3, ("xinp", "factuo"): 0.0, ("xsnkp", "delvto"): 2e-3, ("xsnkp", "factuo"): 0.0}
    rows = ob.budget(devices, shifts, kit)
    assert rows[0]["share_mv"] == pytest.approx(0.22, rel=1e-9)
    assert rows[1]["share_mv"] == pytest.approx(2 * 0.39, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_share_in_either_order(order):
    devices = [("xa", "nmos", 1.0, 1.0), ("xb", "nmos", 100.0, 1.0)]
    devices = devices[::-1] if order else devices
    kit = ob.mismatch_figures(KIT_TEXT)
    shifts = {(name, term): (1e-3 if term == "delvto" else 0.0) for name, _, _, _ in devices for term in ("delvto", "factuo")}
    rows = ob.budget(devices, shifts, kit)
    largest = max(rows, key=lambda row: row["share_mv"])
    assert largest["device"] == "xa"
    assert largest["share_mv"] == pytest.approx(3.9)


def test_shifts_relative_to_base():
    devices = [("xinp", "pmos", 1.0, 1.0)]
    text = "offset_base = 1e-3\noffset_xinp_delvto = 2.5e-3\noffset_xinp_factuo = 0.5e-3\n"
    shifts = ob.read_shifts(text, devices)
    assert shifts[("xinp", "delvto")] == pytest.approx(1.5e-3)
    assert shifts[("xinp", "factuo")] == pytest.approx(-0.5e-3)


def test_missing_shift_fails():
    with pytest.raises(ob.BudgetError, match="no shift"):
        ob.read_shifts("offset_base = 0\noffset_xinp_delvto = 1e-3\n", [("xinp", "pmos", 1.0, 1.0)])


def test_unsettled_servo_fails():
    with pytest.raises(ob.BudgetError, match="did not settle"):
        ob.read_shifts("offset_base = 0.6\n", [])


def test_command_fails_without_netlist(tmp_path):
    assert ob.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"), "--workdir", str(tmp_path)]) == 1


def test_table_fails_without_runs(tmp_path):
    assert ob.main(["--table", str(tmp_path), "--output", str(tmp_path / "table.rst")]) == 1
