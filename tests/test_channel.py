import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.channel import (LINK_NETLIST, LOSS_FREQUENCY, Ladder, group_delay, loss_db,
                           pulse_error, pulse_response, read_link, read_subcircuits, read_table,
                           trapezoid)

CASES = Path(__file__).resolve().parent / "cases"
TOLERANCE = 0.02  # of the pulse peak
TIME_STEP = 1e-12
SAMPLES = 16384  # the skin tail is under 1e-4 of the peak after 8 ns
NYQUIST = [LOSS_FREQUENCY - 20e6, LOSS_FREQUENCY, LOSS_FREQUENCY + 20e6]
PULSE = dict(delay=100e-12, rise=20e-12, width=105e-12, fall=20e-12)  # 125 ps at half height
FAILURES = ("error", "abort", "interrupted", "no simulations run", "too small", "singular")


# NGSPICE

def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    found = [word for word in FAILURES if word in log.lower()]
    if result.returncode or found:
        raise RuntimeError(f"ngspice exit {result.returncode}, log has {found}:\n{log[-2000:]}")
    return folder


def ladder_deck(source, analyses):
    ladder_text = read_subcircuits(LINK_NETLIST)["link_ladder"].text()
    return (f"bump and trace ladder between 50 ohm terminations\n{ladder_text}"
            f"Vsource source 0 {source}\n"
            "Rsource source near 50\n"
            "Xladder near far link_ladder\n"
            "Rload far 0 50\n"
            f".control\n{analyses}.endc\n.end\n")


def spice_s21(path):
    table = read_table(path, 3)
    return table[:, 0], 2 * (table[:, 1] + 1j * table[:, 2])


@pytest.fixture(scope="module")
def link():
    return read_link()


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    analyses = (f"ac lin 3 {NYQUIST[0]:.6g} {NYQUIST[-1]:.6g}\n"
                "wrdata nyquist.txt v(far)\n"
                "ac dec 20 10meg 20g\n"
                "wrdata band.txt v(far)\n")
    return run_ngspice(tmp_path_factory.mktemp("ac"), ladder_deck("dc 0 ac 1", analyses))


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    p = PULSE
    source = f"pulse(0 1 {p['delay']:g} {p['rise']:g} {p['fall']:g} {p['width']:g} 1)"
    stop = (SAMPLES - 1) * TIME_STEP
    analyses = (f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP / 2:g}\n"
                "linearize v(far)\n"
                "wrdata pulse.txt v(far)\n")
    folder = run_ngspice(tmp_path_factory.mktemp("pulse"), ladder_deck(source, analyses))
    table = read_table(folder / "pulse.txt", 2)
    if len(table) != SAMPLES or not np.allclose(table[:, 0], np.arange(SAMPLES) * TIME_STEP):
        raise ValueError(f"pulse.txt has {len(table)} rows off the {TIME_STEP:g} s grid")
    return table[:, 1]


@pytest.fixture(scope="module")
def model_pulse(link):
    time = np.arange(SAMPLES) * TIME_STEP
    incident = trapezoid(time, amplitude=0.5, **PULSE)  # half the source behind 50 ohm
    return incident, pulse_response(link.ladder.s21, incident, TIME_STEP)


# LOSS AND DELAY

def test_model_loss_and_delay(link):
    transmission = link.ladder.s21(NYQUIST)
    assert loss_db(transmission)[1] == pytest.approx(2.0, abs=0.1)
    assert group_delay(NYQUIST, transmission)[1] == pytest.approx(6e-12, abs=0.5e-12)


def test_ngspice_loss_and_delay(ac_run):
    frequency, transmission = spice_s21(ac_run / "nyquist.txt")
    assert frequency == pytest.approx(NYQUIST, rel=1e-6)
    assert loss_db(transmission)[1] == pytest.approx(2.0, abs=0.1)
    assert group_delay(frequency, transmission)[1] == pytest.approx(6e-12, abs=0.5e-12)


