import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bakdet import detector, measure, stimulus, trim_noise

PERIOD = 1 / 60e6
CASES = Path(__file__).resolve().parent / "cases"


def symbols_of(sequence):
    """Symbols numbered from 1, each (code, half_step, done, decision)."""
    return {n: {"code": code, "half_step": half, "done": done, "position": 2 * code + half, "decision": decision}
            for n, (code, half, done, decision) in enumerate(sequence, start=1)}


# the successive approximation from trial 64, as (position, ones of three votes), and the code it reaches
SEARCH = [(127, 3), (191, 0), (159, 0), (143, 3), (151, 0), (147, 2), (149, 1)]
SEARCH_CODE = 74
TIMING = detector.SearchTiming(settle=6, wake=2, walk_settle=3, walk_decisions=12, walk_limit=3)


@pytest.mark.parametrize("walk, trim", [
    ([(148, 12), (149, 0)], 148),
    ([(148, 12), (149, 3)], 149),
    ([(148, 2), (147, 9)], 147),
    ([(148, 5), (147, 10)], 148),
    ([(148, 12), (149, 12), (150, 12)], 150),
    ([(148, 0), (147, 0), (146, 0)], 146),
    ([(148, 12), (149, 12), (150, 0)], 149),
    ([(148, 12), (149, 12), (150, 2)], 150),
])
def test_the_walk_ends_where_the_logic_does(walk, trim):
    assert detector.check_search(SEARCH + walk, trim, TIMING) == trim


def test_the_trim_position_lies_below_the_threshold():
    assert detector.trim_position(148 + 11, 5) == 148
    assert detector.trim_position(149 + 11, 5) == 149
    assert detector.trim_position(139, 4) == 130


def test_a_search_with_no_zero_walks_to_the_top():
    search = [(127, 3), (191, 3), (223, 3), (239, 3), (247, 3), (251, 3), (253, 3)]
    assert detector.check_search(search + [(254, 12), (255, 12)], 255, TIMING) == 255


def test_a_search_with_no_one_ends_at_the_bottom():
    search = [(127, 0), (63, 0), (31, 0), (15, 0), (7, 0), (3, 0), (1, 0)]
    assert detector.check_search(search + [(0, 0)], 0, TIMING) == 0
    assert detector.trim_position(11, 5) == 0


def test_a_trim_position_that_the_search_does_not_end_on_fails():
    with pytest.raises(measure.MeasurementError, match="ends on"):
        detector.check_search(SEARCH + [(148, 12), (149, 3)], 148, TIMING)
    with pytest.raises(measure.MeasurementError, match="not one of"):
        detector.check_search(SEARCH + [(148, 12), (149, 3)], 150, TIMING)


def test_a_probe_out_of_the_search_order_fails():
    swapped = [SEARCH[1], SEARCH[0], *SEARCH[2:]]
    with pytest.raises(measure.MeasurementError, match="search puts it"):
        detector.check_search(swapped + [(148, 12), (149, 0)], 148, TIMING)


def test_a_probe_that_decided_the_other_way_fails():
    flipped = [*SEARCH[:3], (143, 1), *SEARCH[4:]]
    with pytest.raises(measure.MeasurementError, match="search puts it"):
        detector.check_search(flipped + [(148, 12), (149, 0)], 148, TIMING)


@pytest.mark.parametrize("walk, message", [
    ([(150, 12), (151, 0)], "search puts it"),
    ([(148, 12), (147, 0)], "search puts it"),
    ([(148, 12), (149, 0), (150, 0)], "after it had ended"),
    ([(148, 12), (149, 12)], "had not ended"),
    ([], "fewer than"),
    ([(148, 13), (149, 0)], "ones of 12"),
])
def test_a_walk_that_is_not_the_logic_s_fails(walk, message):
    with pytest.raises(measure.MeasurementError, match=message):
        detector.check_search(SEARCH + walk, 148, TIMING)


