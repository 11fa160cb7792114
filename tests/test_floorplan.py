import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402


@pytest.fixture(scope="module")
def plan():
    return floorplan.estimates()


def by_name(result):
    return {name: (metal3, metal2, capacitance) for name, _, metal3, metal2, capacitance, _ in result}


# Routing

def test_route_known_answer():
    # trunk at y = 10, pins 100 um apart, drops of 5 and 20 um
    assert floorplan.route([(0.0, 15.0), (100.0, -10.0)], 10.0) == (100.0, 25.0)


def test_fan_out_lines_span_the_row(plan):
    _, _, result = plan
    nets = by_name(result)
    row = floorplan.PATH_PITCH * (len(floorplan.PATH_ORDER) - 1)
    for name in ("sense", "cm1", "cm1b", "cm2", "cm2b", "emp", "empb", "vmid_s", "vmid_r"):
        metal3, _, capacitance = nets[name]
        assert metal3 >= row
        assert 0.2e-12 < capacitance < 0.4e-12


def test_capacitance_is_length_times_kit_figure(plan):
    _, _, result = plan
    metal3, metal2, capacitance = by_name(result)["o1p"]
    expected = metal3 * 0.143e-15 + metal2 * 0.157e-15
    assert capacitance == pytest.approx(expected, rel=1e-9)


def test_blocks_do_not_overlap(plan):
    rects, _, _ = plan
    assert floorplan.overlaps(rects) == []


# Decks against the floorplan

def test_decks_carry_the_floorplan(plan):
    _, _, result = plan
    decks = [ROOT / "circuits" / "frontend.sp", ROOT / "benches" / "drive.sp"]
    assert floorplan.check(decks, result) == []


def test_check_finds_a_wrong_value(plan, tmp_path):
    _, _, result = plan
    deck = tmp_path / "frontend.sp"
    text = (ROOT / "circuits" / "frontend.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("cw_cm1 "))
    deck.write_text(text.replace(line, line.replace(line.split()[3], "0.030p")))
    problems = floorplan.check([deck], result)
    assert any("cw_cm1 is 0.030p" in problem for problem in problems)


def test_check_finds_a_missing_net(plan, tmp_path):
    _, _, result = plan
    deck = tmp_path / "frontend.sp"
    text = (ROOT / "circuits" / "frontend.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("cw_sense ")))
    assert any("no cw_sense" in problem for problem in floorplan.check([deck], result))


def test_check_fails_on_a_deck_without_estimates(plan, tmp_path):
    _, _, result = plan
    deck = tmp_path / "drive.sp"
    deck.write_text("empty deck\n.end\n")
    assert floorplan.check([deck], result) == [f"{deck}: no wire capacitors"]
