import os

import numpy as np
import pytest

from belcoil import charge_curve, mccm
from belcoil.charge_curve import COLUMNS, compare, fit, read_record
from belcoil.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")

FREQUENCY = 6.78e6
CBAT = 0.47e-3


def line(slope, intercept, cycles=27000):
    time = np.arange(1, cycles + 1) / FREQUENCY
    return time, slope * time + intercept


def test_fit_falling_line():
    time, current = line(-24.27, 0.4155)
    a, b, residual = fit(time, current)
    assert a == pytest.approx(-24.27, rel=1e-9)
    assert b == pytest.approx(0.4155, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


def test_fit_rising_line():
    time, current = line(5.0, 0.1)
    a, b, _ = fit(time, current)
    assert a == pytest.approx(5.0, rel=1e-9)
    assert b == pytest.approx(0.1, rel=1e-9)


def test_fit_through_cycle_ripple():
    # 1 mA of alternating ripple moves neither coefficient and shows as 1 mA rms
    time, current = line(-24.27, 0.4155)
    current = current + 1e-3 * (-1.0) ** np.arange(len(time))
    a, b, residual = fit(time, current)
    assert a == pytest.approx(-24.27, rel=1e-3)
    assert b == pytest.approx(0.4155, rel=1e-5)
    assert residual == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("time, current, message", [
    ([0.0, 1.0, 2.0], [1.0, 2.0], "equal-length"),
    ([0.0, 1.0], [1.0, 2.0], "at least 3"),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 2.0], "not finite"),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], "rise"),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], "rise"),
])
def test_fit_refuses_garbled_samples(time, current, message):
    with pytest.raises(MeasurementError, match=message):
        fit(time, current)


def write_record(path, cycles=3000, slope=-24.27, intercept=0.4155, eta=0.8, change=None):
    """A record of an exact line of charge current into CBAT, as the deck writes it."""
    time = np.arange(1, cycles + 1) / FREQUENCY
    current = slope * (time - 0.5 / FREQUENCY) + intercept
    vbat = 1.0 + np.cumsum(current) / (FREQUENCY * CBAT)
    before = np.concatenate(([1.0], vbat[:-1]))
    pout = 0.5 * CBAT * FREQUENCY * (vbat ** 2 - before ** 2)
    columns = {"vbat": vbat, "icharge": current, "pin": pout / eta, "pout": pout, "freq": FREQUENCY,
               "lcoil": 560e-9, "ccoil": 1e-9, "rcoil": 0.35, "kcoil": 0.3, "cbat": CBAT, "supply": 4.2,
               "rsource": 1.7, "vstart": 1.0, "vend": 4.2}
    rows = np.column_stack([time] + [np.broadcast_to(columns[name], time.shape) for name in COLUMNS])
    if change:
        change(rows)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def test_record_fit_and_efficiency(tmp_path):
    record = read_record(write_record(tmp_path / "run.dat"))
    figures = compare(record)
    assert figures["a_fit"] == pytest.approx(-24.27, rel=1e-4)
    assert figures["b_fit"] == pytest.approx(0.4155, rel=1e-6)
    assert figures["eta"] == pytest.approx(0.8, rel=1e-6)


def test_closed_form_of_record(tmp_path):
    record = read_record(write_record(tmp_path / "run.dat"))

    # coil R_S alone is equation 12 and 13 as published, beta = 1
    b, a, beta = charge_curve.closed_form(record, 0.8)
    assert beta == 1
    assert b == pytest.approx(mccm.initial_current(4.2, 560e-9, 1e-9, 0.35, 0.3, 1.0, 0.8), rel=1e-9)
    assert a == pytest.approx(mccm.decay(4.2, 560e-9, 1e-9, 0.35, 0.3, CBAT, 0.8), rel=1e-9)

    # With the 1.7 Ohm source, R1 = 2.05 Ohm, R_S' = sqrt(2.05 * 0.35) = 0.8470537 Ohm
    # and beta = sqrt(0.35 / 2.05) = 0.4131969. At eta = 1:
    #   I0    = 0.8105695 * 7.099296 * 4.2 / (0.7175 + 50.4) = 24.16878 / 51.1175 = 0.4728084 A
    #   droop = 0.8105695 * 2.05 / 51.1175 = 0.03250682 S, since R_S' / beta = R1
    #   a     = -0.03250682 * 0.4728084 / 0.47e-3 = -32.70106 A/s
    #   b     = 0.2364042 + sqrt(0.05588695 - 0.01536950) = 0.2364042 + 0.2012895 = 0.4376937 A
    b, a, beta = charge_curve.closed_form(record, 1.0, 1.7)
    assert beta == pytest.approx(0.4131969, rel=1e-6)
    assert a == pytest.approx(-32.70106, rel=1e-6)
    assert b == pytest.approx(0.4376937, rel=1e-6)


def test_record_short_of_end_fails(tmp_path, capsys):
    # 3000 cycles of about 0.41 A lift 0.47 mF by only 0.39 V
    assert charge_curve.main([write_record(tmp_path / "run.dat")]) == 1
    assert "short of 4.20 V" in capsys.readouterr().err


def test_record_reaching_end_passes(tmp_path, capsys):
    def stop_at_end(rows):
        rows[:, 1 + COLUMNS.index("vend")] = rows[-1, 1 + COLUMNS.index("vbat")]
    assert charge_curve.main([write_record(tmp_path / "run.dat", change=stop_at_end)]) == 0
    printed = capsys.readouterr().out
    assert "b = 415.5 mA, a = -24.27 A/s" in printed
    assert "source resistance folded in" in printed


def test_garbled_case_fails():
    with pytest.raises(MeasurementError):
        read_record(os.path.join(CASES, "charge_curve_garbled.dat"))
    assert charge_curve.main([os.path.join(CASES, "charge_curve_garbled.dat")]) == 1


def change_capacitance(rows):
    rows[1500, 1 + COLUMNS.index("cbat")] = 4.7e-3


def drop_cycle(rows):
    rows[1500:, 0] += 1 / FREQUENCY


@pytest.mark.parametrize("change, message", [
    (change_capacitance, "cbat changes"),
    (drop_cycle, "not one drive cycle"),
])
def test_inconsistent_record_fails(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        read_record(write_record(tmp_path / "run.dat", change=change))


def test_too_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="fewer than 100"):
        read_record(write_record(tmp_path / "run.dat", cycles=50))
    # long enough to read, but too short once the start is left out
    with pytest.raises(MeasurementError, match="after"):
        compare(read_record(write_record(tmp_path / "run.dat", cycles=200)))


def test_efficiency_above_one_is_reported(tmp_path, capsys):
    # more energy out than in is a broken record; the fit is still printed
    def stop_at_end(rows):
        rows[:, 1 + COLUMNS.index("vend")] = rows[-1, 1 + COLUMNS.index("vbat")]
    path = write_record(tmp_path / "run.dat", eta=1.25, change=stop_at_end)
    assert charge_curve.main([path]) == 1
    captured = capsys.readouterr()
    assert "b = 415.5 mA" in captured.out
    assert "eta_RECT must lie in (0, 1]" in captured.err