@pytest.mark.parametrize("threshold", [255, 256, -1, 10])
def test_a_saturated_or_garbled_threshold_fails(threshold):
    with pytest.raises(measure.MeasurementError):
        detector.trim_position(threshold, 5)


def held(search, walk, timing=TIMING, lead=1):
    """Symbols from 1: lead symbols of the reset code, each probe for its symbols, each walk position for
    its symbols, then two of the threshold with done."""
    sequence = [(69, 0, 0, 0)] * lead
    for position, ones in search:
        sequence += [(position >> 1, position & 1, 0, 1 if ones >= 2 else 0)] * timing.settle
    for position, ones in walk:
        sequence += [(position >> 1, position & 1, 0, 0)] * timing.walk_symbols
    threshold = 159
    return symbols_of(sequence + [(threshold >> 1, threshold & 1, 1, 0)] * 2)


def test_probe_windows_follow_the_search_and_its_walk():
    windows = detector.probe_windows(held(SEARCH, [(148, 12), (149, 0)]), TIMING)
    assert [window[0] for window in windows] == [position for position, _ in SEARCH] + [148, 149]
    assert windows[0] == (127, 2, 7, 3)
    assert windows[7] == (148, 44, 58, 12)
    assert windows[8] == (149, 59, 73, 12)


def test_probe_windows_take_a_position_probed_and_then_walked():
    search = [(127, 3), (191, 0), (159, 0), (143, 0), (135, 0), (131, 0), (129, 0)]
    windows = detector.probe_windows(held(search, [(128, 2), (127, 12)]), TIMING)
    assert [window[0] for window in windows][-3:] == [129, 128, 127]
    assert windows[0][0] == windows[-1][0] == 127


def test_probe_windows_refuse_a_short_hold():
    symbols = held(SEARCH, [(148, 12), (149, 0)])
    symbols[30]["code"], symbols[30]["position"] = 0, 0
    with pytest.raises(measure.MeasurementError, match="held for"):
        detector.probe_windows(symbols, TIMING)


def test_probe_windows_refuse_a_search_without_its_walk():
    with pytest.raises(measure.MeasurementError, match="fewer than"):
        detector.probe_windows(held(SEARCH[:6], []), TIMING)


def test_the_search_timing_is_read_from_the_logic():
    timing = detector.search_timing()
    assert timing.worst_symbols == 87
    text = detector.LOGIC_DESIGN.read_text()
    assert detector.search_timing(text.replace("POSITION_DECISIONS = 12", "POSITION_DECISIONS = 16")).walk_decisions == 16


@pytest.mark.parametrize("change", [("POSITION_LIMIT = 3", "POSITION_REACH = 3"),
                                    ("parameter int SETTLE = 6,", "parameter int SETTLE = 6,\n    parameter int SETTLE = 6,")])
def test_a_logic_without_one_statement_of_a_parameter_fails(change):
    text = detector.LOGIC_DESIGN.read_text()
    assert change[0] in text
    with pytest.raises(detector.SimulationError, match="parameter"):
        detector.search_timing(text.replace(*change))


def probes_at(outputs):
    """Probes at the given positions whose gate rises 0.156 mV a step and whose outputs are given."""
    return {position: {"gate": 0.078e-3 * position, "lp": lp, "squarer": lp / 8.5} for position, lp in outputs.items()}


def test_gains_take_the_two_positions_nearest_the_trim():
    probes = probes_at({127: 3.5e-3, 129: -3.5e-3, 191: -230e-3, 135: -40e-3})
    squarer, chain = detector.gains(probes, 128)
    assert chain == pytest.approx(7e-3 / 0.156e-3)
    assert squarer == pytest.approx(chain / 8.5)


def test_gains_take_the_positions_either_side_of_a_walked_trim():
    probes = probes_at({127: 3.5e-3, 128: 0.4e-3, 129: -3.5e-3})
    probes[128]["lp"] = 5e-3
    assert detector.gains(probes, 128)[1] == pytest.approx(7e-3 / 0.156e-3)


