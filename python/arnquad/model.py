"""Arnquad I/Q error and noise model"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from arnquad import blocks, irr
from arnquad.blocks import BlockError
from arnquad.records import RecordError, Window, on_grid, project, whole_periods

BOLTZMANN = 1.380649e-23
TRANSLATION = 8 / math.pi ** 2
SOURCE_OHMS = 100
QUARTER = np.array([1, 1j, -1, -1j])


class ModelError(ValueError):
    pass


# Four-phase sets

def sequences(phasors):
    """Lagging and leading sequence amplitudes of the phasors of phases 0, 90, 180 and 270."""
    # lagging: each phase a quarter period behind the one before it, as the LO runs
    phasors = np.asarray(phasors, complex)
    if phasors.shape != (4,):
        raise ModelError(f"a four-phase set needs four phasors, not {phasors.size}")
    return complex(np.mean(phasors * QUARTER)), complex(np.mean(phasors / QUARTER))


def sequence_error(phasors):
    """Error of a set whose right sequence is the lagging one: gain error plus j times phase error."""
    right, wrong = sequences(phasors)
    if right == 0:
        raise ModelError("the set has no right sequence")
    return 2 * wrong / right


# Image rejection

def image_leak(e_rf, e_lo, e_mix):
    return e_rf * e_lo / 2 + e_mix


def image_rejection_db(e_rf, e_lo, e_mix):
    """IRR = 4 / |eRF eLO / 2 + eMIX|^2"""
    leak = abs(image_leak(e_rf, e_lo, e_mix))
    return math.inf if leak == 0 else 10 * math.log10(4 / leak ** 2)


def term_shares(e_rf, e_lo, e_mix):
    """The product term's and the direct term's magnitudes, each in percent of the leak's.

    The terms add as vectors, so the two shares need not sum to 100.
    """
    leak = abs(image_leak(e_rf, e_lo, e_mix))
    if leak == 0:
        return math.nan, math.nan
    return 100 * abs(e_rf * e_lo / 2) / leak, 100 * abs(e_mix) / leak


def floor_margins_db(mix_floor_db, irr_model_db, irr_floor_db=None, irr_transistor_db=None):
    """Distance below its floor of the model's figure and, where it ran, the whole circuit's."""
    margins = {"model": mix_floor_db - irr_model_db}
    if irr_floor_db is not None:
        margins["whole circuit"] = irr_floor_db - irr_transistor_db
    return margins


def floor_margin_db(*figures):
    """The lesser of the two floor margins."""
    return min(floor_margins_db(*figures).values())


def referred(ratio, lo_right, image_source, wanted_source):
    """An output's leak-to-wanted ratio in the frame of eRF eLO / 2.

    The image's RF enters the mixer conjugated, so the leak turns with its source's phase
    against the wanted's and with twice the phase of the LO's right sequence.
    """
    rotation = lo_right / np.conj(lo_right) * np.conj(image_source) / wanted_source
    return ratio / rotation


def rf_error(image_phasors):
    """eRF from a four-phase RF set at the image frequency, conjugated because the image mixes to -IF."""
    return sequence_error(np.conj(image_phasors))


def lo_drive(waves, threshold, flo_hz):
    """Each phase's fundamental of gate overdrive above the switch threshold, and its on-time share, over the last LO period."""
    periods = math.floor(waves.time[-1] * flo_hz * (1 + 1e-9))
    if periods < 2:
        raise ModelError(f"the LO record holds {periods} whole periods; it needs two")
    window = Window((periods - 1) / flo_hz, 1 / flo_hz)
    phasors, on_share = [], []
    for phase in blocks.PHASES:
        grid, gate = on_grid(waves.time, waves.columns[phase], window)
        overdrive = np.maximum(gate - threshold, 0)
        phasors.append(2 * project(grid, overdrive, flo_hz))
        on_share.append(float(np.mean(gate > threshold)))
    return np.array(phasors), on_share


