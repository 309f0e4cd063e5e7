import numpy as np
import pytest

from hurpi import ratings, wrdata

POWERS_DBM = [0, 6, 12, 14, 17, 20, 22]
STEP = 10e-9
FREQ = 2.45e9


def incident(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_record(path, vectors=3):
    # incident peak a at each step, so the gate reaches 1 + 0.3 a and the drain 0.2 a
    time = np.arange(0, len(POWERS_DBM) * STEP + 0.5e-12, 1e-12)
    step = np.minimum((time / STEP).astype(int), len(POWERS_DBM) - 1)
    level = incident(np.array(POWERS_DBM, dtype=float))[step]
    tone = np.sin(2 * np.pi * FREQ * time)
    columns = [time, 2 * level * tone, 1.0 + 0.3 * level * np.abs(tone), 0.2 * level * np.abs(tone)][:vectors + 1]
    names = ["time", "v(pa)", "device_vgc", "device_vds"][:vectors + 1]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def test_step_peaks_read_power_and_peaks(tmp_path):
    pin, vgc, vds = ratings.step_peaks(write_record(tmp_path / "devices.txt"), STEP, 2e-9, freq=FREQ)
    assert pin == pytest.approx(POWERS_DBM, abs=0.01)
    assert vgc == pytest.approx(1.0 + 0.3 * incident(np.array(POWERS_DBM)), abs=1e-3)
    assert vds == pytest.approx(0.2 * incident(np.array(POWERS_DBM)), abs=1e-3)


def test_gate_crossing_is_interpolated_in_amplitude(tmp_path):
    pin, vgc, vds = ratings.step_peaks(write_record(tmp_path / "devices.txt"), STEP, 2e-9, freq=FREQ)
    expected = 10 * np.log10(((1.98 - 1.0) / 0.3) ** 2 / 100 / 1e-3)
    assert ratings.crossing_dbm(pin, vgc) == pytest.approx(expected, abs=0.01)
    assert ratings.crossing_dbm(pin, vds) is None


def test_crossing_takes_the_first_step_that_reaches_the_rating():
    pin = [10.0, 16.0, 22.0]
    rising_then_falling = [1.0, 2.5, 1.5]
    at = ratings.crossing_dbm(pin, rising_then_falling)
    assert 10.0 < at < 16.0
    assert ratings.crossing_dbm(pin, [1.0, 1.5, 2.5]) > 16.0


@pytest.mark.parametrize("pin, peak", [([10.0, 16.0], [2.0, 2.1]), ([16.0, 10.0], [1.0, 2.0]),
                                       ([10.0, 16.0], [1.0, np.nan]), ([10.0], [1.0])])
def test_crossing_refuses_bad_records(pin, peak):
    with pytest.raises(ratings.RatingError):
        ratings.crossing_dbm(pin, peak)


def test_missing_record_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        ratings.step_peaks(tmp_path / "absent.txt", STEP, 2e-9, freq=FREQ)


def test_record_without_the_drain_vector_fails(tmp_path):
    with pytest.raises(ratings.RatingError):
        ratings.step_peaks(write_record(tmp_path / "devices.txt", vectors=2), STEP, 2e-9, freq=FREQ)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "devices.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.WrdataError):
        ratings.step_peaks(path, STEP, 2e-9, freq=FREQ)
