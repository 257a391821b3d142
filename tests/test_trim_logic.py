import subprocess

import numpy as np
import pytest

from bakdet import detector, measure, stimulus

PERIOD = 1 / 60e6


def symbols_of(sequence):
    """Symbols numbered from 1, each (code, half_step, done, decision)."""
    return {n: {"code": code, "half_step": half, "done": done, "position": 2 * code + half, "decision": decision}
            for n, (code, half, done, decision) in enumerate(sequence, start=1)}


# the search of the logic from trial 64, as (position, decision), and its trim code
SEARCH = [(127, 1), (191, 0), (159, 0), (143, 1), (151, 0), (147, 1), (149, 0)]
SEARCH_CODE = 74


def test_the_search_gives_its_code_and_the_trim_position_below_the_threshold():
    threshold = 2 * (SEARCH_CODE + 5) + 1
    position = detector.trim_position(threshold, 5)
    assert position == 2 * SEARCH_CODE
    assert detector.check_search(SEARCH, position) == SEARCH_CODE


def test_a_search_with_no_zero_ends_at_the_top_code():
    search = [(127, 1), (191, 1), (223, 1), (239, 1), (247, 1), (251, 1), (253, 1)]
    assert detector.check_search(search, 254) == 127


def test_a_trim_position_that_the_probes_do_not_give_fails():
    with pytest.raises(measure.MeasurementError, match="probes give"):
        detector.check_search(SEARCH, 2 * SEARCH_CODE + 2)
    with pytest.raises(measure.MeasurementError, match="probes give"):
        detector.check_search(SEARCH, 2 * SEARCH_CODE - 2)


def test_a_probe_out_of_the_search_order_fails():
    swapped = [SEARCH[1], SEARCH[0], *SEARCH[2:]]
    with pytest.raises(measure.MeasurementError, match="search puts it"):
        detector.check_search(swapped, 2 * SEARCH_CODE)


def test_a_probe_that_decided_the_other_way_fails():
    flipped = [*SEARCH[:3], (143, 0), *SEARCH[4:]]
    with pytest.raises(measure.MeasurementError):
        detector.check_search(flipped, 2 * SEARCH_CODE)


def test_a_search_that_is_short_or_undecided_fails():
    with pytest.raises(measure.MeasurementError, match="not 7"):
        detector.check_search(SEARCH[:6], 2 * SEARCH_CODE)
    with pytest.raises(measure.MeasurementError, match="no decision"):
        detector.check_search([*SEARCH[:6], (149, None)], 2 * SEARCH_CODE)


@pytest.mark.parametrize("threshold", [255, 256, -1, 10])
def test_a_saturated_or_garbled_threshold_fails(threshold):
    with pytest.raises(measure.MeasurementError):
        detector.trim_position(threshold, 5)


def test_the_trim_position_follows_the_threshold_steps():
    assert detector.trim_position(139, 5) == 128
    assert detector.trim_position(139, 4) == 130


def test_probe_windows_span_each_position():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(95, 1, 0, 0)] * 5 + [(74, 0, 1, 0)] * 2
    windows = detector.probe_windows(symbols_of(sequence), 2)
    assert windows == {127: (2, 6), 191: (7, 11)}


def test_probe_windows_leave_out_the_threshold_held_with_the_half_step():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(95, 1, 0, 0)] * 5 + [(74, 1, 1, 0)] * 4
    windows = detector.probe_windows(symbols_of(sequence), 2)
    assert windows == {127: (2, 6), 191: (7, 11)}


def test_probe_windows_key_a_half_step_apart():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(63, 0, 0, 1)] * 5 + [(74, 1, 1, 0)]
    windows = detector.probe_windows(symbols_of(sequence), 2)
    assert windows == {127: (2, 6), 126: (7, 11)}