def test_ngspice_matches_model_to_20_ghz(ac_run, link):
    frequency, transmission = spice_s21(ac_run / "band.txt")
    assert frequency[0] == pytest.approx(10e6) and frequency[-1] == pytest.approx(20e9)
    model = link.ladder.s21(frequency)
    assert np.max(np.abs(loss_db(transmission) - loss_db(model))) < 1e-3
    assert np.max(np.abs(np.angle(transmission / model))) < 1e-4


def test_link_transimpedance_matches_model(tmp_path, link):
    deck = ("photodiode, bump, trace and pad into 50 ohm\n"
            f".include {LINK_NETLIST}\n"
            "Iphoto 0 ipd dc 0 ac 1\n"
            "Xlink ipd pad link\n"
            "Rload pad 0 50\n"
            ".control\nac dec 10 10meg 20g\nwrdata link.txt v(pad)\n.endc\n.end\n")
    table = read_table(run_ngspice(tmp_path, deck) / "link.txt", 3)
    model = link.transimpedance(table[:, 0], 50.0)
    assert np.max(np.abs((table[:, 1] + 1j * table[:, 2]) / model - 1)) < 1e-4


def test_element_totals(link):
    ladder = link.ladder
    assert len(ladder.sections) >= 6
    assert sum(section.inductance for section in ladder.sections) == pytest.approx(300e-12, rel=1e-3)
    assert sum(tap.capacitance for tap in ladder.taps) == pytest.approx(120e-15, rel=1e-3)
    assert (link.photodiode_capacitance, link.photodiode_resistance, link.pad_capacitance) == \
        pytest.approx((60e-15, 20.0, 80e-15))


def test_sections_fine_enough_to_20_ghz(link):
    ladder = link.ladder
    count = len(ladder.sections)
    finer = Ladder.uniform(ladder.sections[0].scaled(count), ladder.taps[1].scaled(count), 8 * count)
    frequency = np.geomspace(10e6, 20e9, 200)
    coarse, fine = ladder.s21(frequency), finer.s21(frequency)
    assert np.max(np.abs(loss_db(coarse) - loss_db(fine))) < 0.02
    assert np.max(np.abs(group_delay(frequency, coarse) - group_delay(frequency, fine))) < 0.05e-12


# PULSE

def test_pulse_matches_inverse_fft(pulse_run, model_pulse):
    _, expected = model_pulse
    assert pulse_error(expected, pulse_run) < TOLERANCE


def test_comparison_catches_twice_the_loss(pulse_run, model_pulse, link):
    incident, _ = model_pulse
    wrong = pulse_response(lambda f: link.ladder.s21(f) ** 2, incident, TIME_STEP)
    assert pulse_error(wrong, pulse_run) > TOLERANCE
    assert pulse_error(pulse_run, wrong) > TOLERANCE


def test_comparison_catches_time_reversal(pulse_run, model_pulse, link):
    incident, expected = model_pulse
    assert pulse_error(expected, pulse_run[::-1]) > TOLERANCE
    anticausal = pulse_response(lambda f: np.conj(link.ladder.s21(f)), incident, TIME_STEP)
    assert pulse_error(anticausal, pulse_run) > TOLERANCE


def test_comparison_catches_sign_and_scale(pulse_run, model_pulse):
    _, expected = model_pulse
    assert pulse_error(expected, -pulse_run) > TOLERANCE
    assert pulse_error(expected, 2 * pulse_run) > TOLERANCE
    assert pulse_error(2 * expected, pulse_run) > TOLERANCE


# MEASUREMENTS ON KNOWN SIGNALS

def test_loss_of_known_attenuation():
    assert loss_db([10 ** (-2 / 20)]) == pytest.approx([2.0])
    assert loss_db([10 ** (-4 / 20) * 1j]) == pytest.approx([4.0])


