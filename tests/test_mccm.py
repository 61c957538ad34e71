import math

import pytest

from belcoil import mccm

# MEASURED LINK
# Section V of the reference: 560 nH, 1 nF, 350 mOhm, k = 0.3, and a 4.2 V
# supply for the transmitter.
L = 560e-9
C = 1e-9
R_S = 0.35
K = 0.3
V_PA = 4.2
LINK = (L, C, R_S, K)

# Hand arithmetic shared by the tests below
#   k^2 L/C      = 0.09 * 560              = 50.4 Ohm^2
#   R_S^2 + k^2 L/C = 0.1225 + 50.4        = 50.5225 Ohm^2
#   k sqrt(L/C)  = 0.3 * 23.66432          = 7.099296 Ohm
#   8/pi^2       = 8 / 9.869604            = 0.8105695
#   I0 / V_PA    = 0.8105695 * 7.099296 / 50.5225 = 0.1138992 A/V
#   droop        = 0.8105695 * 0.35 / 50.5225     = 5.615306e-3 S at eta = beta = 1


def test_i0_of_measured_link():
    # I0 = 0.1138992 * 4.2 = 0.4783766 A
    assert mccm.i0(V_PA, *LINK) == pytest.approx(0.4783766, rel=1e-6)
    assert mccm.i0(1.0, *LINK) == pytest.approx(0.1138992, rel=1e-6)


def test_i0_without_coil_loss():
    # R_S = 0: I0 = 8/pi^2 V_PA / (k sqrt(L/C)) = 0.8105695 * 4.2 / 7.099296 = 0.4795394 A
    assert mccm.i0(V_PA, L, C, 0.0, K) == pytest.approx(0.4795394, rel=1e-6)
    # with no loss there is no droop, so b = I0 and a = 0
    assert mccm.initial_current(V_PA, L, C, 0.0, K, 1.0, 1.0) == pytest.approx(0.4795394, rel=1e-6)
    assert mccm.decay(V_PA, L, C, 0.0, K, 1e-3, 1.0) == 0


def test_droop():
    assert mccm.droop(*LINK, 1.0, 1.0) == pytest.approx(5.615306e-3, rel=1e-6)
    # eta and beta divide it alike
    assert mccm.droop(*LINK, 0.5, 1.0) == pytest.approx(2 * 5.615306e-3, rel=1e-6)
    assert mccm.droop(*LINK, 1.0, 0.5) == pytest.approx(2 * 5.615306e-3, rel=1e-6)


def test_decay_into_one_millifarad():
    # a = -5.615306e-3 * 0.4783766 / 1e-3 = -2.686231 A/s
    assert mccm.decay(V_PA, *LINK, 1e-3, 1.0) == pytest.approx(-2.686231, rel=1e-6)


def test_decay_into_emulated_battery():
    # a = -2.686231e-3 / 0.47e-3 = -5.715386 A/s, inversely as C_BAT
    assert mccm.decay(V_PA, *LINK, 0.47e-3, 1.0) == pytest.approx(-5.715386, rel=1e-6)


def test_initial_current_from_one_volt():
    # I0^2/4      = 0.4783766^2 / 4          = 0.05721105 A^2
    # load term   = 5.615306e-3 * 0.4783766 * 1.0 = 2.686231e-3 A^2
    # root        = sqrt(0.05721105 - 0.002686231) = 0.2335055 A
    # b           = 0.2391883 + 0.2335055    = 0.4726938 A
    assert mccm.initial_current(V_PA, *LINK, 1.0, 1.0) == pytest.approx(0.4726938, rel=1e-6)
    # from 0 V the load term vanishes and b = I0
    assert mccm.initial_current(V_PA, *LINK, 0.0, 1.0) == pytest.approx(0.4783766, rel=1e-6)


def test_charge_current_is_a_line():
    b = 0.4726938
    a = -5.715386
    for time, expected in ((0.0, b), (1e-3, b + a * 1e-3), (4e-3, b + 4 * a * 1e-3)):
        current = mccm.charge_current(time, V_PA, *LINK, 0.47e-3, 1.0, 1.0)
        assert current == pytest.approx(expected, rel=1e-6)


def test_paper_calculated_pair():
    # Section V gives the calculated b = 470 mA and a = -3.6 A/s into 1 mF
    # from 1 V, without V_PA, eta or beta. With V_PA at the 4.2 V supply of
    # the measured link, a = -3.6 A/s needs
    #   eta beta = 2.686231 / 3.6 = 0.7461754
    # and then the load term is 3.6e-3 A^2 (a times C_BAT), so
    #   b = 0.2391883 + sqrt(0.05721105 - 0.0036) = 0.2391883 + 0.2315406 = 0.4707289 A
    # which is the paper's 470 mA within 0.2%.
    eta_beta = 2.686231 / 3.6
    assert mccm.decay(V_PA, *LINK, 1e-3, eta_beta) == pytest.approx(-3.6, rel=1e-6)
    b = mccm.initial_current(V_PA, *LINK, 1.0, eta_beta)
    assert b == pytest.approx(0.4707289, rel=1e-6)
    assert b == pytest.approx(0.470, rel=2e-3)


