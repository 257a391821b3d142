#!/usr/bin/env python3
"""Noise at the comparator input in each mode, an estimate from .noise at the released operating point."""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure, noise, trim_noise
from bakdet.detector import CODE_BITS, TRIM_SUPPLY, TRIM_TEMPERATURE, Conditions
from pole import CODE, PERIODS, released_ac

# The trim is found once and held, so nothing removes slow noise: flicker adds about the same power
# for every decade further down. We count a bit error rate near 1e-6 over a million symbols, and
# noise slower than that window (17 ms fast, 62 ms slow) acts as a drift of the held trim within it,
# so the band starts at the symbol rate over 1e6. The bench prints the lowest decade's power too.
# The band ends at 5 GHz, a decade past the squarer node's pole (0.3 to 0.7 ns) and more than 100
# times the low-pass pole, where a one-pole roll-off leaves less than 1% of the power outside.
WINDOW_SYMBOLS = 1e6
HIGH = 5e9
SWEEP_STOP = 6e9
POINTS_PER_DECADE = 20

# The StrongARM integrates on its X nodes (the pair's drains and the cross pair's sources), about
# 50 fF, the lighter of its two integrating nodes, so the estimate errs high. With gm/ID near 10 and
# about 0.45 V of drop before the PMOS cross pair takes over, its integration gain is near 4.5.
STRONGARM_CAPACITANCE = 50e-15
STRONGARM_GAIN = 4.5

COMPARATOR = "xdut.xcomp."

# a released transient and the noise and AC runs from it
RUNS_PER_MODE = 2


def probes(mode: str, low: float) -> list:
    sweep = f"dec {POINTS_PER_DECADE} {low:.6g} {SWEEP_STOP:.6g} 1"
    return [
        # KLU stops .noise with an error, so this run takes the default sparse solver
        "option sparse",
        "alter vref acmag=1",
        # each analysis numbers its plot after every plot before it, so the densities are read as the
        # plot before the integrated noise
        f"noise v(xdut.lpp,xdut.lpn) vref {sweep}",
        "setplot previous",
        f"wrdata {mode}_noise_lp.dat all",
        f"noise v(xdut.xcomp.pre_p,xdut.xcomp.pre_n) vref {sweep}",
        "setplot previous",
        f"wrdata {mode}_noise_preamp.dat all",
        f"ac dec {POINTS_PER_DECADE} {low:.6g} 1g",
        "let preamp_gain = mag((v(xdut.xcomp.pre_p)-v(xdut.xcomp.pre_n))/(v(xdut.lpp)-v(xdut.lpn)))",
        f"wrdata {mode}_preamp_gain.dat preamp_gain",
    ]


def null_search(supply: float) -> list:
    """Control lines that set the code bit by bit from the top to the highest code at which the low-pass
    output is still positive, the code just below its null, and print each bit."""
    lines = [f"alter vcode{bit} dc = 0" for bit in range(CODE_BITS)]
    for bit in reversed(range(CODE_BITS)):
        lines += [f"alter vcode{bit} dc = {supply}", "op", "let lp_now = v(xdut.lpp) - v(xdut.lpn)",
                  "if lp_now > 0", f'echo "null_bit{bit} = 1"', "else", f'echo "null_bit{bit} = 0"',
                  f"alter vcode{bit} dc = 0", "end"]
    return lines


def null_code(log: Path) -> int:
    """The code that null_search left, from the bits that the run printed."""
    if not log.exists():
        raise measure.MeasurementError(f"{log} was not written")
    bits = measure.parse_figures(log.read_text(errors="replace"), [f"null_bit{bit}" for bit in range(CODE_BITS)])
    if any(value not in (0, 1) for value in bits.values()):
        raise measure.MeasurementError(f"{log}: a bit of the null search is neither 0 nor 1 ({bits})")
    return sum(int(bits[f"null_bit{bit}"]) << bit for bit in range(CODE_BITS))


