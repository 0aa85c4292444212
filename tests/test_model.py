"""I/Q error and noise model tests"""

import math

import numpy as np
import pytest

from arnquad import blocks, irr, model, records

BOLTZMANN = 1.380649e-23
IF_HZ = 4e6
FLO_HZ = 400e6
SAMPLES_PER_PERIOD = 3600


def four_phase(gain_error=0.0, phase_error=0.0):
    """Lagging set whose I pair has 1 + gain_error times the Q pair's gain, the Q pair late by phase_error rad."""
    gains = np.array([1 + gain_error, 1, 1 + gain_error, 1])
    delays = np.array([0, phase_error, 0, phase_error])
    return gains * np.exp(-1j * (0.5 * math.pi * np.arange(4) + delays))


def separate_form_db(rf_gain, rf_phase, lo_gain, lo_phase):
    """The textbook product of separate gain and phase terms, which drops the 1/2 and the signs."""
    return 10 * math.log10(4 / ((rf_gain ** 2 + rf_phase ** 2) * (lo_gain ** 2 + lo_phase ** 2)))


def test_rf_and_lo_phase_errors_multiply():
    rejection = model.image_rejection_db(1j * math.radians(1), 1j * math.radians(2), 0)
    separate = separate_form_db(0, math.radians(1), 0, math.radians(2))
    print(f"complex product {rejection:.2f} dB, separate form {separate:.2f} dB")
    assert rejection == pytest.approx(76.3, abs=0.1)
    assert separate == pytest.approx(70.3, abs=0.1)


def test_rf_gain_error_with_lo_phase_error():
    e_rf = model.sequence_error(four_phase(gain_error=0.01))
    e_lo = model.sequence_error(four_phase(phase_error=math.radians(2)))
    expected = 10 * math.log10(4 / abs(0.01 * 1j * math.radians(2) / 2) ** 2)
    rejection = model.image_rejection_db(e_rf, e_lo, 0)
    print(f"eRF {e_rf:.5f}, eLO {e_lo:.5f}: {rejection:.2f} dB against {expected:.2f} dB")
    assert e_rf == pytest.approx(0.01, abs=1e-4)
    assert e_lo == pytest.approx(1j * math.radians(2), abs=1e-4)
    assert rejection == pytest.approx(expected, abs=0.1)


def test_zero_error_is_unbounded():
    assert model.image_rejection_db(0, 0, 0) == math.inf
    ideal = model.sequence_error(four_phase())
    print(f"ideal set error {abs(ideal):.3g}, rejection {model.image_rejection_db(ideal, ideal, ideal):.1f} dB")
    assert model.image_rejection_db(ideal, ideal, ideal) > 200
    with pytest.raises(model.ModelError, match="no right sequence"):
        model.sequence_error([1, 1j, -1, -1j])


def test_signs_change_only_what_they_should():
    e_rf, e_lo, e_mix = 0.02 + 0.01j, 0.005 + 0.03j, 0.001 - 0.002j
    base = model.image_rejection_db(e_rf, e_lo, e_mix)
    print(f"base {base:.3f} dB")
    assert model.image_rejection_db(-e_rf, -e_lo, e_mix) == pytest.approx(base, abs=1e-9)
    assert model.image_rejection_db(-e_rf, -e_lo, -e_mix) == pytest.approx(model.image_rejection_db(e_rf, e_lo, -e_mix), abs=1e-9)
    assert model.image_rejection_db(-e_rf, e_lo, 0) == pytest.approx(model.image_rejection_db(e_rf, e_lo, 0), abs=1e-9)
    assert model.image_rejection_db(0, 0, -e_mix) == pytest.approx(model.image_rejection_db(0, 0, e_mix), abs=1e-9)
    assert abs(model.image_rejection_db(e_rf, e_lo, -e_mix) - base) > 0.1
    assert model.sequence_error(four_phase(-0.01, 0)) == pytest.approx(-model.sequence_error(four_phase(0.01, 0)), abs=2e-4)


