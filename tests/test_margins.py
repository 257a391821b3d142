from pathlib import Path

import numpy as np
import pytest

from bakdet import detector, margins, measure, stimulus

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9


# levels by symbol before

def stream(bits, values, points=40):
    """A level that holds values[k] over the symbol that ends at the edge deciding bit k, and jumps at each edge."""
    edges = [(k + 1) * PERIOD for k in range(len(bits))]
    time, level = [], []
    for k, value in enumerate(values):
        instants = np.linspace(k * PERIOD, (k + 1) * PERIOD - 1e-12, points)
        time.extend(instants)
        level.extend([value] * points)
    time.append(len(bits) * PERIOD + 1e-9)
    level.append(0.0)
    return np.array(time), np.array(level), edges


def test_levels_of_a_known_stream():
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 0]
    values = [9.0, -0.018, -0.030, 0.050, 0.060, -0.017, 0.049, -0.019, -0.025]
    time, level, edges = stream(bits, values)
    found = margins.symbol_levels(time, level, bits, edges, first=1)
    assert found == pytest.approx({"zero_after_zero": -0.025, "zero_after_one": -0.017,
                                   "one_after_zero": 0.049, "one_after_one": 0.060})


def test_lead_in_is_left_out():
    bits = [1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    values = [0.0, -0.001, -0.030, 0.050, 0.060, -0.018, -0.029, 0.051, 0.061, -0.019]
    time, level, edges = stream(bits, values)
    assert margins.symbol_levels(time, level, bits, edges, first=5)["zero_after_one"] == pytest.approx(-0.018)
    assert margins.symbol_levels(time, level, bits, edges, first=1)["zero_after_one"] == pytest.approx(-0.001)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_each_kind_in_either_order(order):
    pairs = [(-0.010, 0.040), (-0.020, 0.030)]
    first, second = (pairs[k] for k in order)
    bits = [1, 0, 1, 0, 1, 0, 0, 1, 1]
    values = [0.0, first[0], first[1], second[0], second[1], -0.05, -0.06, 0.07, 0.08]
    time, level, edges = stream(bits, values)
    found = margins.symbol_levels(time, level, bits, edges)
    assert found["zero_after_one"] == pytest.approx(-0.010)
    assert found["one_after_zero"] == pytest.approx(0.030)


def test_a_waveform_that_ends_early_fails():
    bits = [1, 0, 0, 1, 1, 0]
    time, level, edges = stream(bits, [0.0, -0.02, -0.03, 0.05, 0.06, -0.02])
    keep = time < edges[-1] - 1e-9
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        margins.symbol_levels(time[keep], level[keep], bits, edges)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "no_ones_after_ones"])
def test_a_garbled_waveform_fails(garble):
    bits = [1, 0, 0, 1, 1, 0]
    time, level, edges = stream(bits, [0.0, -0.02, -0.03, 0.05, 0.06, -0.02])
    if garble == "nan":
        level[50] = np.nan
    elif garble == "backwards":
        time[50], time[51] = time[51], time[50]
    elif garble == "short":
        time, level = time[:1], level[:1]
    else:
        bits[4] = 0
    with pytest.raises(measure.MeasurementError):
        margins.symbol_levels(time, level, bits, edges)


# a ber bench's folder

