import numpy as np
import pytest

from hurpi import compression, figures


def bisect(function, low, high):
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


def test_dbm():
    assert compression.dbm(1.0) == pytest.approx(10.0)
    assert compression.dbm(np.sqrt(0.1)) == pytest.approx(0.0)
    with pytest.raises(compression.CompressionError):
        compression.dbm(0.0)


def test_fundamental_on_uneven_steps():
    rng = np.random.default_rng(3)
    freq = 2.45e9
    t = np.sort(rng.uniform(0, 20 / freq, 800))
    v = 0.3 + 0.8 * np.sin(2 * np.pi * freq * t + 0.4) + 0.1 * np.sin(6 * np.pi * freq * t)
    assert compression.fundamental_amplitude(t, v, freq, 2 / freq, 18.5 / freq) == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(compression.CompressionError, match="samples"):
        compression.fundamental_amplitude(t[::20], v[::20], freq, 2 / freq, 18 / freq)


def test_static_tanh_1db_point():
    target = 10 ** (-1 / 20)
    x_1db = bisect(lambda x: np.tanh(x) / x - target, 0.1, 2.0)
    assert 0.60 < x_1db < 0.62
    x = 10 ** (np.arange(-30, 10.5, 0.5) / 20)
    pin = compression.dbm(x)
    pout = compression.dbm(np.tanh(x))
    assert compression.input_p1db(pin, pout) == pytest.approx(compression.dbm(x_1db), abs=0.1)


def test_linear_sweep_is_not_compressed():
    pin = np.arange(-10.0, 20.0)
    with pytest.raises(compression.NotCompressed, match="never 1 dB"):
        compression.input_p1db(pin, pin - 1.5)


def tanh_sweep(path, limit, gain, freq=2.45e9, periods=20, per_period=32):
    steps = np.arange(-10.0, 21.0)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (steps / 10))
    step = periods / freq
    rng = np.random.default_rng(5)
    t = np.arange(len(steps) * periods * per_period) / (per_period * freq)
    t = t + rng.uniform(-0.2, 0.2, t.size) / (per_period * freq)
    t[0] = 0.0
    incident = amplitude[np.minimum((t / step).astype(int), len(steps) - 1)] * np.sin(2 * np.pi * freq * t)
    output = gain * limit * np.tanh(incident / limit)
    np.savetxt(path, np.column_stack((t, output, t, 2 * incident)), header="time v(ant) time v(tx_emf)",
               comments=" ")
    return step


def sine_tanh_1db(limit):
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def gain(a):
        return 2 * np.mean(limit * np.tanh(a * np.sin(theta) / limit) * np.sin(theta)) / a

    return compression.dbm(bisect(lambda a: gain(a) - 10 ** (-1 / 20), 1e-3, 10 * limit))


def test_tanh_compressor_through_the_command(tmp_path, capsys):
    path = tmp_path / "p1db.txt"
    step = tanh_sweep(path, limit=1.25, gain=10 ** (-1.5 / 20))
    assert figures.main(["p1db", str(path), "--step", str(step)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = sine_tanh_1db(1.25)
    assert 8.0 < expected < 12.0
    assert float(printed["pin_1db_dbm"]) == pytest.approx(expected, abs=0.1)
    assert float(printed["small_signal_loss_db"]) == pytest.approx(1.5, abs=0.02)


def test_uncompressed_sweep_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "p1db.txt"
    step = tanh_sweep(path, limit=100.0, gain=0.9)
    assert figures.main(["p1db", str(path), "--step", str(step)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "p1db:" in captured.err and "never 1 dB" in captured.err


def test_bound_flags_an_uncompressed_sweep_and_keeps_a_compressed_one(tmp_path, capsys):
    path = tmp_path / "p1db.txt"
    step = tanh_sweep(path, limit=100.0, gain=0.9)
    assert figures.main(["p1db", str(path), "--step", str(step), "--bound"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_compressed"]) == 0
    assert float(printed["pin_1db_dbm"]) == float(printed["pin_max_dbm"])

    step = tanh_sweep(path, limit=1.25, gain=10 ** (-1.5 / 20))
    assert figures.main(["p1db", str(path), "--step", str(step), "--bound"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_compressed"]) == 1
    assert float(printed["pin_1db_dbm"]) == pytest.approx(sine_tanh_1db(1.25), abs=0.1)
    assert float(printed["pin_1db_dbm"]) < float(printed["pin_max_dbm"])
