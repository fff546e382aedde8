import pytest

from measure import MeasureError
from model import replay

PARAMETERS = {"c_code0": 760e-15, "c_bit0": 21e-15, "c_bit1": 42e-15, "c_bit2": 84e-15, "c_bit3": 168e-15}
NOMINAL = {"c_code0_ff": 220e-15, "c_bit0_ff": 20e-15, "c_bit1_ff": 40e-15, "c_bit2_ff": 80e-15, "c_bit3_ff": 160e-15}


def bank_log(folder, name, code0, bits):
    run = folder / "spec" / "bank" / name
    run.mkdir(parents=True)
    lines = [f"c_code0_ff = {code0}"] + [f"c_bit{bit}_ff = {value}" for bit, value in enumerate(bits)]
    (run / "run.log").write_text("\n".join(lines) + "\n")


# BANK SAMPLES
def test_drawn_bank_scales_each_bit_and_moves_code0():
    drawn = {"c_code0_ff": 230e-15, "c_bit0_ff": 22e-15, "c_bit1_ff": 40e-15, "c_bit2_ff": 76e-15,
             "c_bit3_ff": 160e-15}
    sample = replay.sample_parameters(PARAMETERS, NOMINAL, drawn)
    assert sample["c_bit0"] == pytest.approx(21e-15 * 1.1)
    assert sample["c_bit1"] == pytest.approx(42e-15)
    assert sample["c_bit2"] == pytest.approx(84e-15 * 0.95)
    assert sample["c_code0"] == pytest.approx(770e-15)
    assert PARAMETERS["c_bit0"] == 21e-15


def test_bank_samples_in_sample_order(tmp_path):
    # sample 10 must follow sample 9, not sample 1
    for index in (1, 10, 9, 2):
        bank_log(tmp_path, f"slow_sample_{index}", 200 + index, [20, 40, 80, 160])
    bank_log(tmp_path, "tt_sample_1", 999, [20, 40, 80, 160])
    found = replay.bank_samples(tmp_path, "slow", 4)
    assert [round(bank["c_code0_ff"] * 1e15) for bank in found] == [201, 202, 209, 210]


def test_too_few_bank_samples_fail(tmp_path):
    bank_log(tmp_path, "fast_sample_1", 200, [20, 40, 80, 160])
    with pytest.raises(MeasureError):
        replay.bank_samples(tmp_path, "fast", 2)


def test_garbled_bank_log_fails(tmp_path):
    bank_log(tmp_path, "tt_sample_1", 200, [20, 40, 80, 160])
    log = tmp_path / "spec" / "bank" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("c_bit2_ff = 80", "c_bit2_ff = eighty"))
    with pytest.raises(MeasureError):
        replay.bank_samples(tmp_path, "tt", 1)


# DRIFT
def test_margin_is_the_nearer_edge_and_negative_outside():
    parameters = {**PARAMETERS, "c_control": 80e-15, "control_center": 0.6, "control_width": 0.24,
                  "c_temp0": 0.0, "c_temp1": 0.0, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0}
    margins = [replay.edge_margin(parameters, code, 27.0, 0.6) for code in range(16)]
    best = max(range(16), key=lambda code: margins[code])
    assert margins[best] > 0
    assert min(margins) < 0


def test_supply_drift_lowers_the_worst_margin():
    parameters = {**PARAMETERS, "c_control": 80e-15, "control_center": 0.6, "control_width": 0.24,
                  "c_temp0": 0.0, "c_temp1": 0.0, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0}
    code = max(range(16), key=lambda code: replay.edge_margin(parameters, code, 27.0, 0.6))
    still = replay.drifted_margin(parameters, code)
    pushed = replay.drifted_margin({**parameters, "c_large1": 110e-15}, code)
    assert pushed < still