def test_term_shares_of_a_known_leak():
    product, direct = model.term_shares(0.02, 0.04j, 0.0003)
    print(f"product term {product:.2f}%, direct term {direct:.2f}% of a leak of {abs(model.image_leak(0.02, 0.04j, 0.0003)):.4g}")
    assert product == pytest.approx(80, abs=1e-9)
    assert direct == pytest.approx(60, abs=1e-9)
    assert model.term_shares(0, 0.04j, 0.0003) == pytest.approx((0, 100))
    assert model.term_shares(0.02, 0.04j, 0) == pytest.approx((100, 0))
    assert all(math.isnan(share) for share in model.term_shares(0.02, 0.04j, -0.0004j))


def test_floor_margin_takes_the_nearer_floor():
    assert model.floor_margin_db(90.0, 60.0) == pytest.approx(30.0)
    assert model.floor_margin_db(90.0, 60.0, 80.0, 65.0) == pytest.approx(15.0)
    assert model.floor_margin_db(84.0, 61.0, 97.0, 61.3) == pytest.approx(23.0)


def test_rf_error_of_a_set_at_the_filter_limit():
    # A set whose wrong sequence is 40 dB under the right one, at any angle, reads |eRF| = 0.02
    for angle in (0, 1.1, -2.5):
        wrong = 0.01 * np.exp(1j * angle)
        image = np.conj(1.7 * np.exp(0.4j) * (1 / model.QUARTER + wrong * model.QUARTER))
        e_rf = model.rf_error(image)
        print(f"wrong sequence at {math.degrees(angle):.0f} deg: eRF {e_rf:.5f}, |eRF| {abs(e_rf):.6f}")
        assert abs(e_rf) == pytest.approx(2 * 10 ** (-40 / 20), rel=1e-9)


def test_single_stage_at_its_pole_gives_exact_quadrature():
    ohms, hz = 1000.0, 433.92e6
    farads = 1 / (2 * math.pi * hz * ohms)
    outputs = model.polyphase_outputs([ohms], [farads], 0, hz)
    wrong, right = model.sequences(outputs)
    print(f"magnitudes {np.abs(outputs)}, angles {np.degrees(np.angle(outputs / outputs[0]))}")
    assert abs(wrong) < 1e-12 * abs(right)
    assert np.abs(outputs) == pytest.approx([0.5] * 4, abs=1e-12)
    assert outputs / outputs[0] == pytest.approx([1, 1j, -1, -1j], abs=1e-12)
    (rejection, _), (loss, _) = model.polyphase([ohms], [farads], 0, hz, hz, points=1)
    assert rejection == math.inf
    assert loss == pytest.approx(0, abs=1e-9)


def test_polyphase_command(capsys):
    arguments = ["polyphase", "--r", "200", "320", "510", "820", "--c", "0.66e-12", "0.72e-12", "0.78e-12", "0.84e-12",
                 "--load", "10e-15", "--from", "300e6", "--to", "930e6"]
    assert model.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["rejection_db_min"]) > 40
    assert 0 < float(printed["loss_db_max"]) < 20


def test_resistor_noise_against_ngspice(tmp_path):
    deck = "Resistor noise\nr1 a 0 1k\niin 0 a dc 0 ac 1\n.temp 27\n.control\nnoise v(a) iin lin 1 1e6 1e6 1\nprint all > noise.txt\n.endc\n.end\n"
    blocks.simulate("resistor", deck, tmp_path)
    noise = blocks.read_noise(tmp_path / "noise.txt")
    expected = 4 * BOLTZMANN * 300.15 * 1000
    print(f"ngspice {noise.total:.5g} V^2/Hz, 4kTR {expected:.5g} V^2/Hz")
    assert model.resistor_noise(1000, 300.15) == pytest.approx(expected, rel=1e-12)
    assert noise.total == pytest.approx(expected, rel=1e-3)
    assert noise.groups == {"other": pytest.approx(expected, rel=1e-3)}


