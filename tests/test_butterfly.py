import shutil

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from smiora.butterfly import curve, main, margins, squares
from smiora.waves import DataError

VDD = 1.2


def tanh_inverter(x):
    return VDD / 2 * (1 - np.tanh(8 * (x - 0.6)))


def tanh_square():
    """Largest square of the symmetric tanh butterfly, from its corner conditions.

    The lower-left corner (f(y0), y0) sits on the Q inverter and the upper-right
    corner (f(y0) + L, y0 + L) on the QB inverter, so L solves
    y0 + L = f(f(y0) + L), and the margin is the largest such L over y0.
    Returns L and y0.
    """
    def side(y0):
        return brentq(lambda size: tanh_inverter(tanh_inverter(y0) + size) - y0 - size, 0, VDD)

    best = minimize_scalar(lambda y0: -side(y0), bounds=(0.6, VDD), method="bounded",
                           options={"xatol": 1e-10})
    return -best.fun, best.x


def tanh_margin():
    return tanh_square()[0]


def lobes(folder, mode):
    return margins(curve(folder / f"{mode}_a.dat"), curve(folder / f"{mode}_b.dat"))


def test_ramps_with_known_squares(call, cases):
    # A ramp inverter falling from (p, VDD) to (p + w, 0) gives a square of side
    # (VDD - p)(r - 1)/(r + 1) with r = VDD / w: 599 mV for p = 0.599, w = 0.002
    # and 500 mV for p = 0.5, w = 0.2.
    status, figures, _ = call(main, cases / "butterfly" / "steps")
    assert status == 0
    assert figures["rnm_mv"] == pytest.approx(599.0, abs=0.01)
    assert figures["hnm_mv"] == pytest.approx(500.0, abs=0.01)


def test_smaller_upper_lobe_is_picked(call, cases):
    # QB inverter trips at Q = 0.4 and Q inverter at QB = 0.5, so the lobes are
    # 0.4 V (Q low) and 0.5 V (Q high) wide, less about half the 2 mV ramp
    upper, lower = lobes(cases / "butterfly" / "upper_small", "read")
    assert upper == pytest.approx(0.4, abs=1e-3)
    assert lower == pytest.approx(0.5, abs=1e-3)
    status, figures, _ = call(main, cases / "butterfly" / "upper_small")
    assert figures["rnm_mv"] == pytest.approx(400.0, abs=1.0)


def test_smaller_lower_lobe_is_picked(call, cases):
    # Trips at Q = 0.75 and QB = 0.7 give lobes of 0.5 V (Q low) and 0.45 V (Q high)
    upper, lower = lobes(cases / "butterfly" / "lower_small", "read")
    assert upper == pytest.approx(0.5, abs=1e-3)
    assert lower == pytest.approx(0.45, abs=1e-3)
    status, figures, _ = call(main, cases / "butterfly" / "lower_small")
    assert figures["rnm_mv"] == pytest.approx(450.0, abs=1.0)


def test_swapping_the_curves_swaps_the_lobes(cases):
    folder = cases / "butterfly" / "upper_small"
    swapped = margins(curve(folder / "read_b.dat"), curve(folder / "read_a.dat"))
    assert swapped[0] == pytest.approx(0.5, abs=1e-3)
    assert swapped[1] == pytest.approx(0.4, abs=1e-3)


def test_tanh_on_uneven_grids(call, cases):
    known = 1000 * tanh_margin()
    assert known == pytest.approx(356.26, abs=0.01)
    status, figures, _ = call(main, cases / "butterfly" / "tanh")
    assert status == 0
    assert figures["rnm_mv"] == pytest.approx(known, abs=0.5)
    assert figures["hnm_mv"] == pytest.approx(500.0, abs=0.01)


def test_tanh_square_corners(cases):
    # The upper lobe's lower-left corner is (f(y0), y0), about (66, 778) mV, and the lower
    # lobe's is its mirror (y0, f(y0)); the uneven grids move them by a few mV.
    side, y0 = tanh_square()
    assert tanh_inverter(y0) == pytest.approx(0.0661, abs=1e-4)
    assert y0 == pytest.approx(0.7776, abs=1e-4)
    folder = cases / "butterfly" / "tanh"
    upper, lower = squares(curve(folder / "read_a.dat"), curve(folder / "read_b.dat"))
    assert upper == pytest.approx((side, tanh_inverter(y0), y0), abs=5e-3)
    assert lower == pytest.approx((side, y0, tanh_inverter(y0)), abs=5e-3)


