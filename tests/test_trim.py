import pytest

from labhar.trim import code_bits, read_rail, trim_code


def test_rail_on_target_keeps_mid_code():
    assert trim_code(1.2) == 8


def test_low_rail_raises_code_by_its_step_count():
    # 1.2 / 1.005**2 is two codes low
    assert trim_code(1.2 / 1.005**2) == 10
    assert trim_code(1.2 / 1.005**4) == 12


def test_high_rail_lowers_code():
    assert trim_code(1.2 * 1.005**3) == 5


def test_codes_clamp_at_both_ends():
    assert trim_code(1.05) == 15
    assert trim_code(1.35) == 0


def test_rail_outside_regulation_fails():
    with pytest.raises(ValueError):
        trim_code(0.6)
    with pytest.raises(ValueError):
        trim_code(2.5)
    with pytest.raises(ValueError):
        trim_code(float("nan"))
    with pytest.raises(ValueError):
        trim_code(None)


def test_read_rail_takes_the_printed_figure():
    log = "Circuit: trim\nrail_v = 1.1934\nDone\n"
    assert read_rail(log) == pytest.approx(1.1934)


def test_read_rail_fails_on_missing_or_garbled_input():
    with pytest.raises(ValueError):
        read_rail("Circuit: trim\nError: no such vector\n")
    with pytest.raises(ValueError):
        read_rail("rail_v = 1.19x\n")
    with pytest.raises(ValueError):
        read_rail("rail_v = 1.19\nrail_v = 1.20\n")


def test_code_bits_are_msb_first():
    assert code_bits(8) == [1, 0, 0, 0]
    assert code_bits(5) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        code_bits(16)