def test_probe_windows_refuse_a_short_hold():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(95, 1, 0, 0)] * 2 + [(74, 0, 1, 0)]
    with pytest.raises(measure.MeasurementError, match="fewer"):
        detector.probe_windows(symbols_of(sequence), 2)


def test_probe_windows_refuse_a_missing_probe():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(74, 0, 1, 0)]
    with pytest.raises(measure.MeasurementError, match="not 2"):
        detector.probe_windows(symbols_of(sequence), 2)


def test_probe_windows_refuse_a_position_probed_twice():
    sequence = [(69, 0, 0, 0)] + [(63, 1, 0, 1)] * 5 + [(95, 1, 0, 0)] * 5 + [(63, 1, 0, 1)] * 5
    with pytest.raises(measure.MeasurementError, match="twice"):
        detector.probe_windows(symbols_of(sequence), 3)


def probes_at(outputs):
    """Probes at the given positions whose gate rises 0.156 mV a step and whose outputs are given."""
    return {position: {"gate": 0.078e-3 * position, "lp": lp, "squarer": lp / 8.5} for position, lp in outputs.items()}


def test_gains_take_the_two_positions_nearest_the_trim():
    probes = probes_at({127: 3.5e-3, 129: -3.5e-3, 191: -230e-3, 135: -40e-3})
    squarer, chain = detector.gains(probes, 128)
    assert chain == pytest.approx(7e-3 / 0.156e-3)
    assert squarer == pytest.approx(chain / 8.5)


@pytest.mark.parametrize("outputs", [{127: 3.5e-3, 129: -3.5e-3}, {129: -3.5e-3, 127: 3.5e-3}])
def test_gains_in_either_order_of_probes(outputs):
    assert detector.gains(probes_at(outputs), 128)[1] == pytest.approx(7e-3 / 0.156e-3)


def test_gains_refuse_one_probe_or_a_falling_gate():
    with pytest.raises(measure.MeasurementError, match="only one"):
        detector.gains(probes_at({127: 3.5e-3}), 128)
    probes = probes_at({127: 3.5e-3, 129: -3.5e-3})
    probes[129]["gate"] = probes[127]["gate"] - 1e-4
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        detector.gains(probes, 128)


def logic_waves(codes, supply=1.8, samples=40):
    """Waves of the logic's outputs holding one (code, half_step, done) a symbol, from symbol 1."""
    time = np.linspace(0, (len(codes) + 1) * PERIOD, (len(codes) + 1) * samples + 1)
    waves = {"time": time, "v(dout)": np.zeros(time.size)}
    index = np.clip((time / PERIOD).astype(int) - 1, 0, len(codes) - 1)
    for k, signal in enumerate(detector.LOGIC_SIGNALS[:detector.CODE_BITS]):
        waves[signal] = supply * np.array([(codes[i][0] >> (detector.CODE_BITS - 1 - k)) & 1 for i in index])
    waves["v(logic_half_step)"] = supply * np.array([codes[i][1] for i in index], float)
    waves["v(logic_done)"] = supply * np.array([codes[i][2] for i in index], float)
    return waves


def test_search_symbols_read_the_code_most_significant_bit_first():
    waves = logic_waves([(64, 1, 0), (1, 0, 1)])
    symbols = detector.search_symbols(waves, PERIOD, 1.8)
    assert symbols[1]["code"] == 64 and symbols[1]["half_step"] == 1 and symbols[1]["position"] == 129
    assert symbols[2]["code"] == 1 and symbols[2]["done"] == 1 and symbols[2]["position"] == 2


def test_search_symbols_read_dout_just_before_the_next_edge():
    waves = logic_waves([(64, 1, 0), (32, 1, 0)])
    time = waves["time"]

    # symbol 1 resolves to one only in its last quarter, symbol 2 is a zero throughout
    waves["v(dout)"] = np.where((time >= PERIOD) & (time < 2 * PERIOD),
                                np.where(time < 1.75 * PERIOD, 0.9, 1.8), 0.0)
    symbols = detector.search_symbols(waves, PERIOD, 1.8)
    assert (symbols[1]["decision"], symbols[2]["decision"]) == (1, 0)