def write_run(folder, lp_of_symbol, symbols=24, rows=None, half=1.8, trim=(64, 0), threshold=(69, 1)):
    """A fast symbol run as the ber bench leaves it: deck, header, figures and waveforms."""
    mode = stimulus.FAST
    bits = stimulus.prbs7(symbols)
    run = detector.Detector(None, mode)
    stop = run.symbol_edge(symbols - 1) + mode.period
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fast_symbols.sp").write_text(f"title\nVhalf half_source 0 {half}\n.control\ntran 50p {stop:.6e} 0 0.5n\n.endc\n")
    (folder / "header.spice").write_text("* ss_cold vin_pp=0.4\n.param MC_MM_SWITCH=0\n")
    # the level holds over the symbol that ends at its deciding edge, and jumps 1 ps after it
    time, lp = [0.0], [0.0]
    for k in range(symbols):
        time.extend([run.symbol_edge(k) - mode.period + 1e-12, run.symbol_edge(k)])
        lp.extend([lp_of_symbol(k, bits)] * 2)
    time, lp = np.array(time + [stop]), np.array(lp + [0.0])
    table = np.zeros((time.size, len(detector.CLOCK_SIGNALS) + 1))
    table[:, 0], table[:, 1] = time, lp
    lines = ["time " + " ".join(detector.CLOCK_SIGNALS)] + [" ".join(f"{x:.9e}" for x in row) for row in table[:rows]]
    (folder / "fast_symbols.dat").write_text("\n".join(lines) + "\n")
    levels = [lp_of_symbol(k, bits) for k in range(stimulus.LEAD_IN_SYMBOLS, symbols)]
    (folder / "command.log").write_text(
        f"errors = 0\ntrim_code = {trim[0]}\ntrim_half_step = {trim[1]}\nthreshold_code = {threshold[0]}\n"
        f"threshold_half_step = {threshold[1]}\ntrim_residue_mv = 0.5\nchain_gain = 40\n"
        f"lowest_one_mv = {1e3 * min(v for v in levels if v > 0):.4f}\nhighest_zero_mv = {1e3 * max(v for v in levels if v < 0):.4f}\n")
    return bits


def level_by_kind(k, bits):
    """Ones after a zero at 40 + k mV, after a one at 60 + k; zeros after a one at -20 - k, after a zero at -40 - k."""
    before = bits[k - 1] if k else 0
    if bits[k]:
        return 1e-3 * ((40 if not before else 60) + k)
    return -1e-3 * ((20 if before else 40) + k)


def test_a_run_folder_gives_the_levels_of_its_stream(tmp_path):
    bits = write_run(tmp_path, level_by_kind)
    found = margins.read_symbol_run(tmp_path, "fast")
    counted = range(stimulus.LEAD_IN_SYMBOLS, len(bits))
    expected = {
        "zero_after_zero": -40 - min(k for k in counted if not bits[k] and not bits[k - 1]),
        "zero_after_one": -20 - min(k for k in counted if not bits[k] and bits[k - 1]),
        "one_after_zero": 40 + min(k for k in counted if bits[k] and not bits[k - 1]),
        "one_after_one": 60 + min(k for k in counted if bits[k] and bits[k - 1]),
    }
    assert found["levels_mv"] == pytest.approx(expected, abs=1e-6)
    assert (found["corner"], found["half_step"], found["threshold_steps"], found["mismatch"]) == ("ss_cold", True, 5, False)


def test_a_trim_on_the_half_step_counts_it(tmp_path):
    tmp = tmp_path
    write_run(tmp, level_by_kind, half=0.0, trim=(63, 1), threshold=(69, 0))
    found = margins.read_symbol_run(tmp, "fast")
    assert (found["threshold_steps"], found["half_step"], found["threshold"]) == (5, True, 5.5)
    write_run(tmp, level_by_kind, half=1.8, trim=(64, 1), threshold=(70, 0))
    with pytest.raises(measure.MeasurementError, match="threshold_half_step"):
        margins.read_symbol_run(tmp, "fast")
    write_run(tmp, level_by_kind, half=1.8, trim=(64, 0), threshold=(70, 1))
    assert margins.read_symbol_run(tmp, "fast")["threshold"] == 6.5


def test_step_at_the_corner_from_two_runs():
    low = {"threshold": 5.0, "levels_mv": {"zero_after_zero": -25.9, "zero_after_one": -17.9, "one_after_zero": 50.7, "one_after_one": 58.8}}
    high = {"threshold": 5.5, "levels_mv": {"zero_after_zero": -28.6, "zero_after_one": -20.6, "one_after_zero": 48.0, "one_after_one": 56.1}}
    assert margins.step_between(low, high) == pytest.approx(5.4)
    with pytest.raises(measure.MeasurementError, match="rising"):
        margins.step_between(high, low)
    high["levels_mv"]["one_after_one"] = 50.0
    with pytest.raises(measure.MeasurementError, match="not alike"):
        margins.step_between(low, high)