def empty_bins(if_hz, window_s):
    """The nearest bins either side of +IF that hold neither DC nor -IF."""
    step = 1 / window_s
    below = if_hz - step
    while abs(below) < step / 2 or abs(below + if_hz) < step / 2:
        below -= step
    return below, if_hz + step


def output_set(waves, window, frequency_hz):
    """Phasors of IP, QP, IN and QN at one frequency: phases 0, 90, 180 and 270, whose lagging part is I + jQ at +f."""
    return [2 * project(*on_grid(waves.time, waves.columns[name], window), frequency_hz) for name in ("ip", "qp", "in", "qn")]


def direct_error(mix, lo_right):
    """eMIX = 2 x (image run's leak at +IF) / (wanted run's output at +IF), with its floor from the empty bins."""
    window = Window(mix.settle_s, mix.window_s)
    whole_periods(window, mix.if_hz)
    wanted_set = output_set(mix.wanted, window, mix.if_hz)
    image_set = output_set(mix.image, window, mix.if_hz)
    wanted, leak = sequences(wanted_set)[0], sequences(image_set)[0]
    if wanted == 0:
        raise ModelError("the wanted test set is absent from I + jQ")
    empty = [abs(sequences(output_set(run, window, frequency))[0])
             for run in (mix.wanted, mix.image) for frequency in empty_bins(mix.if_hz, mix.window_s)]
    floor_db = math.inf if max(empty) == 0 else 20 * math.log10(abs(wanted) / max(empty))

    # Test sets start as cosines, so both sources are real
    e_mix = 2 * referred(leak / wanted, lo_right, 1, 1)

    # I amplitude per volt of test set, wanted at +IF and image at -IF
    gains = [abs(found[0] - found[2]) / mix.amplitude_v for found in (wanted_set, image_set)]
    return e_mix, floor_db, gains


# Noise