def test_group_delay_of_pure_delay():
    frequency = np.array(NYQUIST)
    assert group_delay(frequency, np.exp(-2j * np.pi * frequency * 6e-12)) == \
        pytest.approx([6e-12] * 3, rel=1e-6)
    assert group_delay(frequency, np.exp(2j * np.pi * frequency * 12e-12)) == \
        pytest.approx([-12e-12] * 3, rel=1e-6)


def test_pulse_error_is_worst_sample_over_reference_peak():
    reference = np.array([0.0, 1.0, 4.0, 1.0, 0.0])
    early = reference + np.array([0.2, 0, 0, 0, 0])
    late = reference + np.array([0, 0, 0, 0, -0.1])
    assert pulse_error(reference, early) == pytest.approx(0.05)
    assert pulse_error(reference, late) == pytest.approx(0.025)
    assert pulse_error(reference, early + late - reference) == pytest.approx(0.05)
    assert pulse_error(reference, late + early - reference) == pytest.approx(0.05)
    assert pulse_error(early, reference) == pytest.approx(0.05)
    assert pulse_error(2 * reference, reference) == pytest.approx(0.5)
    assert pulse_error(reference, 2 * reference) == pytest.approx(1.0)


def test_pulse_response_of_flat_delay():
    time = np.arange(1024) * TIME_STEP
    incident = trapezoid(time, 100e-12, 10e-12, 50e-12, 10e-12)
    delayed = pulse_response(lambda f: 0.5 * np.exp(-2j * np.pi * f * 40e-12), incident, TIME_STEP)
    assert delayed == pytest.approx(0.5 * np.roll(incident, 40), abs=1e-9)


# BAD INPUT

def test_bad_measurement_input_raises():
    with pytest.raises(ValueError):
        pulse_error(np.ones(4), np.ones(5))
    with pytest.raises(ValueError):
        pulse_error(np.zeros(4), np.ones(4))
    with pytest.raises(ValueError):
        pulse_error(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(ValueError):
        pulse_error(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        group_delay([4e9, 4e9], [1, 1])
    with pytest.raises(ValueError):
        group_delay([4e9], [1])
    with pytest.raises(ValueError):
        loss_db([0.5, np.inf])


@pytest.mark.parametrize("case", ["channel_short_row.txt", "channel_text_row.txt",
                                  "channel_nan.txt", "channel_empty.txt"])
def test_garbled_table_raises(case):
    with pytest.raises(ValueError):
        read_table(CASES / case, 3)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "band.txt", 3)


def test_run_without_output_raises(tmp_path):
    deck = ladder_deck("dc 0 ac 1", "ac dec 20 10meg 20g\n")
    folder = run_ngspice(tmp_path, deck)
    with pytest.raises(FileNotFoundError):
        spice_s21(folder / "band.txt")


def test_aborted_run_raises(tmp_path):
    deck = ladder_deck("dc 0 ac 1", "ac dec 20 10meg 20g\nwrdata band.txt v(far)\n")
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, deck.replace("Xladder near far link_ladder", "Xladder near far link_missing"))


@pytest.mark.parametrize("old, new", [
    ("Lskin3_2 skin3_2 skin3_3", "Lskin3_2 skin3_2 skin3_4"),  # pair split apart
    ("Cline5 tap5 0", "Cline5 tap5 tap4"),                      # shunt off ground
    ("Rdc2 line2 skin2_1 125m", "Rdc2 line2 skin2_1 {125m*res_scale}"),
    ("Cdiel4_1 diel4_1 0 6.83f", "Cdiel4_1 diel4_1 0 6.83f 1"),
    (".ends link_ladder", ""),
    ("Cpad pad 0", "Cpad bump 0"),
])
def test_garbled_netlist_raises(tmp_path, old, new):
    text = LINK_NETLIST.read_text()
    assert old in text
    garbled = tmp_path / "link.sp"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        read_link(garbled)
