from pathlib import Path

import numpy as np
import pytest

from labhar import model_fit

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_read_from_log():
    log = "Circuit: x\niout_ua = 93.46\niin_ua = -12.5\nother = 3\n"
    assert model_fit.read_figures(log, ["iout_ua", "iin_ua"]) == {"iout_ua": 93.46, "iin_ua": -12.5}


def test_missing_garbled_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        model_fit.read_figures("Error: timestep too small\n", ["iout_ua"])
    with pytest.raises(ValueError):
        model_fit.read_figures("iout_ua = 9.3.1\n", ["iout_ua"])
    with pytest.raises(ValueError):
        model_fit.read_figures("iout_ua = nan\n", ["iout_ua"])
    with pytest.raises(ValueError):
        model_fit.read_figures("iout_ua = 1\niout_ua = 2\n", ["iout_ua"])


def test_thevenin_recovers_source():
    # 3.9 V behind 40 kohm
    levels = [0.6, 0.9]
    vth, rth = model_fit.thevenin(levels, [(3.9 - v) / 40e3 * 1e6 for v in levels])
    assert vth == pytest.approx(3.9)
    assert rth == pytest.approx(40e3)


def test_thevenin_refuses_rising_current():
    with pytest.raises(ValueError):
        model_fit.thevenin([0.6, 0.9], [80.0, 90.0])


def test_clamp_from_resistive_knee():
    # 2 uA below a 1.04 V knee, then 40 ohm
    volts = np.arange(1.0, 1.1301, 0.001)
    shunt = 2 + np.maximum(volts - 1.04, 0) / 40 * 1e6
    knee, resistance = model_fit.clamp(volts, shunt)
    assert resistance == pytest.approx(40, rel=0.01)
    assert knee == pytest.approx(1.04 - 2e-6 * 40, abs=2e-5)


def test_clamp_without_knee_fails():
    volts = np.arange(1.0, 1.13, 0.001)
    with pytest.raises(ValueError):
        model_fit.clamp(volts, np.full_like(volts, 3.0))
    with pytest.raises(ValueError):
        model_fit.clamp(volts[::-1], 2 + np.maximum(volts[::-1] - 1.04, 0) / 40 * 1e6)


def test_limiter_curve_removes_displacement(tmp_path):
    # 25 pF on a 5 mV/us ramp carries 0.125 uA, beside 3 uA of shunt
    time = np.arange(0, 30e-6, 10e-9)
    vrect = np.where(time < 4e-6, 0.8, 1.0 + 5e3 * (time - 4e-6))
    current = 3 + 25e-12 * np.gradient(vrect, time) * 1e6
    path = tmp_path / "limiter.dat"
    np.savetxt(path, np.column_stack([time, vrect, time, current]))
    volts, shunt = model_fit.limiter_curve(path, 25.0, 4.0)
    assert volts[0] >= 1.0
    assert np.all(np.diff(volts) > 0)
    assert shunt[5:-5] == pytest.approx(3.0, abs=1e-6)


def grid_points(levels=(0.5, 0.7, 0.9), ratios=(0.0, 1.5, 2.8)):
    # output falls linearly to zero at 3 VRECT, input is three times the output plus 20 uA
    points = []
    for level in levels:
        for ratio in ratios:
            iout = 100 * level * (3 - ratio)
            points.append((level, ratio, iout, 3 * iout + 20))
    return points


def test_pump_grid_tables_by_level_and_ratio():
    levels, ratios, iout, iin = model_fit.pump_grid(grid_points())
    assert levels == [0.5, 0.7, 0.9]
    assert ratios == [0.0, 1.5, 2.8]
    assert iout[1] == pytest.approx([210, 105, 14])
    assert iin[2] == pytest.approx([830, 425, 74])


def test_pump_grid_in_any_order():
    points = grid_points()
    assert model_fit.pump_grid(points[::-1]) == model_fit.pump_grid(points)
    shuffled = [points[k] for k in (4, 0, 8, 2, 6, 1, 7, 3, 5)]
    assert model_fit.pump_grid(shuffled) == model_fit.pump_grid(points)