def resistor_noise(ohms, kelvin):
    """Open-circuit thermal noise of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * ohms


def noise_figure_dsb(rf_noise, switch_ohms, amplifier_noise, transimpedance, path_ohms, conversion, kelvin):
    """Double-sideband noise figure estimate, dB, with each contribution's share of the total excess.

    rf_noise: V^2/Hz by group across the open R0 and R180 follower outputs at the LO frequency.
    amplifier_noise: V^2/Hz at the I output from the amplifiers with the paths across their inputs.
    conversion: I amplitude per volt of source EMF, wanted and image sidebands.
    """
    source = rf_noise.get("source", 0)
    if source <= 0:
        raise ModelError("the RF noise holds no source contribution")

    # The four followers add in power at the I output, the source's noise in amplitude like the signal
    excess = {"filter": rf_noise.get("filter", 0) / source, "followers": rf_noise.get("followers", 0) / (2 * source),
              "bias": rf_noise.get("bias", 0) / source}

    # Switches of IP and IN in series with the path; IF noise against the source's in both sidebands
    at_if = sum(gain ** 2 for gain in conversion) * resistor_noise(SOURCE_OHMS, kelvin)
    excess["switches"] = resistor_noise(2 * switch_ohms, kelvin) * (abs(transimpedance) / (2 * path_ohms)) ** 2 / at_if
    excess["amplifiers"] = amplifier_noise / at_if
    return 10 * math.log10(1 + sum(excess.values())), excess


# Polyphase filter

def polyphase_outputs(resistors, capacitors, load_f, frequency_hz):
    """Outputs of an ideal RC polyphase filter wired as ppf, 1 V differential from an ideal source.

    Each stage's phase k takes its resistor from phase k of the stage before and its
    capacitor from phase k - 90; RFP drives phases 0 and 90 of the first, RFN 180 and 270.
    """
    if len(resistors) != len(capacitors) or not resistors:
        raise ModelError("give one capacitor for each resistor")
    omega = 2 * math.pi * frequency_hz
    drive = [0.5, 0.5, -0.5, -0.5]
    size = 4 * len(resistors)
    matrix, current = np.zeros((size, size), complex), np.zeros(size, complex)
    for stage, (ohms, farads) in enumerate(zip(resistors, capacitors)):
        for phase in range(4):
            node = 4 * stage + phase
            for admittance, source in ((1 / ohms, phase), (1j * omega * farads, (phase - 1) % 4)):
                matrix[node, node] += admittance
                if stage == 0:
                    current[node] += admittance * drive[source]
                    continue
                other = 4 * (stage - 1) + source
                matrix[node, other] -= admittance
                matrix[other, node] -= admittance
                matrix[other, other] += admittance
    for node in range(size - 4, size):
        matrix[node, node] += 1j * omega * load_f
    return np.linalg.solve(matrix, current)[-4:]


def polyphase(resistors, capacitors, load_f, start_hz, stop_hz, points=201):
    """Least rejection of the wrong sequence and most loss of the right one over the band, with where each falls."""
    rejection, loss = (math.inf, None), (-math.inf, None)
    for frequency in np.geomspace(start_hz, stop_hz, points):
        # The filter passes R90 leading R0, the leading sequence
        wrong, right = sequences(polyphase_outputs(resistors, capacitors, load_f, frequency))
        db = math.inf if wrong == 0 else 20 * math.log10(abs(right) / abs(wrong))
        rejection = min(rejection, (db, frequency), key=lambda pair: pair[0])
        loss = max(loss, (20 * math.log10(0.5 / abs(right)), frequency), key=lambda pair: pair[0])
    return rejection, loss


# Model bench

def complex_text(value):
    return f"{value.real:+.4e}{value.imag:+.4e}j"


def print_error(name, value, about):
    print(f"{name:<14} {complex_text(value)}  gain {100 * value.real:+.3f}%  phase {math.degrees(value.imag):+.3f} deg  ({about})")
    print(f"{name}_re = {value.real:.6e}")
    print(f"{name}_im = {value.imag:.6e}")


def rf_only(sample, runs, held):
    """eRF alone, from the held .ac, for a row that needs no transient of the drivers or the mixer."""
    if sample.whole:
        raise BlockError("mixer=0 leaves out the mixer analyses, so it needs whole=0 as well")
    e_rf = rf_error(held.image_r)
    probe = blocks.check_probes(runs)
    print(f"same draw in every deck: {blocks.PROBE} = {probe:.10g} in {', '.join(run.name for run in runs.runs)}")
    print_error("e_rf", e_rf, "filter outputs at the image frequency, conjugated")
    print("the LO, mixer and amplifier analyses were left out (mixer=0), so only the RF error is printed")
    print(f"erf_abs = {abs(e_rf):.6f}")
    print(f"blocks_cpu_s = {runs.cpu_s:.1f}")
    (sample.folder / "model.json").write_text(json.dumps(
        {"corner": sample.corner, "seed": sample.seed, "flo_hz": sample.flo_hz, "e_rf": [e_rf.real, e_rf.imag],
         "erf_abs": abs(e_rf), "blocks_cpu_s": runs.cpu_s}, indent=1))
    return 0


def bench():
    sample = blocks.Sample.from_environment()
    runs = blocks.Blocks()
    print(f"model at {sample.corner}, seed {sample.seed or 'none'}, LO {sample.flo_hz / 1e6:g} MHz", flush=True)

    # Run the block analyses
    held = blocks.held(sample, runs)
    if not sample.mixer:
        return rf_only(sample, runs, held)
    switches = blocks.switches(sample, runs)
    switch_ohms = float(np.mean([1 / value for value in switches.conductance.values()]))
    path_ohms = switch_ohms + TRANSLATION * switches.source_z.real
    amplifier = blocks.amplifier(sample, runs, path_ohms)
    lo_waves = blocks.lo(sample, runs)
    wanted_gate = abs(sequences(held.wanted_r)[1])
    mix = blocks.mix(sample, runs, blocks.irr_source_level() * wanted_gate)

    # Take eLO from the gate overdrive above VCM plus a switch-sized nfet's threshold (no body effect)
    threshold = held.vcm + held.vth
    lo_phasors, on_share = lo_drive(lo_waves, threshold, sample.flo_hz)
    lo_right = sequences(lo_phasors)[0]
    e_lo = sequence_error(lo_phasors)

    # Take eRF at the filter outputs. The eMIX test drives the follower gates, so the followers'
    # and coupling capacitors' own error, with its product with eLO, is already in eMIX.
    e_rf = rf_error(held.image_r)
    e_rf_inputs = rf_error(held.image_m)
    e_mix, mix_floor_db, mix_gains = direct_error(mix, lo_right)
    irr_model_db = image_rejection_db(e_rf, e_lo, e_mix)
    product_share, direct_share = term_shares(e_rf, e_lo, e_mix)
    blocks_cpu_s = runs.cpu_s

    # Estimate the noise figure
    kelvin = sample.temp_c + 273.15
    conversion = [mix_gains[0] * abs(sequences(held.wanted_r)[1]), mix_gains[1] * abs(sequences(held.image_r)[1])]
    nf_db, excess = noise_figure_dsb(switches.rf_noise.groups, switch_ohms, amplifier.noise.groups.get("amplifiers", 0),
                                     amplifier.transimpedance, path_ohms, conversion, kelvin)

    # Run the whole circuit on the same sample
    result = {"corner": sample.corner, "seed": sample.seed, "flo_hz": sample.flo_hz, "irr_model_db": irr_model_db,
              "mix_floor_db": mix_floor_db, "e_rf": e_rf, "e_lo": e_lo, "e_mix": e_mix, "nf_dsb_estimate_db": nf_db,
              "erf_abs": abs(e_rf), "product_share_pct": product_share, "direct_share_pct": direct_share,
              "blocks_cpu_s": blocks_cpu_s}
    if sample.whole:
        settings, records, whole_run = blocks.whole(sample, runs)
        window = Window(settings["settle_s"], settings["window_s"])
        transistors = irr.rejection(records["wanted"], records["image"], window, settings["if_hz"])
        ratio = transistors.leak / transistors.wanted
        image_source, wanted_source = -1j * sequences(held.image_r)[1], -1j * sequences(held.wanted_r)[1]
        e_transistors = 2 * referred(ratio, lo_right, image_source, wanted_source)
        result |= {"irr_transistor_db": transistors.irr_db, "irr_floor_db": transistors.floor_db,
                   "irr_delta_db": irr_model_db - transistors.irr_db, "leak": ratio, "e_transistors": e_transistors,
                   "whole_cpu_s": whole_run.cpu_s}
    margins = floor_margins_db(mix_floor_db, irr_model_db, result.get("irr_floor_db"), result.get("irr_transistor_db"))
    result["floor_margin_db"] = min(margins.values())
    probe = blocks.check_probes(runs)

    # Print the errors, then the figures
    print(f"same draw in every deck: {blocks.PROBE} = {probe:.10g} in {', '.join(run.name for run in runs.runs)}")
    print_error("e_rf", e_rf, "filter outputs at the image frequency, conjugated")
    print(f"{'':<14} {complex_text(e_rf_inputs)}  at the switch inputs, followers included, which eMIX holds")
    print_error("e_lo", e_lo, f"gate overdrive above {threshold:.3f} V at the LO frequency")
    print_error("e_mix", e_mix, "switches and amplifiers, referred to the LO's phase")
    model_leak = image_leak(e_rf, e_lo, e_mix)
    print(f"{'model':<14} {complex_text(model_leak)}  eRF eLO / 2 = {complex_text(e_rf * e_lo / 2)}")
    if sample.whole:
        print(f"{'transistors':<14} {complex_text(result['e_transistors'])}  leak over wanted {complex_text(ratio)} as measured")
        print(f"leak_re = {ratio.real:.6e}")
        print(f"leak_im = {ratio.imag:.6e}")
        print(f"e_transistors_re = {result['e_transistors'].real:.6e}")
        print(f"e_transistors_im = {result['e_transistors'].imag:.6e}")
    for phase, share in zip(blocks.PHASES, on_share):
        print(f"ontime_{phase}_pct = {100 * share:.4f}")
    for phase in blocks.PHASES:
        closed = ", ".join(f"{output} {1e3 * switches.conductance[output, phase]:.3f}" for output in blocks.OUTPUTS)
        print(f"switches closed by P{phase}, mS: {closed}")
    conductances = list(switches.conductance.values())
    print(f"g_on_min_ms = {1e3 * min(conductances):.4f}")
    print(f"g_on_max_ms = {1e3 * max(conductances):.4f}")
    source_z = switches.source_z
    print(f"follower output impedance {source_z.real:.2f}{source_z.imag:+.2f}j ohm at the LO frequency")
    print(f"path_ohm = {path_ohms:.3f}")
    print("noise excess over the source: " + ", ".join(f"{name} {value:.3g}" for name, value in excess.items()))
    print("nf_dsb_estimate_db is an estimate from .noise at the LO and the IF and the conversion of the mixer transients")
    print(f"nf_dsb_estimate_db = {nf_db:.4f}")
    print(f"mix_floor_db = {mix_floor_db:.4f}")
    print(f"mix_margin_db = {margins['model']:.4f}")
    print(f"irr_model_db = {irr_model_db:.4f}")
    print(f"erf_abs = {abs(e_rf):.6f}")
    print(f"product_share_pct = {product_share:.4f}")
    print(f"direct_share_pct = {direct_share:.4f}")
    print("the shares are |eRF eLO / 2| and |eMIX| in percent of the model's leak |eRF eLO / 2 + eMIX|")
    if sample.whole:
        print(f"irr_transistor_db = {result['irr_transistor_db']:.4f}")
        print(f"irr_floor_db = {result['irr_floor_db']:.4f}")
        print(f"irr_delta_db = {result['irr_delta_db']:.4f}")
        print(f"whole_cpu_s = {result['whole_cpu_s']:.1f}")
    else:
        print("floor_margin_db is that of the model alone, as the whole circuit was not run")
    print(f"floor_margin_db = {result['floor_margin_db']:.4f}")
    print(f"blocks_cpu_s = {blocks_cpu_s:.1f}")
    for name, margin in margins.items():
        if margin < 20:
            print(f"note: the {name}'s rejection is within {margin:.1f} dB of its floor, so it is a lower bound")

    (sample.folder / "model.json").write_text(json.dumps(
        {name: [value.real, value.imag] if isinstance(value, complex) else value for name, value in result.items()}, indent=1))
    return 0


# Summary of make model

def read_results(folders):
    """Each sample's model.json, or the failure that its command log ends with."""
    found = []
    for folder in folders:
        for place in sorted(Path(folder).glob("spec/model/*/")):
            result_path = place / "model.json"
            if result_path.is_file():
                found.append(json.loads(result_path.read_text()))
                continue
            # Take the corner, LO and seed from the run's folder name, as signoff sim wrote it
            point = re.fullmatch(r"(.+?)(?:_flo_([^_]+))?(?:_whole_[^_]+)?(?:_sample_(\d+))?", place.name)
            log = place / "command.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            errors = [line.strip() for line in text.splitlines() if line.startswith("error:")]
            found.append({"corner": point[1], "flo_hz": float(point[2] or 433.92e6), "seed": point[3] or "",
                          "failure": errors[-1] if errors else (text.strip().splitlines() or ["no command log"])[-1]})
    return found