def test_gains_with_probes_on_one_side_take_the_two_nearest():
    assert detector.gains(probes_at({129: -3.5e-3, 131: -10.5e-3, 191: -230e-3}), 128)[1] == pytest.approx(7e-3 / 0.156e-3)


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


def logic_run(folder, release, dump=False):
    """The compiled logic between its bridges, against a decision that flips above code 40 with the half
    step, with sleep falling at release and dump held; its symbols."""
    detector.compile_logic(folder)
    code_value = " + ".join(f"{1 << bit}*v(code{bit})" for bit in range(detector.CODE_BITS))
    stop = detector.trim_stop(PERIOD)
    deck = "\n".join([
        "trim logic against a known flip",
        # the comparator gates the logic clock in the detector; here the clock drives it directly
        f"Vclk clk_logic 0 pulse(0 1.8 {PERIOD - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        "Vslow slow 0 0",
        f"Vdump dump 0 {1.8 if dump else 0}",
        f"Vsleep sleep_source 0 pwl(0 1.8 {release - 50e-12:.4e} 1.8 {release + 50e-12:.4e} 0)",
        *detector.logic_lines(1.8, PERIOD),
        *[f"Cload{bit} code{bit} 0 10f" for bit in range(detector.CODE_BITS)],
        "Chalf half_step 0 10f",
        f"Bdout dout 0 V = (({code_value} + 0.5*v(half_step)) / 1.8 < 40.2) ? 1.8 : 0",
        ".control",
        "set num_threads=1",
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
    timing = detector.search_timing()
    windows = detector.probe_windows(symbols, timing)
    sequence = [(position, sum(symbols[n]["decision"] for n in range(last - counted + 1, last + 1)))
                for position, first, last, counted in windows]
    assert [position for position, _ in sequence[-2:]] == [80, 81]
    assert windows[-2][1:3] == (44, 58) and windows[-1][1:3] == (59, 73)
    final = symbols[max(symbols)]
    assert (final["code"], final["half_step"], final["done"]) == (45, 1, 1)
    position = detector.trim_position(final["position"], stimulus.FAST.code_steps)
    assert position == 80
    assert detector.check_search(sequence, position, timing) == 80


def test_logic_applies_the_fast_dump_steps_in_ngspice(tmp_path, monkeypatch):
    """Unequal steps in the four modes, so that dump in the wrong bit or the wrong parameter shows."""
    for name, steps in (("FAST", 5.5), ("SLOW", 7.5), ("FAST_DUMP", 3.5), ("SLOW_DUMP", 4.5)):
        monkeypatch.setattr(stimulus, name, dataclasses.replace(getattr(stimulus, name), threshold_steps=steps))
    symbols = logic_run(tmp_path, detector.RELEASE, dump=True)
    final = symbols[max(symbols)]
    assert (final["code"], final["half_step"], final["done"]) == (43, 1, 1)
    assert detector.trim_position(final["position"], stimulus.FAST_DUMP.code_steps) == 80


def wrapper_inputs(text: str) -> list:
    """Ports of trim_search on the co-simulation wrapper's input vector, most significant bit first."""
    widths = re.findall(r"\binput\s+logic\s+\[(\d+):0\]\s+inputs\b", text)
    if len(widths) != 1:
        raise ValueError(f"the wrapper declares its input vector {len(widths)} times, not once")
    ports = {}
    for port, bit in re.findall(r"\.(\w+)\(\s*inputs\[(\d+)\]\s*\)", text):
        if int(bit) in ports:
            raise ValueError(f"inputs[{bit}] drives both {ports[int(bit)]} and {port}")
        ports[int(bit)] = port
    bits = int(widths[0]) + 1
    if sorted(ports) != list(range(bits)):
        raise ValueError(f"the wrapper connects bits {sorted(ports)} of its {bits} inputs")
    return [ports[bit] for bit in reversed(range(bits))]


def deck_inputs() -> list:
    """Inputs of the trim logic in the d_cosim deck, first listed first."""
    instances = [line for line in detector.logic_lines(1.8, PERIOD) if line.startswith("Alogic ")]
    assert len(instances) == 1, instances
    return [name.removeprefix("logic_") for name in re.match(r"Alogic \[([^\]]*)\]", instances[0])[1].split()]


def test_the_cosim_wrapper_takes_the_deck_s_inputs_in_its_order():
    wrapper = Path(detector.ROOT, "logic", "cosim", "trim_search_cosim.sv").read_text()
    assert wrapper_inputs(wrapper) == deck_inputs()
    assert len(deck_inputs()) == 7


def test_a_wrapper_of_six_inputs_disagrees_with_the_deck():
    assert wrapper_inputs((CASES / "trim_search_cosim_six_inputs.sv").read_text()) != deck_inputs()


@pytest.mark.parametrize("change", [("[6:0] inputs", "[7:0] inputs"), (".dump(inputs[1])", ".dump(inputs[2])"),
                                    ("input  logic [6:0] inputs,", "")])
def test_a_garbled_wrapper_fails(change):
    wrapper = Path(detector.ROOT, "logic", "cosim", "trim_search_cosim.sv").read_text()
    assert change[0] in wrapper
    with pytest.raises(ValueError):
        wrapper_inputs(wrapper.replace(*change))


def test_a_logic_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_search_cosim(input logic a);\n")
    monkeypatch.setattr(detector, "LOGIC_SOURCES", [broken])
    with pytest.raises(detector.SimulationError, match="iverilog"):
        detector.compile_logic(tmp_path)


def test_logic_waits_for_a_late_release_in_ngspice(tmp_path):
    """Sleep still high on the start edge: the first probe starts over until two edges have seen sleep low,
    so it is held longer, which the trim reading refuses, and the search still ends on the same threshold."""
    symbols = logic_run(tmp_path, (detector.START_EDGE + 0.5) * PERIOD)
    final = symbols[max(symbols)]
    assert (final["position"], final["done"]) == (91, 1)
    first = [n for n in sorted(symbols) if symbols[n]["position"] == 127]
    assert first[0] > detector.START_EDGE and len(first) > detector.search_timing().settle
    with pytest.raises(measure.MeasurementError, match="held for"):
        detector.probe_windows(symbols, detector.search_timing())


def test_trim_stop_is_one_symbol_after_the_longest_walk():
    assert detector.trim_stop(PERIOD) == pytest.approx(90 * PERIOD)
    assert detector.trim_stop(4 * PERIOD) == pytest.approx(360 * PERIOD)
    assert detector.trim_stop(PERIOD, detector.SearchTiming(6, 2, 3, 12, 1)) == pytest.approx(60 * PERIOD)


def test_trim_stop_refuses_a_release_after_the_first_edge(monkeypatch):
    monkeypatch.setattr(detector, "RELEASE", 2 * PERIOD)
    with pytest.raises(ValueError):
        detector.trim_stop(PERIOD)


def test_the_residue_is_the_output_at_the_trim_position():
    draw = trim_noise.Draw(np.zeros(3), 0.0, 1e-3)
    trim = detector.Trim(129, 140, {127: {"lp": 4e-3}, 129: {"lp": -1.5e-3}, 128: {"lp": 1.2e-3}}, draw)
    assert trim.residue == pytest.approx(-1.5e-3)
    assert trim.noise_figures()["trim_residue_mv"] == pytest.approx(-1.5)
    with pytest.raises(measure.MeasurementError, match="never probed"):
        detector.Trim(130, 141, {127: {"lp": 4e-3}, 129: {"lp": -1.5e-3}}, draw).residue