def test_pump_grid_with_a_missing_point_fails():
    points = grid_points()
    with pytest.raises(ValueError):
        model_fit.pump_grid(points[:-1])
    with pytest.raises(ValueError):
        model_fit.pump_grid(points + [points[0]])
    with pytest.raises(ValueError):
        model_fit.pump_grid([])
    with pytest.raises(ValueError):
        model_fit.pump_grid(grid_points(levels=(0.7,)))


def test_pump_grid_output_rising_with_storage_fails():
    points = grid_points()
    # the 0.7 V level at ratio 1.5 above its empty-node output
    points[4] = (0.7, 1.5, 230.0, 710.0)
    with pytest.raises(ValueError):
        model_fit.pump_grid(points)


def test_pump_grid_garbled_point_fails():
    points = grid_points()
    points[3] = (0.7, 0.0, float("nan"), 650.0)
    with pytest.raises(ValueError):
        model_fit.pump_grid(points)
    points = grid_points()
    points[3] = (0.7, 0.0, 210.0, 0.0)
    with pytest.raises(ValueError):
        model_fit.pump_grid(points)


def test_params_include_flattens_level_by_level():
    levels, ratios, iout, iin = model_fit.pump_grid(grid_points())
    params = model_fit.ChainParams({"RING_MIN_V": 0.5}, {
        "pump_vrect_v": levels, "pump_ratio": ratios,
        "pump_iout_ua": [value for row in iout for value in row],
        "pump_iin_ua": [value for row in iin for value in row],
        "side_vstore_v": [1.0, 2.0], "side_ua": [0.5, 1.0]})
    text = model_fit.params_include(params)
    assert "localparam int PUMP_LEVELS = 3;" in text
    assert "localparam int PUMP_RATIOS = 3;" in text
    # level 0.7 V (second row), ratio 2.8 (third column)
    assert "    5: pump_iout_ua = 14;" in text
    params.tables["pump_iin_ua"] = params.tables["pump_iin_ua"][:-1]
    with pytest.raises(ValueError):
        model_fit.params_include(params)


DECK = """LABHAR model: test deck
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lmatch.inc
.param v_level=0.8
.param v_store=2.0
Vrect VRECT 0 {v_level}
"""


def test_deck_copy_sets_params_and_paths():
    copy = model_fit.deck_copy(DECK, {"v_level": 0.7, "v_store": 1.89},
                               {"SIGNOFF_HEADER": "/run/header.spice",
                                "SIGNOFF_NETLIST": "/run/cells.spice", "ROOT": "/project"})
    lines = copy.splitlines()
    assert lines[0] == "LABHAR model: test deck"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".include /project/benches/lmatch.inc"]
    assert ".param v_level=0.7" in lines
    assert ".param v_store=1.89" in lines
    assert "Vrect VRECT 0 {v_level}" in lines


def test_deck_copy_with_unknown_param_or_path_fails():
    paths = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "ROOT": "r"}
    with pytest.raises(ValueError):
        model_fit.deck_copy(DECK, {"v_hold": 2.0}, paths)
    with pytest.raises(ValueError):
        model_fit.deck_copy(DECK + ".param v_level=0.9\n", {"v_level": 0.7}, paths)
    with pytest.raises(ValueError):
        model_fit.deck_copy(DECK, {"v_level": 0.7}, {"SIGNOFF_HEADER": "h", "ROOT": "r"})


def test_crossings_both_ways():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    rises, falls = model_fit.crossings(time, signal, np.full(11, 0.25))
    assert rises == pytest.approx([1.25, 6.25])
    assert falls == pytest.approx([4.75, 8.75])
    # the same signal upside down swaps the edges
    rises, falls = model_fit.crossings(time, 1 - signal, np.full(11, 0.75))
    assert rises == pytest.approx([4.75, 8.75])
    assert falls == pytest.approx([1.25, 6.25])


