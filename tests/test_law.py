import math
from pathlib import Path

import pytest

from benches.law import law
from benches.law import table

CASES = Path(__file__).parent / "cases" / "law"


def parabola(vertex, codes):
    return {code: 10.0 - (code - vertex) ** 2 for code in codes}


@pytest.mark.parametrize("vertex", [10.3, 9.7])
def test_fine_best_finds_a_parabola_vertex_on_either_side(vertex):
    assert law.fine_best(parabola(vertex, range(8, 13)), 10) == pytest.approx(vertex, abs=1e-9)


def test_fine_best_keeps_a_code_at_the_window_end():
    assert law.fine_best(parabola(31.4, range(28, 32)), 31) == 31.0


def test_fine_best_keeps_the_code_where_the_curve_is_not_a_maximum():
    assert law.fine_best({9: 1.0, 10: 1.0, 11: 1.0}, 10) == 10.0


def test_current_at_interpolates_in_log_current():
    codes = {code: {"aux_current_ua": 4.0 * 1.1 ** code} for code in range(32)}
    assert law.current_at(codes, 10.25) == pytest.approx(4.0 * 1.1 ** 10.25, rel=1e-12)
    assert law.current_at(codes, 31.0) == pytest.approx(4.0 * 1.1 ** 31, rel=1e-12)


@pytest.mark.parametrize("trip, fine, error", [
    (28.34, 27.84, 0.0),     # the trip half an LSB above the best code
    (22.10, 21.19, 0.41),    # the trip high
    (20.00, 21.19, -1.69),   # the trip low
    (45.10, 31.0, 0.0),      # beyond the top: the SAR parks on 31
    (-3.0, 0.0, 0.0),        # below the bottom: the SAR parks on 0
    (-3.0, 2.0, -2.0),
])
def test_code_error(trip, fine, error):
    assert table.code_error(trip, fine) == pytest.approx(error, abs=1e-9)


def test_table_joins_law_and_trip_runs():
    text = table.table(CASES / "law.toml", CASES / "law", CASES / "trip")
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.split()[0] in ("tt", "ff_cold")}
    assert rows["tt"][1:3] == ["28", "27.84"]
    assert rows["tt"][-2:] == ["28.34", "+0.00"]
    assert rows["ff_cold"][-1] == "+0.00"
    # the best code at the window's top has no neighbours above it
    assert rows["ff_cold"][7:9] == ["edge", "edge"]
    assert rows["tt"][10] == f"{57.79 / 4.165:.2f}"


@pytest.mark.parametrize("name", ["trip_garbled.log", "trip_nan.log", "trip_no_point.log", "absent.log"])
def test_bad_or_missing_trip_log_fails(name):
    with pytest.raises(table.TableError):
        table.read_figures(CASES / name, ["trip_point"])


def test_table_fails_without_a_run(tmp_path):
    with pytest.raises(table.TableError):
        table.table(CASES / "law.toml", CASES / "law", tmp_path)
    assert math.isfinite(table.read_figures(CASES / "trip" / "tt" / "run.log", ["trip_point"])["trip_point"])