def test_a_truncated_run_fails(tmp_path):
    write_run(tmp_path, level_by_kind, rows=40)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        margins.read_symbol_run(tmp_path, "fast")


def test_a_run_without_its_deck_fails(tmp_path):
    write_run(tmp_path, level_by_kind)
    (tmp_path / "fast_symbols.sp").unlink()
    with pytest.raises(measure.MeasurementError, match="does not exist"):
        margins.read_symbol_run(tmp_path, "fast")


# margins and thresholds

def case(corner="tt", zeros=(-30.0, -22.0), ones=(50.0, 56.0), steps=3, half=False, step=7.0, offset=7.0, noise=4.0):
    return margins.Case(corner, "fast", steps, half, *zeros, *ones, step, "trim", offset, noise)


def test_margins_at_the_run_threshold():
    found = margins.kind_margins(case(), 3)
    assert found == pytest.approx({"zero_after_zero": (30 - 7) / 4, "zero_after_one": (22 - 7) / 4,
                                   "one_after_zero": (50 - 7) / 4, "one_after_one": (56 - 7) / 4})


def test_half_a_step_moves_margin_from_ones_to_zeros():
    found = margins.kind_margins(case(), 3.5)
    assert found["zero_after_one"] == pytest.approx((22 + 3.5 - 7) / 4)
    assert found["one_after_zero"] == pytest.approx((50 - 3.5 - 7) / 4)
    found = margins.kind_margins(case(steps=4, half=True), 4)
    assert found["zero_after_one"] == pytest.approx((22 - 3.5 - 7) / 4)


def test_a_threshold_is_whole_or_half_steps():
    with pytest.raises(measure.MeasurementError, match="half step"):
        margins.kind_margins(case(), 3.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_smaller_margin_in_either_order(order):
    cases = [case("a", zeros=(-30.0, -20.0)), case("b", zeros=(-21.0, -30.0))]
    value, worst_case, kind = margins.worst([cases[k] for k in order], 3)
    assert (worst_case.corner, kind, value) == ("a", "zero_after_one", pytest.approx((20 - 7) / 4))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_kind_in_either_order(order):
    cases = [case("ones", ones=(20.0, 18.0), zeros=(-40.0, -40.0)), case("zeros", ones=(80.0, 80.0), zeros=(-30.0, -12.0))]
    value, worst_case, kind = margins.worst([cases[k] for k in order], 3)
    assert (worst_case.corner, kind, value) == ("zeros", "zero_after_one", pytest.approx(5 / 4))


def test_the_zero_after_a_one_sets_the_threshold():
    cases = margins.read_cases(CASES / "margins_three_corners.csv")
    # settled zeros alone would pass at 3 steps: (25 - 7) / 3 = 6.0
    assert margins.worst(cases, 3)[1:] == (cases[1], "zero_after_one")
    # zeros after a one at ss_cold need 19 + 7 d - 7 >= 4.75 * 3 and ones after a zero at ff_hot
    # need 32 - 7 d - 7 >= 4.75 * 4, so 0.32 <= d <= 0.86 and only the half step fits
    assert margins.choose_threshold(cases, 4.75) == 3.5
    with pytest.raises(measure.MeasurementError, match="no threshold"):
        margins.choose_threshold(cases, 4.75, half_step=False)


def test_an_unreachable_target_fails():
    cases = margins.read_cases(CASES / "margins_three_corners.csv")
    with pytest.raises(measure.MeasurementError, match="no threshold"):
        margins.choose_threshold(cases, 9.0)


def test_ones_below_zeros_fail():
    with pytest.raises(measure.MeasurementError, match="not above"):
        case(ones=(-30.0, 40.0), zeros=(-40.0, -20.0))


@pytest.mark.parametrize("name", ["margins_garbled.csv", "margins_not_a_number.csv", "margins_half_step_garbled.csv",
                                  "margins_step_at_garbled.csv",
                                  "missing.csv"])
def test_garbled_tables_fail(name):
    with pytest.raises(measure.MeasurementError):
        margins.read_cases(CASES / name)