def test_missing_and_garbled_results_fail(tmp_path, capsys, monkeypatch):
    run = blocks.Run("held", tmp_path, tmp_path / "held.log", blocks.parse_printed("vcm = 4.5e-01\n", "log"), 0)
    with pytest.raises(blocks.BlockError, match="printed no image_r0"):
        run.phasors("image_r")
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.parse_printed("image_r0 = 1.0e-01,abc\n", "log")
    with pytest.raises(blocks.BlockError, match="no noise listing"):
        blocks.read_noise(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("onoise_spectrum = 2e-9\nonoise_r1 = 1e-9\n")
    with pytest.raises(blocks.BlockError, match="add up"):
        blocks.read_noise(tmp_path / "short.txt")
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        blocks.simulate("broken", "Broken\nr1 a 0 {undefined_value}\n.op\n.end\n", tmp_path)
    (tmp_path / "mix_wanted.dat").write_text("0 1 0 1 0 1\n")
    with pytest.raises(records.RecordError, match="columns"):
        blocks.read_waves(tmp_path / "mix_wanted.dat")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "error: SIGNOFF_DIR, SIGNOFF_HEADER" in printed


def test_probes_must_agree(tmp_path):
    runs = blocks.Blocks([blocks.Run(name, tmp_path, tmp_path / f"{name}.log", {blocks.PROBE.lower(): [value]}, 0)
                          for name, value in (("held", -4.2e-4), ("mix", -4.2e-4))])
    print(f"two decks agree on {blocks.check_probes(runs):.3g}, then a third differs")
    assert blocks.check_probes(runs) == pytest.approx(-4.2e-4)
    runs.runs.append(blocks.Run("lo", tmp_path, tmp_path / "lo.log", {blocks.PROBE.lower(): [1e-5]}, 0))
    with pytest.raises(blocks.BlockError, match="different mismatch"):
        blocks.check_probes(runs)


def test_summary_keeps_failed_draws(tmp_path, capsys):
    for name, text in (("ss_cold_whole_0.0_sample_1", None), ("ss_cold_whole_0.0_sample_2", "error: ngspice failed on the mix deck: Timestep too small\n")):
        folder = tmp_path / "draws" / "spec" / "model" / name
        folder.mkdir(parents=True)
        if text:
            (folder / "command.log").write_text(text)
            continue
        (folder / "model.json").write_text('{"corner": "ss_cold", "seed": "1", "flo_hz": 433.92e6, "irr_model_db": 50.0, "mix_floor_db": 85.0, '
                                          '"e_rf": [0.001, 0], "e_lo": [0, 0.035], "e_mix": [0.006, 0], "nf_dsb_estimate_db": 28.0}')
    (tmp_path / "ppf.txt").write_text("rejection_db_min = 46.8\nloss_db_max = 6.4\n")
    arguments = ["summary", "--out", str(tmp_path / "out"), "--band", str(tmp_path / "draws"), "--draws", str(tmp_path / "draws"),
                 "--band-command", "band", "--draws-command", "draws", "--filter-label", "nominal", "--filter-result", str(tmp_path / "ppf.txt"),
                 "--command", "make model"]
    assert model.main(arguments) == 0
    rows = (tmp_path / "out" / "draws.csv").read_text().splitlines()
    print("\n".join(rows))
    assert rows[0] == "# made by: draws"
    assert rows[-1].startswith("ss_cold,2,") and rows[-1].endswith("Timestep too small")
    assert "| ss_cold | 2 | 1 | 50.0 dB |" in (tmp_path / "out" / "summary.md").read_text()


def write_result(folder, name, text):
    place = folder / "spec" / "model" / name
    place.mkdir(parents=True)
    (place / ("model.json" if text.startswith("{") else "command.log")).write_text(text)


def summary_arguments(tmp_path):
    (tmp_path / "ppf.txt").write_text("rejection_db_min = 46.8\nloss_db_max = 6.4\n")
    return ["summary", "--out", str(tmp_path / "out"), "--band", str(tmp_path / "band"), "--draws", str(tmp_path / "draws"),
            "--band-command", "band", "--draws-command", "draws", "--filter-label", "nominal", "--filter-result", str(tmp_path / "ppf.txt"),
            "--command", "make model"]


def test_summary_shares_with_and_without_the_share_keys(tmp_path, capsys):
    errors = '"e_rf": [0.02, 0], "e_lo": [0, 0.04], "e_mix": [0.0003, 0]'
    common = '"corner": "tt", "flo_hz": 433.92e6, "irr_model_db": 72.0, "mix_floor_db": 95.0, "nf_dsb_estimate_db": 28.0'
    draws = tmp_path / "draws"
    write_result(tmp_path / "band", "tt_flo_433920000.0_whole_0.0", "{" + common + ", " + errors + ', "seed": ""}')
    write_result(draws, "tt_whole_0.0_sample_1", "{" + common + ", " + errors + ', "seed": "1"}')
    write_result(draws, "tt_whole_0.0_sample_2", "{" + common + ", " + errors + ', "seed": "2", "erf_abs": 0.02, '
                 '"product_share_pct": 80.0, "direct_share_pct": 60.0, "floor_margin_db": 23.0}')
    write_result(draws, "tt_whole_0.0_sample_3", "{" + common + ', "e_rf": [0.02, 0], "e_lo": [0, 0.04], "seed": "3"}')
    write_result(draws, "tt_whole_0.0_sample_4", "error: ngspice failed on the mix deck: Timestep too small\n")
    write_result(draws, "tt_whole_0.0", "{" + common + ", " + errors + ', "seed": ""}')
    assert model.main(summary_arguments(tmp_path)) == 0
    assert "left out 1 runs without a mismatch seed" in capsys.readouterr().out

    # One row a seeded draw, shares from the three errors whether or not the keys are there
    rows = [line.split(",") for line in (tmp_path / "out" / "draws.csv").read_text().splitlines()[1:]]
    print("\n".join(",".join(row) for row in rows))
    header = rows[0]
    assert header[-3:] == ["product_share_pct", "direct_share_pct", "failure"]
    by_seed = {row[1]: dict(zip(header, row)) for row in rows[1:]}
    assert sorted(by_seed) == ["1", "2", "3", "4"]
    for seed in ("1", "2"):
        assert float(by_seed[seed]["product_share_pct"]) == pytest.approx(80)
        assert float(by_seed[seed]["direct_share_pct"]) == pytest.approx(60)
    for seed in ("3", "4"):
        assert by_seed[seed]["product_share_pct"] == by_seed[seed]["direct_share_pct"] == ""
    assert by_seed["4"]["failure"].endswith("Timestep too small")

    text = (tmp_path / "out" / "summary.md").read_text()
    print(text)
    assert "| tt | 4 | 1 | 72.0 dB |" in text
    assert "| tt | 2 | 2 | 80.00% (80.00 to 80.00) | 60.00% (60.00 to 60.00) |" in text


def test_summary_says_where_no_share_is_recorded(tmp_path):
    write_result(tmp_path / "band", "ss_cold_flo_433920000.0_whole_0.0", "error: ngspice failed on the held deck\n")
    write_result(tmp_path / "draws", "ss_cold_whole_0.0_sample_1", '{"corner": "ss_cold", "seed": "1", "irr_model_db": 50.0, '
                 '"mix_floor_db": 85.0, "nf_dsb_estimate_db": 28.0}')
    assert model.main(summary_arguments(tmp_path)) == 0
    text = (tmp_path / "out" / "summary.md").read_text()
    print(text)
    assert "| ss_cold | 0 | 1 | not recorded | not recorded |" in text


def test_empty_bins_skip_dc_and_the_image():
    print(f"one period: {model.empty_bins(IF_HZ, 0.25e-6)}, two periods: {model.empty_bins(IF_HZ, 0.5e-6)}")
    assert model.empty_bins(IF_HZ, 0.25e-6) == pytest.approx((-8e6, 8e6))
    assert model.empty_bins(IF_HZ, 0.5e-6) == pytest.approx((2e6, 6e6))


# Behavioural double-quadrature mixer: ideal 25% switches, RF set errors and a baseband imbalance

def lo_gates(delays, periods):
    """Ideal 25% gates, each phase's delay in whole samples, so that every period is the same."""
    sample = np.arange(periods * SAMPLES_PER_PERIOD + 1)
    quarter = SAMPLES_PER_PERIOD // 4
    gates = [((sample - phase * quarter - delay) % SAMPLES_PER_PERIOD < quarter).astype(float) for phase, delay in enumerate(delays)]
    return sample / (SAMPLES_PER_PERIOD * FLO_HZ), gates


def mixer(rf_phasors, rf_hz, delays, imbalance):
    """I/Q outputs at the IF over one IF period, as smooth records of IP, IN, QP and QN."""
    time, gates = lo_gates(delays, round(FLO_HZ / IF_HZ))
    time = time[:-1]
    gates = [gate[:-1] for gate in gates]
    rf = [np.real(phasor * np.exp(2j * math.pi * rf_hz * time)) for phasor in rf_phasors]
    inputs = {"ip": lambda k: -k, "in": lambda k: 2 - k, "qp": lambda k: -1 - k, "qn": lambda k: 1 - k}
    raw = {name: sum(gates[k] * rf[source(k) % 4] for k in range(4)) for name, source in inputs.items()}
    z = {sign: np.mean(((raw["ip"] - raw["in"]) + 1j * (raw["qp"] - raw["qn"])) * np.exp(-2j * math.pi * sign * IF_HZ * time))
         for sign in (1, -1)}
    z = {sign: z[sign] + imbalance * np.conj(z[-sign]) for sign in (1, -1)}
    grid = np.arange(4097) / 4096 / IF_HZ
    wave = z[1] * np.exp(2j * math.pi * IF_HZ * grid) + z[-1] * np.exp(-2j * math.pi * IF_HZ * grid)
    return blocks.Waves(grid, {"ip": wave.real / 2, "in": -wave.real / 2, "qp": wave.imag / 2, "qn": -wave.imag / 2})


def test_model_matches_a_behavioural_mixer():
    skew = [0, 20, 0, 20]
    rf_set = np.conj(four_phase(0.02, math.radians(1.5))) * np.exp(0.7j)
    imbalance = 0.0002 - 0.00015j
    window = model.Window(0, 1 / IF_HZ)

    # Whole mixer on the RF set with its error
    wanted = mixer(rf_set, FLO_HZ + IF_HZ, skew, imbalance)
    image = mixer(rf_set, FLO_HZ - IF_HZ, skew, imbalance)
    behaviour = irr.rejection(*((run.time, run.columns["ip"] - run.columns["in"], run.columns["qp"] - run.columns["qn"])
                                for run in (wanted, image)), window, IF_HZ)

    # Blocks: the RF set, the gates and an ideal test set
    time, gates = lo_gates(skew, 2)
    lo_phasors, on_share = model.lo_drive(blocks.Waves(time, dict(zip(blocks.PHASES, gates))), 0.5, FLO_HZ)
    lo_right = model.sequences(lo_phasors)[0]
    test = np.exp(0.5j * math.pi * np.arange(4))
    mix = blocks.Mix(mixer(test, FLO_HZ + IF_HZ, skew, imbalance), mixer(test, FLO_HZ - IF_HZ, skew, imbalance), IF_HZ, 0, 1 / IF_HZ, 1)
    e_mix, floor_db, _ = model.direct_error(mix, lo_right)
    e_rf, e_lo = model.rf_error(rf_set), model.sequence_error(lo_phasors)
    rejection = model.image_rejection_db(e_rf, e_lo, e_mix)
    alone = model.image_rejection_db(0, 0, e_mix)
    print(f"eRF {e_rf:.5f}, eLO {e_lo:.5f}, eMIX {e_mix:.5f}: model {rejection:.2f} dB, behaviour {behaviour.irr_db:.2f} dB, "
          f"eMIX alone {alone:.2f} dB, on-time {on_share}")
    assert e_lo == pytest.approx(1j * math.radians(2), abs=1e-3)
    assert on_share == pytest.approx([0.25] * 4, abs=1e-3)
    assert abs(rejection - alone) > 1
    assert rejection == pytest.approx(behaviour.irr_db, abs=0.1)

    # Either error in the frame's own convention would miss
    unreferred = model.image_rejection_db(e_rf, e_lo, e_mix * lo_right / np.conj(lo_right))
    unconjugated = model.image_rejection_db(np.conj(e_rf), e_lo, e_mix)
    print(f"unreferred eMIX {unreferred:.2f} dB, unconjugated eRF {unconjugated:.2f} dB")
    assert abs(unreferred - behaviour.irr_db) > 1
    assert abs(unconjugated - behaviour.irr_db) > 1