def test_search_symbols_refuse_a_level_between_rails():
    waves = logic_waves([(64, 1, 0), (1, 0, 1)])
    waves["v(logic_code0)"][:] = 0.9
    with pytest.raises(measure.MeasurementError):
        detector.search_symbols(waves, PERIOD, 1.8)


def logic_run(folder, release):
    """The compiled logic between its bridges, against a decision that flips above code 40 with the half
    step, with sleep falling at release; its symbols."""
    detector.compile_logic(folder)
    code_value = " + ".join(f"{1 << bit}*v(code{bit})" for bit in range(detector.CODE_BITS))
    stop = detector.trim_stop(PERIOD)
    deck = "\n".join([
        "trim logic against a known flip",
        # the comparator gates the logic clock in the detector; here the clock drives it directly
        f"Vclk clk_logic 0 pulse(0 1.8 {PERIOD - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        "Vslow slow 0 0",
        f"Vsleep sleep_source 0 pwl(0 1.8 {release - 50e-12:.4e} 1.8 {release + 50e-12:.4e} 0)",
        *detector.logic_lines(1.8, PERIOD),
        *[f"Cload{bit} code{bit} 0 10f" for bit in range(detector.CODE_BITS)],
        "Chalf half_step 0 10f",
        f"Bdout dout 0 V = (({code_value} + 0.5*v(half_step)) / 1.8 < 40.2) ? 1.8 : 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *detector.analysis(stop, "logic.dat", ["v(dout)", *detector.LOGIC_SIGNALS], PERIOD / 32),
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "logic.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    signals = ["v(dout)", *detector.LOGIC_SIGNALS]
    table = measure.read_table(folder / "logic.dat", len(signals) + 1)
    waves = {"time": table[:, 0], **{signal: table[:, k] for k, signal in enumerate(signals, start=1)}}
    return detector.search_symbols(waves, PERIOD, 1.8)


def test_logic_finds_a_known_flip_in_ngspice(tmp_path):
    symbols = logic_run(tmp_path, detector.RELEASE)
    windows = detector.probe_windows(symbols, detector.SEARCH_BITS)
    order = sorted(windows, key=lambda position: windows[position][0])
    decisions = [(position, symbols[windows[position][1]]["decision"]) for position in order]
    final = symbols[max(symbols)]
    assert (final["code"], final["half_step"], final["done"]) == (45, 1, 1)
    position = detector.trim_position(final["position"], stimulus.FAST.code_steps)
    assert position == 80
    assert detector.check_search(decisions, position) == 40


def test_a_logic_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_search_cosim(input logic a);\n")
    monkeypatch.setattr(detector, "LOGIC_SOURCES", [broken])
    with pytest.raises(detector.SimulationError, match="iverilog"):
        detector.compile_logic(tmp_path)


def test_logic_waits_for_a_late_release_in_ngspice(tmp_path):
    """Sleep still high on the start edge: the search waits, so the trim deck's stop leaves it unfinished."""
    symbols = logic_run(tmp_path, (detector.START_EDGE + 0.5) * PERIOD)
    final = symbols[max(symbols)]
    assert final["done"] == 0 and final["half_step"] == 1
    assert not any(symbol["done"] for symbol in symbols.values())


def test_trim_stop_is_one_symbol_after_the_last_probe():
    assert detector.trim_stop(PERIOD) == pytest.approx(45 * PERIOD)
    assert detector.trim_stop(4 * PERIOD) == pytest.approx(180 * PERIOD)


def test_trim_stop_refuses_a_release_after_the_first_edge(monkeypatch):
    monkeypatch.setattr(detector, "RELEASE", 2 * PERIOD)
    with pytest.raises(ValueError):
        detector.trim_stop(PERIOD)