def test_reference_over_whole_bursts():
    # 127 ns bursts, enable high 74 ns of each, +25 uA while high and -15 uA while low
    figures = model_fit.reference_figures(CASES / "model_reference.dat", 2.5e-6, 3.5e-6)
    duty = 74 / 127
    assert figures["bursts"] == 7
    assert figures["window_us"] == pytest.approx(7 * 0.127)
    assert figures["duty"] == pytest.approx(duty, rel=1e-3)
    assert figures["i_store_ua"] == pytest.approx(25 * duty - 15 * (1 - duty), rel=2e-3)
    assert figures["vrect_v"] == pytest.approx(0.75, abs=1e-3)
    assert figures["rail_v"] == pytest.approx(1.1998)


def test_burst_window_differs_from_the_span():
    # the whole span gains part of a burst, and the burst window does not
    time, (vrect, enable, _, _, _, hold) = model_fit.read_columns(CASES / "model_reference.dat", 6)
    span = model_fit.window_average(time, hold, 2.5e-6, 3.5e-6) * 1e6
    whole = model_fit.reference_figures(CASES / "model_reference.dat", 2.5e-6, 3.5e-6)["i_store_ua"]
    assert abs(span - whole) > 0.2


def test_burst_window_with_the_ring_running_throughout():
    time = np.linspace(0, 1e-6, 1001)
    vrect = np.full_like(time, 0.8)
    window = model_fit.burst_window(time, vrect.copy(), vrect, 0.2e-6, 0.9e-6)
    assert (window["start"], window["stop"]) == pytest.approx((0.2e-6, 0.9e-6))
    assert window["bursts"] == 0
    assert window["duty"] == pytest.approx(1.0)
    window = model_fit.burst_window(time, 0 * vrect, vrect, 0.2e-6, 0.9e-6)
    assert window["duty"] == pytest.approx(0.0)


def test_burst_window_with_one_rise_fails():
    time = np.linspace(0, 1e-6, 1001)
    vrect = np.full_like(time, 0.8)
    enable = np.where((time > 0.3e-6) & (time < 0.5e-6), 0.0, 0.8)
    with pytest.raises(ValueError):
        model_fit.burst_window(time, enable, vrect, 0.2e-6, 0.9e-6)
    with pytest.raises(ValueError):
        model_fit.burst_window(time, enable, vrect, 0.2e-6, 1.2e-6)
    with pytest.raises(ValueError):
        model_fit.burst_window(time[::-1], enable, vrect, 0.2e-6, 0.9e-6)


def test_void_or_missing_reference_fails(tmp_path):
    data = np.loadtxt(CASES / "model_reference.dat")
    # NRST half-way up the rail
    halfway = data.copy()
    halfway[:, 9] = 0.6
    path = tmp_path / "halfway.dat"
    np.savetxt(path, halfway)
    with pytest.raises(ValueError):
        model_fit.reference_figures(path, 2.5e-6, 3.5e-6)
    # rail falling by 10 mV over the window
    drifting = data.copy()
    drifting[:, 7] = 1.2 - 0.01 * (data[:, 0] - 2.5e-6) / 1e-6
    path = tmp_path / "drifting.dat"
    np.savetxt(path, drifting)
    with pytest.raises(ValueError):
        model_fit.reference_figures(path, 2.5e-6, 3.5e-6)
    with pytest.raises(ValueError):
        model_fit.reference_figures(tmp_path / "absent.dat", 2.5e-6, 3.5e-6)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join((CASES / "model_reference.dat").read_text().splitlines()[:50]
                                 + ["2.6e-06 0.75 x"]) + "\n")
    with pytest.raises(ValueError):
        model_fit.reference_figures(garbled, 2.5e-6, 3.5e-6)