def test_paper_measured_pair_needs_lower_drive():
    # The measured b = 390 mA and a = -5 A/s into 1 mF from 1 V, solved for
    # the two unknowns:
    #   droop * I0 = -a C_BAT = 5e-3 A^2
    #   b^2 - I0 b + droop I0 V0 = 0, so I0 = (0.1521 + 0.005) / 0.39 = 0.4028205 A
    #   V_PA     = 0.4028205 / 0.1138992 = 3.536640 V
    #   droop    = 5e-3 / 0.4028205      = 0.01241248 S
    #   eta beta = 5.615306e-3 / 0.01241248 = 0.4523921
    # The closed form returns the pair from these, but the paper states
    # neither figure, so this shows only that a drive exists.
    v_pa = 0.4028205 / 0.1138992
    eta_beta = 5.615306e-3 / 0.01241248
    assert v_pa == pytest.approx(3.536640, rel=1e-6)
    assert mccm.initial_current(v_pa, *LINK, 1.0, eta_beta) == pytest.approx(0.390, rel=1e-5)
    assert mccm.decay(v_pa, *LINK, 1e-3, eta_beta) == pytest.approx(-5.0, rel=1e-5)


@pytest.mark.xfail(strict=True, reason=(
    "the measured 390 mA and -5 A/s into 1 mF differ from the closed form at the 4.2 V supply, "
    "470.7 mA and -3.6 A/s with eta beta = 0.746 (+20.7% and -28%); the reference puts the gap "
    "down to the capacitor's ESR, board traces and the resonance offset, none of which the "
    "closed form holds, and states no V_PA, eta or beta for the measurement"))
def test_paper_measured_pair_at_stated_supply():
    eta_beta = 2.686231 / 3.6
    assert mccm.initial_current(V_PA, *LINK, 1.0, eta_beta) == pytest.approx(0.390, rel=0.1)
    assert mccm.decay(V_PA, *LINK, 1e-3, eta_beta) == pytest.approx(-5.0, rel=0.1)


def test_swapped_k_and_c_is_caught():
    # k = 1 nF and C = 0.3: I0 = 0.81 * 1e-9 * sqrt(560e-9 / 0.3) / 0.1225 * 4.2 = 3.8e-11 A
    swapped = mccm.i0(V_PA, L, K, R_S, C)
    assert swapped == pytest.approx(3.797e-11, rel=1e-3)
    assert swapped < 1e-6 * mccm.i0(V_PA, *LINK)


def test_swapped_l_and_c_is_caught():
    # L = 1 nF and C = 560 nH: k^2 L/C = 0.09 / 560 = 1.607e-4 Ohm^2,
    #   k sqrt(L/C) = 0.3 * 0.04225771 = 0.01267731 Ohm
    #   I0 = 0.8105695 * 0.01267731 / (0.1225 + 1.607e-4) * 4.2 = 0.3518530 A, 26% below 0.4783766 A
    swapped = mccm.i0(V_PA, C, L, R_S, K)
    assert swapped == pytest.approx(0.3518530, rel=1e-6)
    assert swapped != pytest.approx(mccm.i0(V_PA, *LINK), rel=0.05)
    # droop = 0.8105695 * 0.35 / 0.1226607 = 2.312878 S, so the load term of
    # 0.8138 A^2 at 1 V swamps I0^2/4 = 0.03095 A^2 and b has no real value
    with pytest.raises(ValueError, match="negative root"):
        mccm.initial_current(V_PA, C, L, R_S, K, 1.0, 1.0)


def test_negative_root_is_refused():
    # the load term reaches I0^2/4 at V0 = 0.05721105 / 2.686231e-3 = 21.3 V
    assert mccm.initial_current(V_PA, *LINK, 21.0, 1.0) > 0
    with pytest.raises(ValueError, match="negative root"):
        mccm.initial_current(V_PA, *LINK, 21.5, 1.0)


GARBLED = [
    ({"inductance": 0.0}, "L must be positive"),
    ({"inductance": -560e-9}, "L must be positive"),
    ({"capacitance": 0.0}, "C must be positive"),
    ({"capacitance": -1e-9}, "C must be positive"),
    ({"c_bat": 0.0}, "C_BAT must be positive"),
    ({"c_bat": -0.47e-3}, "C_BAT must be positive"),
    ({"coupling": 0.0}, r"k must lie in \(0, 1\]"),
    ({"coupling": 1.3}, r"k must lie in \(0, 1\]"),
    ({"coupling": -0.3}, r"k must lie in \(0, 1\]"),
    ({"eta": 0.0}, r"eta_RECT must lie in \(0, 1\]"),
    ({"eta": 1.2}, r"eta_RECT must lie in \(0, 1\]"),
    ({"beta": 0.0}, "beta must be positive"),
    ({"resistance": -0.35}, "R_S must not be negative"),
    ({"v0": -1.0}, "V0 must not be negative"),
    ({"v_pa": 0.0}, "V_PA must be positive"),
    ({"v_pa": math.nan}, "V_PA must be finite"),
    ({"inductance": math.nan}, "L must be finite"),
    ({"coupling": math.nan}, "k must be finite"),
    ({"eta": math.inf}, "eta_RECT must be finite"),
    ({"c_bat": "0.47m"}, "C_BAT must be a number"),
    ({"time": -1e-3}, "t must not be negative"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_input_is_refused(change, message):
    arguments = {"time": 1e-3, "v_pa": V_PA, "inductance": L, "capacitance": C, "resistance": R_S,
                 "coupling": K, "c_bat": 0.47e-3, "v0": 1.0, "eta": 0.9, "beta": 1.0}
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        mccm.charge_current(**arguments)