def error_columns(result):
    columns = []
    for name in ("e_rf", "e_lo", "e_mix"):
        columns += result.get(name, ["", ""])
    return columns


def recorded_shares(result):
    """The two shares from a result's eRF, eLO and eMIX, or None where any of them is not recorded."""
    found = [result.get(name) for name in ("e_rf", "e_lo", "e_mix")]
    if not all(isinstance(value, list) and len(value) == 2 for value in found):
        return None
    shares = term_shares(*(complex(*value) for value in found))
    return None if any(math.isnan(share) for share in shares) else shares


def share_text(values):
    return f"{statistics.median(values):.2f}% ({min(values):.2f} to {max(values):.2f})"


def write_csv(path, command, header, rows):
    with open(path, "w", newline="") as output:
        output.write(f"# made by: {command}\n")
        writer = csv.writer(output)
        writer.writerow(header)
        writer.writerows(rows)


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, max(0, math.ceil(share * len(ordered)) - 1))]


def summary(arguments):
    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    band = read_results([arguments.band])

    # Leave out runs without a seed, which the erf_abs row adds to each draws folder
    found = read_results(arguments.draws)
    draws = [result for result in found if result["seed"]]
    if len(draws) < len(found):
        print(f"left out {len(found) - len(draws)} runs without a mismatch seed from the draws")
    if not band and not draws:
        raise ModelError(f"no model results under {arguments.band} or {' '.join(arguments.draws)}")
    errors = ["e_rf_re", "e_rf_im", "e_lo_re", "e_lo_im", "e_mix_re", "e_mix_im"]
    number = lambda value: f"{value:.6g}" if isinstance(value, float) else value

    band_rows = [[result["corner"], number(result.get("flo_hz", "")), number(result.get("irr_model_db", "")),
                  *map(number, error_columns(result)), number(result.get("nf_dsb_estimate_db", "")), result.get("failure", "")]
                 for result in sorted(band, key=lambda each: (each["corner"], each.get("flo_hz", 0)))]
    write_csv(output / "band.csv", arguments.band_command,
              ["corner", "flo_hz", "irr_model_db", *errors, "nf_dsb_estimate_db", "failure"], band_rows)
    draw_rows = [[result["corner"], result["seed"], number(result.get("irr_model_db", "")), number(result.get("mix_floor_db", "")),
                  *map(number, error_columns(result)), *map(number, recorded_shares(result) or ["", ""]), result.get("failure", "")]
                 for result in sorted(draws, key=lambda each: (each["corner"], int(each["seed"])))]
    write_csv(output / "draws.csv", arguments.draws_command,
              ["corner", "seed", "irr_model_db", "floor_db", *errors, "product_share_pct", "direct_share_pct", "failure"], draw_rows)

    lines = ["# Image-rejection model over the band and mismatch", "",
             "The model takes eRF, eLO and eMIX from block analyses of each corner and mismatch draw and gives "
             "IRR = 4 / |eRF eLO / 2 + eMIX|^2. The floor is that of the two mixer transients, from their empty bins.", "",
             "## Mismatch draws at 433.92 MHz", "",
             "| Corner | Draws | Failed | Worst | 1st percentile | Median | Least floor margin | Noise estimate (median) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in sorted({result["corner"] for result in draws}):
        done = [result for result in draws if result["corner"] == corner and "failure" not in result]
        failed = sum(1 for result in draws if result["corner"] == corner and "failure" in result)
        if not done:
            lines.append(f"| {corner} | {failed} | {failed} | | | | | |")
            continue
        rejection = [result["irr_model_db"] for result in done]
        margins = [result["mix_floor_db"] - result["irr_model_db"] for result in done]
        margin, close = min(margins), sum(1 for value in margins if value < 20)
        noise = statistics.median(result["nf_dsb_estimate_db"] for result in done)
        lines.append(f"| {corner} | {len(done) + failed} | {failed} | {min(rejection):.1f} dB | {percentile(rejection, 0.01):.1f} dB | "
                     f"{statistics.median(rejection):.1f} dB | {margin:.1f} dB, {close} within 20 dB | {noise:.1f} dB |")
    lines += ["", "## Share of each term in the leak", "",
              "Each share is a term's magnitude in percent of the model's leak |eRF eLO / 2 + eMIX|, from the draw's three errors. "
              "The terms add as vectors, so the two shares need not sum to 100. A draw that failed, or whose result holds no "
              "eRF, eLO or eMIX, has no share and is counted as not recorded.", "",
              "| Corner | Draws with a share | Not recorded | Product term eRF eLO / 2, median (range) | Direct term eMIX, median (range) |",
              "|---|---|---|---|---|"]
    for corner in sorted({result["corner"] for result in draws}):
        here = [result for result in draws if result["corner"] == corner]
        shares = [found for found in map(recorded_shares, here) if found]
        if not shares:
            lines.append(f"| {corner} | 0 | {len(here)} | not recorded | not recorded |")
            continue
        lines.append(f"| {corner} | {len(shares)} | {len(here) - len(shares)} | {share_text([each[0] for each in shares])} | "
                     f"{share_text([each[1] for each in shares])} |")
    lines += ["", "## Band without mismatch", "", "| Corner | LO | Model | Floor margin | Noise estimate |", "|---|---|---|---|---|"]
    for result in sorted(band, key=lambda each: (each["corner"], each.get("flo_hz", 0))):
        if "failure" in result:
            lines.append(f"| {result['corner']} | {result['flo_hz'] / 1e6:.2f} MHz | failed: {result['failure']} | | |")
            continue
        lines.append(f"| {result['corner']} | {result['flo_hz'] / 1e6:.2f} MHz | {result['irr_model_db']:.1f} dB | "
                     f"{result['mix_floor_db'] - result['irr_model_db']:.1f} dB | {result['nf_dsb_estimate_db']:.1f} dB |")
    lines += ["", "Without mismatch the mixer transients resolve the rejection only to within their floor, so a band figure "
              "whose margin is under 20 dB is a lower bound.", "", "## Filter margin", "",
              "Ideal filter wired as ppf, driven differentially from an ideal source:", "",
              "| RC | Least rejection | Most loss |", "|---|---|---|"]
    for label, path in zip(arguments.filter_label, arguments.filter_result):
        figures = dict(line.split(" = ") for line in Path(path).read_text().splitlines() if " = " in line)
        lines.append(f"| {label} | {float(figures['rejection_db_min']):.1f} dB | {float(figures['loss_db_max']):.1f} dB |")
    lines += ["", "## Commands", "", "```", *arguments.commands, "```", ""]
    (output / "summary.md").write_text("\n".join(lines))
    print(f"wrote {output / 'band.csv'}, {output / 'draws.csv'} and {output / 'summary.md'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Arnquad I/Q error and noise model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block analyses, model and whole-circuit run of one signoff sample")
    filter_parser = commands.add_parser("polyphase", help="rejection and loss of an ideal RC polyphase filter wired as ppf")
    filter_parser.add_argument("--r", type=float, nargs="+", required=True, help="stage resistors, ohm, input first")
    filter_parser.add_argument("--c", type=float, nargs="+", required=True, help="stage capacitors, F, input first")
    filter_parser.add_argument("--load", type=float, default=0, help="capacitance on each output, F")
    filter_parser.add_argument("--from", dest="start", type=float, required=True, help="band start, Hz")
    filter_parser.add_argument("--to", dest="stop", type=float, required=True, help="band stop, Hz")
    summary_parser = commands.add_parser("summary", help="band.csv, draws.csv and summary.md from signoff sim folders")
    summary_parser.add_argument("--band", required=True, help="signoff sim folder of the band runs")
    summary_parser.add_argument("--draws", nargs="+", default=[], help="signoff sim folders of the mismatch draws")
    summary_parser.add_argument("--band-command", required=True)
    summary_parser.add_argument("--draws-command", required=True)
    summary_parser.add_argument("--filter-label", nargs="*", default=[])
    summary_parser.add_argument("--filter-result", nargs="*", default=[])
    summary_parser.add_argument("--command", dest="commands", action="append", default=[], help="a command that made the results")
    summary_parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            return bench()
        if arguments.command == "summary":
            return summary(arguments)
        (rejection, at_rejection), (loss, at_loss) = polyphase(arguments.r, arguments.c, arguments.load, arguments.start, arguments.stop)
        print(f"rejection_db_min = {rejection:.4f}")
        print(f"rejection_at_hz = {at_rejection:.6g}")
        print(f"loss_db_max = {loss:.4f}")
        print(f"loss_at_hz = {at_loss:.6g}")
        return 0
    except (BlockError, RecordError, ModelError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