def test_supply_figures_from_ramp():
    figures = model_fit.supply_figures(CASES / "model_supply.dat", (440e-6, 500e-6), (0.5, 1.0, 1.5, 1.9))
    assert figures["rail_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["ldo_iq_ua"] == pytest.approx(1.0, abs=0.01)
    assert figures["dropout_v"] == pytest.approx(0.3, abs=0.02)
    assert figures["side_ua"] == pytest.approx([0.25, 0.5, 0.75, 0.95], abs=0.01)
    assert figures["v_rise"] == pytest.approx(2.0, abs=0.01)
    assert figures["v_fall"] == pytest.approx(1.7, abs=0.01)


def test_truncated_supply_file_fails(tmp_path):
    text = (CASES / "model_supply.dat").read_text().splitlines()
    broken = tmp_path / "supply.dat"
    broken.write_text("\n".join(text[:5] + [text[5][:20]]) + "\n")
    with pytest.raises(ValueError):
        model_fit.supply_figures(broken, (440e-6, 500e-6), (0.5, 1.0))
    with pytest.raises(ValueError):
        model_fit.supply_figures(tmp_path / "absent.dat", (440e-6, 500e-6), (0.5, 1.0))


def test_charge_record_read():
    held = "released = 1\nheld = 1\nvstore_v = 2.10000\nt_end_us = 890.0\nt_release_us = 812.5\n"
    record = model_fit.read_charge(held)
    assert record["t_release_us"] == pytest.approx(812.5)
    assert record["held"]
    stalled = "released = 0\nheld = 0\nvstore_v = 1.91\nt_end_us = 10000\n"
    record = model_fit.read_charge(stalled)
    assert record["t_release_us"] is None
    assert not record["held"]
    assert record["vstore_v"] == pytest.approx(1.91)
    # released, then the node sagged under the running MCU
    sagged = "released = 1\nheld = 0\nvstore_v = 1.878\nt_end_us = 2350\nt_release_us = 1350\n"
    record = model_fit.read_charge(sagged)
    assert record["t_release_us"] == pytest.approx(1350)
    assert not record["held"]


def test_charge_record_without_release_time_fails():
    with pytest.raises(ValueError):
        model_fit.read_charge("released = 1\nheld = 1\nvstore_v = 2.1\nt_end_us = 900\n")
    with pytest.raises(ValueError):
        model_fit.read_charge("released = 1\nvstore_v = 2.1\nt_end_us = 900\nt_release_us = 800\n")
    with pytest.raises(ValueError):
        model_fit.read_charge("vvp: error\n")


def test_charge_record_garbled_fails():
    with pytest.raises(ValueError):
        model_fit.read_charge("released = 2\nheld = 0\nvstore_v = 2.0\nt_end_us = 900\n")
    with pytest.raises(ValueError):
        model_fit.read_charge("released = 0\nheld = 1\nvstore_v = 2.0\nt_end_us = 900\n")
    with pytest.raises(ValueError):
        model_fit.read_charge("released = 1\nheld = 1\nvstore_v = 2.1\nt_end_us = 900\n"
                              "t_release_us = 950\n")
    with pytest.raises(ValueError):
        model_fit.read_charge("")


def test_error_is_relative_to_the_transistors():
    assert model_fit.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert model_fit.error_pct(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    # a model with the wrong sign is far off, not close
    assert model_fit.error_pct(-8.0, 8.0) == pytest.approx(200.0)


def test_error_against_zero_fails():
    with pytest.raises(ValueError):
        model_fit.error_pct(1.0, 0.0)


def test_thevenin_in_either_order():
    levels = [0.9, 0.6]
    vth, rth = model_fit.thevenin(levels, [(3.9 - v) / 40e3 * 1e6 for v in levels])
    assert (vth, rth) == pytest.approx((3.9, 40e3))


def test_error_in_either_order():
    # model above and below the transistors by the same current
    assert model_fit.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model_fit.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model_fit.error_pct(10.0, 20.0) == pytest.approx(50.0)
    assert model_fit.error_pct(20.0, 10.0) == pytest.approx(100.0)


def test_charge_trace_read(tmp_path):
    path = tmp_path / "charge.dat"
    path.write_text("# time_us vstore_v nrst_v vrail_v vrect_v\n"
                    "0.000 0.00000 0.00000 0.00000 0.00000\n"
                    "5.000 0.01000 0.00000 0.00000 0.90000\n"
                    "812.500 2.01100 1.19950 1.19950 0.74000\n")
    trace = model_fit.read_trace(path)
    assert trace["time_us"] == pytest.approx([0, 5, 812.5])
    assert trace["vstore_v"][-1] == pytest.approx(2.011)
    assert trace["nrst_v"] == pytest.approx([0, 0, 1.1995])


def test_missing_or_garbled_charge_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        model_fit.read_trace(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0.000 0.0 0.0 0.0 0.0\n5.000 0.01 x 0.0 0.9\n")
    with pytest.raises(ValueError):
        model_fit.read_trace(garbled)
    short = tmp_path / "short.dat"
    short.write_text("0.000 0.0 0.0 0.0\n5.000 0.01 0.0 0.9\n")
    with pytest.raises(ValueError):
        model_fit.read_trace(short)
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("5.000 0.0 0.0 0.0 0.0\n0.000 0.01 0.0 0.0 0.9\n")
    with pytest.raises(ValueError):
        model_fit.read_trace(backwards)


def test_ring_minimum_is_lowest_running_level():
    assert model_fit.ring_minimum([0.6, 0.7, 0.8, 0.9], [0.5]) == pytest.approx(0.6)
    assert model_fit.ring_minimum([0.9, 0.8, 0.7, 0.6], [0.5]) == pytest.approx(0.6)
    assert model_fit.ring_minimum([0.5, 0.6], []) == pytest.approx(0.5)


def test_ring_stopped_above_a_running_level_fails():
    with pytest.raises(ValueError):
        model_fit.ring_minimum([0.6, 0.8, 0.9], [0.7])
    with pytest.raises(ValueError):
        model_fit.ring_minimum([0.9], [0.5, 0.6, 0.7, 0.8])


def test_window_average_of_a_ramp():
    # a ramp from 0 to 10 over 10 s, averaged from 2.5 to 7.5 s between samples
    time = np.linspace(0, 10, 5)
    assert model_fit.window_average(time, time.copy(), 2.5, 7.5) == pytest.approx(5.0)
    assert model_fit.window_average(time, 10 - time, 0.0, 2.5) == pytest.approx(8.75)


def chain_inputs():
    volts = np.arange(1.0, 1.1301, 0.001)
    shunt = 2 + np.maximum(volts - 1.04, 0) / 40 * 1e6
    supply = {"v_rise": 2.0, "v_fall": 1.7, "rail_v": 1.2, "dropout_v": 0.07, "ldo_iq_ua": 1.1,
              "side_levels": [1.0, 2.0], "side_ua": [0.5, 1.0]}
    pump_off = {"iout_ua": -0.9, "iin_ua": 3.0, "divider_us": 0.17}
    return ([0.6, 0.9], [(3.9 - v) / 40e3 * 1e6 for v in (0.6, 0.9)], volts, shunt, 26.0,
            grid_points(), [], pump_off, {"v_stop": 0.728, "v_start": 0.772}, 2.0, supply)


def test_chain_params_carry_the_divider_and_the_stopped_pump():
    params = model_fit.chain_params(*chain_inputs())
    assert params.scalars["DIVIDER_G_US"] == pytest.approx(0.17)
    assert params.scalars["PUMP_OFF_G_US"] == pytest.approx(0.45)
    assert params.scalars["RING_STOP_RATIO"] == pytest.approx(0.364)
    assert params.scalars["RING_MIN_V"] == pytest.approx(0.5)
    assert params.tables["pump_iout_ua"][:3] == pytest.approx([150, 75, 10])


def test_chain_params_without_a_divider_draw_fails():
    inputs = list(chain_inputs())
    inputs[7] = {"iout_ua": -0.9, "iin_ua": 3.0, "divider_us": 0.0}
    with pytest.raises(ValueError):
        model_fit.chain_params(*inputs)
    inputs[7] = {"iout_ua": 0.5, "iin_ua": 3.0, "divider_us": 0.17}
    with pytest.raises(ValueError):
        model_fit.chain_params(*inputs)
