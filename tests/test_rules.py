import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from kayfold import rules
from tests.cases import rules as drawn

ROOT = Path(__file__).resolve().parent.parent

SPACING = ["m1_wide", "mx_wide", "mx_wide10", "tm2_wide"]


def figures(capsys, *paths):
    assert rules.main([str(path) for path in paths]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def measure(tmp_path, capsys, boxes):
    return figures(capsys, drawn.write(tmp_path / "case.gds", boxes))


def fails(capsys, *paths):
    assert rules.main([str(path) for path in paths]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


# LU.b

@pytest.mark.parametrize("distance, failing", [(19.9, 0), (20.1, 1)])
def test_lu_b_tie_straight(tmp_path, capsys, distance, failing):
    result = measure(tmp_path, capsys, drawn.tie_straight(distance))
    assert result["case_lu_b"] == failing
    assert result["lu_b"] == failing
    assert result["case_lu_b_worst_um"] == pytest.approx(distance, abs=0.005)
    assert result["case_n_plus_areas"] == 1


@pytest.mark.parametrize("distance, failing", [(19.9, 0), (20.1, 1)])
def test_lu_b_tie_diagonal(tmp_path, capsys, distance, failing):
    boxes, exact = drawn.tie_diagonal(distance)
    result = measure(tmp_path, capsys, boxes)
    assert result["case_lu_b"] == failing
    assert result["case_lu_b_worst_um"] == pytest.approx(exact, abs=0.005)


@pytest.mark.parametrize("inner, failing", [(19.9, 0), (20.1, 1)])
def test_lu_b_inside_a_guard_ring(tmp_path, capsys, inner, failing):
    result = measure(tmp_path, capsys, drawn.guard_ring(inner))
    assert result["case_lu_b"] == failing
    assert result["case_lu_b_worst_um"] == pytest.approx(inner, abs=0.005)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_is_the_far_area_in_either_order(tmp_path, capsys, reverse):
    result = measure(tmp_path, capsys, drawn.near_and_far(reverse))
    assert result["case_n_plus_areas"] == 2
    assert result["case_lu_b"] == 1
    assert result["case_lu_b_worst_um"] == pytest.approx(25.5, abs=0.005)


def test_lu_b_leaves_out_n_plus_in_nwell(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.n_plus_in_nwell())
    assert result["case_n_plus_areas"] == 1
    assert result["case_lu_b"] == 0
    assert result["case_lu_b_worst_um"] == pytest.approx(5.5, abs=0.005)


def test_lu_b_without_any_tie(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.N_PLUS)
    assert result["case_lu_b"] == 1
    assert math.isinf(result["case_lu_b_worst_um"])


def test_lu_b_without_n_plus(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.tie(0, 0, 1, 1))
    assert result["case_n_plus_areas"] == 0
    assert result["case_lu_b"] == 0
    assert result["case_lu_b_worst_um"] == 0


def test_lu_b_sees_a_tie_placed_in_a_subcell(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("tap")
    for (layer, datatype), *corners in drawn.tie(0, -1, 1, 1.5):
        child.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    top = library.new_cell("case")
    top.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=1, datatype=0))
    top.add(gdstk.Reference(child, (19.9, 0)))
    library.write_gds(str(tmp_path / "case.gds"))
    result = figures(capsys, tmp_path / "case.gds")
    assert result["case_lu_b"] == 0
    assert result["case_lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)


# wide-line spacing

M1, M2, TM2 = drawn.METAL1, drawn.METALS[0], drawn.TOPMETAL2

SPACING_CASES = [
    # M1.e: 0.22 beside wider than 0.3 over more than 1
    ("m1_wide", M1, dict(width=0.5, gap=0.21, run=2), 1),
    ("m1_wide", M1, dict(width=0.5, gap=0.23, run=2), 0),
    ("m1_wide", M1, dict(width=0.29, gap=0.2, run=2), 0),
    ("m1_wide", M1, dict(width=0.31, gap=0.2, run=2), 1),
    ("m1_wide", M1, dict(width=0.5, gap=0.2, run=0.9), 0),
    ("m1_wide", M1, dict(width=0.5, gap=0.2, run=1.1), 1),
    # TM2.bR: 5 beside wider than 5 over more than 50
    ("tm2_wide", TM2, dict(width=6, gap=4.9, run=60, neighbour=2), 1),
    ("tm2_wide", TM2, dict(width=6, gap=5.1, run=60, neighbour=2), 0),
    ("tm2_wide", TM2, dict(width=4.9, gap=4, run=60, neighbour=2), 0),
    ("tm2_wide", TM2, dict(width=5.1, gap=4, run=60, neighbour=2), 1),
    ("tm2_wide", TM2, dict(width=6, gap=4, run=49.9, neighbour=2), 0),
    ("tm2_wide", TM2, dict(width=6, gap=4, run=50.1, neighbour=2), 1),
]

for metal in drawn.METALS:
    SPACING_CASES += [
        # Mn.e: 0.24 beside wider than 0.39 over more than 1
        ("mx_wide", metal, dict(width=0.5, gap=0.23, run=2), 1),
        ("mx_wide", metal, dict(width=0.5, gap=0.25, run=2), 0),
        ("mx_wide", metal, dict(width=0.38, gap=0.22, run=2), 0),
        ("mx_wide", metal, dict(width=0.40, gap=0.22, run=2), 1),
        ("mx_wide", metal, dict(width=0.5, gap=0.22, run=0.95), 0),
        ("mx_wide", metal, dict(width=0.5, gap=0.22, run=1.05), 1),
        # Mn.f: 0.6 beside wider than 10 over more than 10
        ("mx_wide10", metal, dict(width=11, gap=0.55, run=12), 1),
        ("mx_wide10", metal, dict(width=11, gap=0.65, run=12), 0),
        ("mx_wide10", metal, dict(width=9.9, gap=0.5, run=12), 0),
        ("mx_wide10", metal, dict(width=10.1, gap=0.5, run=12), 1),
        ("mx_wide10", metal, dict(width=11, gap=0.5, run=9.9), 0),
        ("mx_wide10", metal, dict(width=11, gap=0.5, run=10.1), 1),
    ]


@pytest.mark.parametrize("name, layer, shape, expected", SPACING_CASES,
                         ids=[f"{case[0]}-{case[1][0]}-{'fail' if case[3] else 'pass'}-{i}"
                              for i, case in enumerate(SPACING_CASES)])
def test_wide_spacing_limits(tmp_path, capsys, name, layer, shape, expected):
    result = measure(tmp_path, capsys, drawn.beside(layer, **shape))
    for figure in SPACING:
        assert result[f"case_{figure}"] == (expected if figure == name else 0), figure
        assert result[figure] == result[f"case_{figure}"]


def test_wide_lines_facing_count_once(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.facing(M2, 0.5, 0.23))
    assert result["case_mx_wide"] == 1


def test_narrow_lines_facing_pass(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.facing(M2, 0.3, 0.22))
    assert result["case_mx_wide"] == 0


def test_a_neighbour_on_each_side_counts_twice(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.between(M2, 0.5, 0.23))
    assert result["case_mx_wide"] == 2


def test_neighbour_beside_the_narrow_part_passes(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.wide_in_part(M2, 0.22))
    assert result["case_mx_wide"] == 0


def test_a_gap_can_break_both_metal_rules(tmp_path, capsys):
    result = measure(tmp_path, capsys, drawn.beside(M2, width=11, gap=0.2, run=12))
    assert result["case_mx_wide"] == 1
    assert result["case_mx_wide10"] == 1


def test_violations_add_up_over_layers(tmp_path, capsys):
    boxes = drawn.beside(drawn.METALS[0], 0.5, 0.23, 2) + drawn.beside(drawn.METALS[2], 0.5, 0.23, 2)
    assert measure(tmp_path, capsys, boxes)["case_mx_wide"] == 2


# several files

def test_totals_over_files(tmp_path, capsys):
    core = drawn.write(tmp_path / "core.gds", drawn.tie_straight(20.1), cell="core")
    replica = drawn.write(tmp_path / "replica.gds",
                          drawn.beside(M1, 0.5, 0.21, 2) + drawn.between(M2, 0.5, 0.23), cell="replica")
    result = figures(capsys, core, replica)
    assert result["core_lu_b"] == 1
    assert result["replica_lu_b"] == 0
    assert result["replica_n_plus_areas"] == 0
    assert result["replica_m1_wide"] == 1
    assert result["replica_mx_wide"] == 2
    assert (result["lu_b"], result["m1_wide"], result["mx_wide"]) == (1, 1, 2)
    assert (result["mx_wide10"], result["tm2_wide"]) == (0, 0)


def test_command_line(tmp_path):
    path = drawn.write(tmp_path / "case.gds", drawn.tie_straight(19.9))
    run = subprocess.run([sys.executable, "-m", "kayfold.rules", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "case_lu_b = 0" in run.stdout.splitlines()
    assert "lu_b = 0" in run.stdout.splitlines()


def test_command_line_without_a_file():
    run = subprocess.run([sys.executable, "-m", "kayfold.rules"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    assert "absent.gds" in fails(capsys, tmp_path / "absent.gds")


def test_text_file_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    path.write_text("case_lu_b = 0\n")
    assert "not a GDS" in fails(capsys, path)


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_file_fails(tmp_path, capsys, keep):
    path = drawn.write(tmp_path / "case.gds", drawn.tie_straight(19.9))
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    fails(capsys, path)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"\x13\x77 not a stream" * 20)
    fails(capsys, path)


def test_two_top_cells_fail(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("first").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.new_cell("second").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(str(tmp_path / "case.gds"))
    assert "first" in fails(capsys, tmp_path / "case.gds")


def test_no_top_cell_fails(tmp_path, capsys):
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(tmp_path / "case.gds"))
    assert "none" in fails(capsys, tmp_path / "case.gds")


def test_one_bad_file_fails_the_whole_run(tmp_path, capsys):
    good = drawn.write(tmp_path / "good.gds", drawn.tie_straight(19.9))
    fails(capsys, good, tmp_path / "absent.gds")


def test_same_top_cell_twice_fails(tmp_path, capsys):
    first = drawn.write(tmp_path / "first.gds", drawn.tie_straight(19.9))
    second = drawn.write(tmp_path / "second.gds", drawn.tie_straight(19.9))
    assert "case" in fails(capsys, first, second)