def test_square_corners_lie_on_the_curves(cases):
    # Lower-left on the Q inverter and upper-right on the QB inverter in the upper lobe,
    # the other way round in the lower lobe
    folder = cases / "butterfly" / "lower_small"
    (q_a, qb_a), (qb_b, q_b) = curve(folder / "read_a.dat"), curve(folder / "read_b.dat")
    (side_up, q_up, qb_up), (side_low, q_low, qb_low) = squares((q_a, qb_a), (qb_b, q_b))
    assert (side_up, side_low) == pytest.approx((0.5, 0.45), abs=1e-3)
    assert q_up == pytest.approx(np.interp(qb_up, qb_b, q_b), abs=1e-3)
    assert qb_up + side_up == pytest.approx(np.interp(q_up + side_up, q_a, qb_a), abs=1e-3)
    assert qb_low == pytest.approx(np.interp(q_low, q_a, qb_a), abs=1e-3)
    assert q_low + side_low == pytest.approx(np.interp(qb_low + side_low, qb_b, q_b), abs=1e-3)
    # The steps leave the lower square free to slide in QB, but it must stay in its lobe:
    # right of the QB inverter's trip at Q = 0.75 and below the Q inverter's at QB = 0.7
    assert q_low >= 0.749 and q_low + side_low <= VDD + 1e-9
    assert qb_low >= -1e-9 and qb_low + side_low <= 0.701


def test_swapping_the_curves_mirrors_the_corners(cases):
    folder = cases / "butterfly" / "lower_small"
    upper, lower = squares(curve(folder / "read_a.dat"), curve(folder / "read_b.dat"))
    mirrored_upper, mirrored_lower = squares(curve(folder / "read_b.dat"), curve(folder / "read_a.dat"))
    assert mirrored_upper == pytest.approx((lower[0], lower[2], lower[1]), abs=1e-9)
    assert mirrored_lower == pytest.approx((upper[0], upper[2], upper[1]), abs=1e-9)


def test_monostable_read_is_negative(call, cases):
    folder = cases / "butterfly" / "monostable"
    upper, lower = lobes(folder, "read")
    assert upper < -0.1
    assert lower > 0.3
    status, figures, _ = call(main, folder)
    assert status == 0
    assert figures["rnm_mv"] < -100
    assert figures["hnm_mv"] == pytest.approx(1000 * tanh_margin(), abs=0.5)


def test_monostable_other_way(cases):
    folder = cases / "butterfly" / "monostable"
    upper, lower = margins(curve(folder / "read_b.dat"), curve(folder / "read_a.dat"))
    assert upper > 0.3
    assert lower < -0.1


def test_curve_folding_back_rejected():
    sweep = np.array([0.0, 0.5, 0.6, 1.2])
    folded = (sweep, np.array([1.2, 0.2, 1.0, 0.0]))
    straight = (sweep, np.array([1.2, 1.2, 0.0, 0.0]))
    with pytest.raises(DataError, match="not monotonic along the 45 degree axis"):
        margins(folded, straight)


def test_curves_that_miss_each_other_rejected():
    sweep = np.array([0.0, 0.1])
    with pytest.raises(DataError, match="do not overlap"):
        margins((sweep, np.array([1.0, 0.95])), (sweep, np.array([1.0, 0.95])))


def test_curves_on_one_side_rejected():
    sweep = np.array([0.0, 0.6, 1.2])
    with pytest.raises(DataError, match="both sides of the diagonal"):
        margins((sweep, np.array([1.2, 1.2, 0.9])), (sweep, np.array([0.0, 0.0, 0.0])))


def copy_case(cases, tmp_path, name="steps"):
    folder = tmp_path / name
    shutil.copytree(cases / "butterfly" / name, folder)
    return folder


def test_missing_hold_curve(run, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "hold_b.dat").unlink()
    result = run("butterfly", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_b.dat: no such file" in result.stderr


def test_missing_folder(call, tmp_path):
    status, out, err = call(main, tmp_path / "nowhere")
    assert status != 0 and out == ""
    assert "no such folder" in err


def test_garbled_curve(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    path = folder / "read_a.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(".", ",", 1)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = call(main, folder)
    assert status != 0 and out == ""
    assert "read_a.dat: line 6" in err and "is not a number" in err


def test_truncated_curve(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    path = folder / "read_b.dat"
    text = path.read_text()
    path.write_text(text[: len(text) - 5])
    status, out, err = call(main, folder)
    assert status != 0 and out == ""
    assert "read_b.dat" in err and "1 fields, expected 2" in err


def test_extra_column_rejected(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    path = folder / "hold_a.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line + " 0" for line in lines) + "\n")
    status, out, err = call(main, folder)
    assert status != 0 and out == ""
    assert "hold_a.dat: 3 columns" in err


def test_empty_curve(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "hold_a.dat").write_text("")
    status, out, err = call(main, folder)
    assert status != 0 and out == ""
    assert "hold_a.dat: empty file" in err


def test_hold_alone_needs_no_read_curves(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "read_a.dat").unlink()
    (folder / "read_b.dat").unlink()
    status, figures, _ = call(main, folder, "--hold")
    assert status == 0
    assert figures == {"hnm_mv": pytest.approx(500.0, abs=0.01)}


def test_hold_alone_still_needs_both_hold_curves(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "hold_a.dat").unlink()
    status, out, err = call(main, folder, "--hold")
    assert status != 0 and out == ""
    assert "hold_a.dat: no such file" in err