def mode_noise(conditions: Conditions, mode: str, at_null: bool = False) -> dict:
    """Noise at code 67, or with at_null at the code just below the null of the low-pass output, where a
    mismatch sample's trim makes its decisions. Far from the null the preamplifier leaves its linear range."""
    low = 1 / (WINDOW_SYMBOLS * PERIODS[mode])
    released_ac(conditions, mode, (null_search(conditions.supply) if at_null else []) + probes(mode, low))
    folder = conditions.folder
    code = null_code(folder / f"{mode}_ac.log") if at_null else CODE

    # low-pass output, the sampled node
    frequency_lp, spectra_lp = noise.read_spectra(folder / f"{mode}_noise_lp.dat")
    total = noise.band_power(frequency_lp, spectra_lp["onoise_spectrum"], low, HIGH)
    parts = noise.contributors(frequency_lp, noise.device_spectra(spectra_lp), low, HIGH)
    noise.check_sum(parts, total)
    lowest_decade = noise.band_power(frequency_lp, spectra_lp["onoise_spectrum"], low, 10 * low)

    # preamplifier's own devices at its output, referred back through its gain
    frequency, spectra = noise.read_spectra(folder / f"{mode}_noise_preamp.dat")
    preamp_devices = noise.contributors(frequency, noise.device_spectra(spectra), low, HIGH)
    noise.check_sum(preamp_devices, noise.band_power(frequency, spectra["onoise_spectrum"], low, HIGH))
    own = sum(power for name, power in preamp_devices if name.startswith(COMPARATOR))
    gain = measure.read_table(folder / f"{mode}_preamp_gain.dat", 2)[0, 1]
    if not 1 < gain < 20:
        raise measure.MeasurementError(f"{mode} mode: preamplifier gain {gain:.3g} is not believable")
    preamp = own**0.5 / gain

    # StrongARM, referred through the preamplifier
    strongarm = noise.strongarm_input_noise(STRONGARM_CAPACITANCE, STRONGARM_GAIN, conditions.temperature) / gain

    lp = total**0.5
    return {
        "frequency": frequency_lp,
        "lp_density": spectra_lp["onoise_spectrum"],
        "lp": lp,
        "preamp": preamp,
        "strongarm": strongarm,
        "total": noise.root_sum_square(lp, preamp, strongarm),
        "lowest_decade": lowest_decade**0.5,
        "preamp_gain": gain,
        "low_hz": low,
        "code": code,
        "parts": [(name, power / total) for name, power in parts],
    }


def trim_spectrum(conditions: Conditions, mode: str) -> trim_noise.Spectrum:
    """The spectrum at the comparator input at the trim condition, from the released operating point in the
    trim's mode, run in a folder of its own on a copy of the header at 1.8 V and 27 C, which keeps the
    sample's seed and so its mismatch draw."""
    folder = conditions.folder / f"trim_noise_{mode}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(trim_noise.trim_header(conditions.header.read_text(), TRIM_SUPPLY, TRIM_TEMPERATURE))
    trim = replace(conditions, header=header, folder=folder, supply=TRIM_SUPPLY, temperature=TRIM_TEMPERATURE)
    result = mode_noise(trim, mode, at_null=True)
    return trim_noise.Spectrum(result["frequency"], result["lp_density"], result["low_hz"], HIGH,
                               noise.root_sum_square(result["preamp"], result["strongarm"]))


def main() -> None:
    conditions = Conditions.from_environment()
    print("Noise figures are estimates from .noise at the released operating point, code 67; "
          "ngspice has no periodic noise analysis.")
    for mode in PERIODS:
        result = mode_noise(conditions, mode)
        print(f"{mode} mode, band {result['low_hz']:.3g} Hz to {HIGH:.3g} Hz, largest contributors at the low-pass output:")
        for name, share in result["parts"][:8]:
            print(f"  {name}: {100 * share:.1f}% of the power")
        print(f"{mode}_lp_uv = {1e6 * result['lp']:.1f}")
        print(f"{mode}_preamp_uv = {1e6 * result['preamp']:.1f}")
        print(f"{mode}_strongarm_uv = {1e6 * result['strongarm']:.1f}")
        print(f"{mode}_lowest_decade_uv = {1e6 * result['lowest_decade']:.1f}")
        print(f"{mode}_preamp_gain = {result['preamp_gain']:.3f}")
        print(f"{mode}_uv = {1e6 * result['total']:.1f}")


if __name__ == "__main__":
    main()
