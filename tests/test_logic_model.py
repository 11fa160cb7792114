"""Checks of the logic bench around the model, and short runs of it on good and broken control."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def walk(first, target, schedule):
    """An ideal walk's codes: up below the target, down above it, clipped at the DAC's ends."""
    codes = [first]
    for step in schedule:
        now = codes[-1]
        codes.append(logic.clip(now + step if now < target else now - step))
    return codes


def plain_record(codes, result=None, **changes):
    record = {"kind": "convert", "id": 0, "done": 1, "frames": len(codes), "codes": list(codes),
              "result": sum(codes[16:24]) if result is None else result, "reset_code": -1, "reset_done": -1,
              "reset_result": -1, "reset_run": -1}
    record.update(changes)
    return record


def chopped_codes(first, up_target, down_target):
    codes = walk(first, up_target, logic.FIRST_WALK)
    second = walk((sum(codes[16:24]) + 4) // 8, down_target, logic.SECOND_WALK)
    return codes + second


# conversions

def test_an_ideal_plain_walk_passes():
    item = logic.case(0.5)
    codes = walk(492, 409.6, logic.FIRST_WALK)
    assert codes[:6] == [492, 428, 364, 428, 364, 380]
    assert logic.check_convert(item, plain_record(codes)) == []
    assert sum(codes[16:24]) / 8 == 409.5


def test_a_walk_settled_one_code_off_fails():
    item = logic.case(0.5)
    codes = walk(492, 410.6, logic.FIRST_WALK)
    failed = logic.check_convert(item, plain_record(codes))
    assert any("RESULT/8 410.5000, expected 409.6000 within 0.6250" in line for line in failed)


def test_tolerances_are_half_a_code_and_the_result_step():
    assert logic.tolerance(logic.case(0.5)) == pytest.approx(0.625)
    assert logic.tolerance(logic.case(0.5, chop=1)) == pytest.approx(0.5625)


def test_a_step_away_from_the_balance_fails():
    item = logic.case(0.5)
    codes = walk(492, 409.6, logic.FIRST_WALK)
    codes[1] = 556
    failed = logic.check_convert(item, plain_record(codes))
    assert any("frame 1 code 556 after 492, expected 428" in line for line in failed)


def test_a_result_that_is_not_the_sum_of_its_codes_fails():
    item = logic.case(0.5)
    codes = walk(492, 409.6, logic.FIRST_WALK)
    failed = logic.check_convert(item, plain_record(codes, result=sum(codes[16:24]) + 8))
    assert any("RESULT" in line and "from its own codes" in line for line in failed)


def test_a_wrapped_code_at_the_top_end_fails():
    item = logic.case(1.3, start=1000)
    codes = walk(1000, 1064.96, logic.FIRST_WALK)
    assert codes[1:] == [1023] * 23
    assert logic.check_convert(item, plain_record(codes)) == []
    wrapped = [1000, (1000 + 64) % 1024] + codes[2:]
    failed = logic.check_convert(item, plain_record(wrapped))
    assert any("frame 1 code 40 after 1000, expected 1023" in line for line in failed)


def test_offsets_move_plain_walks_both_ways_and_cancel_when_chopped():
    item = logic.case(0.5, offset=10.0)
    assert logic.targets(item, 10.0) == (419.6,)
    assert logic.targets(dict(item, polarity=1), 10.0) == (399.6,)
    chopped = dict(item, chop=1)
    assert logic.targets(chopped, 10.0) == (419.6, 399.6)
    codes = chopped_codes(492, 419.6, 399.6)
    record = plain_record(codes, result=(sum(codes[16:24]) + sum(codes[36:44]) + 1) // 2)
    assert logic.check_convert(chopped, record, 10.0) == []
    # a second walk left at polarity 0 settles on the first walk's balance again
    codes = chopped_codes(492, 419.6, 419.6)
    record = plain_record(codes, result=(sum(codes[16:24]) + sum(codes[36:44]) + 1) // 2)
    failed = logic.check_convert(chopped, record, 10.0)
    assert any("second walk" in line for line in failed)
    assert any("RESULT/8 419.5000, expected 409.6000" in line for line in failed)


def test_a_conversion_that_did_not_finish_fails():
    item = logic.case(0.5, chop=1)
    codes = walk(492, 409.6, logic.FIRST_WALK)
    assert logic.check_convert(item, plain_record(codes)) != []
    assert logic.check_convert(logic.case(0.5), plain_record(codes, done=0)) != []


def test_a_reset_must_show_the_reset_start_code():
    item = logic.case(0.5, start=400, reset_frame=5)
    codes = walk(492, 409.6, logic.FIRST_WALK)
    good = plain_record(codes, reset_code=492, reset_done=0, reset_result=0, reset_run=0)
    assert logic.check_convert(item, good) == []
    assert logic.check_convert(item, dict(good, reset_code=400)) != []
    assert logic.check_convert(item, dict(good, reset_run=1)) != []


# hold mode

def hold_record(codes, decisions, outputs):
    return {"kind": "hold", "id": 0, "frames": len(codes), "codes": codes, "decisions": decisions,
            "outputs": outputs}


def test_hold_decisions_against_the_balance_and_the_window():
    item = logic.hold_case([700, 730, 716], ratio=0.8743)
    good = hold_record([700, 730, 716], [1, 0, 1], [2e-3, -1.6e-3, 2e-5])
    assert logic.check_hold(item, good) == []
    wrong_code = hold_record([700, 700, 716], [1, 0, 1], [2e-3, -1.6e-3, 2e-5])
    assert any("frame 1 CODE 700, expected CODE_IN 730" in line for line in logic.check_hold(item, wrong_code))
    wrong_sense = hold_record([700, 730, 716], [0, 1, 0], [2e-3, -1.6e-3, 2e-5])
    assert len(logic.check_hold(item, wrong_sense)) == 5
    # at polarity 1 the window is negated and DEC_OUT keeps its meaning
    mirrored = logic.hold_case([700, 730, 716], ratio=0.8743, polarity=1)
    assert logic.check_hold(mirrored, hold_record([700, 730, 716], [1, 0, 1], [-2e-3, 1.6e-3, -2e-5])) == []
    assert logic.check_hold(mirrored, good) != []


# the model's slope

def test_slope_known_answer_and_its_range():
    parameters = logic.model_parameters.ideal()
    item = logic.case(0.5, cp=10e-12, offset=10.0)
    lsb = logic.model_parameters.scale(parameters, 0.5, 10e-12)[1]
    record = hold_record([402, 402, 418, 418], [1, 1, 0, 0], [9 * lsb, 8 * lsb, -7 * lsb, -8 * lsb])
    assert logic.slope(record, parameters, item) == pytest.approx(lsb)
    for outputs in ([0.0, 16 * lsb, 0.0, -16 * lsb], [0.0, 4 * lsb, 0.0, -4 * lsb], [0.0, -8 * lsb, 0.0, 8 * lsb]):
        with pytest.raises(ValueError):
            logic.slope(hold_record([402] * 4, [1] * 4, outputs), parameters, item)


def test_every_offset_setting_gets_one_slope_job():
    items = [logic.case(0.5, offset=10.0), logic.case(0.5, offset=-10.0, chop=1), logic.case(0.6)]
    extended = logic.with_slopes(items)
    assert len(extended) == 4
    assert extended[-1]["codes"] == [402, 402, 418, 418]


# results

GOOD = ("convert 0 done 1 result 3276 frames 24 reset_code -1 reset_done -1 reset_result -1 reset_run -1 "
        "codes " + ",".join(["409"] * 24) + "\n"
        "hold 1 frames 2 codes 700,730 decisions 1,0 outputs 2.0e-03,-1.6e-03\n"
        "end jobs 2 unknowns 0 looks 5000\n")
ITEMS = [logic.case(0.5), logic.hold_case([700, 730])]


def test_results_are_read_in_job_order():
    records, unknowns = logic.parse_model_results(GOOD, ITEMS)
    assert records[0]["result"] == 3276 and records[0]["codes"] == [409] * 24
    assert records[1]["decisions"] == [1, 0] and records[1]["outputs"] == [2e-3, -1.6e-3]
    assert unknowns == 0
    assert logic.parse_model_results(GOOD.replace("unknowns 0", "unknowns 7"), ITEMS)[1] == 7


@pytest.mark.parametrize("bad", [
    GOOD.replace("end jobs 2 unknowns 0 looks 5000\n", ""),
    GOOD.replace("decisions 1,0", "decisions 1,x"),
    GOOD.replace("result 3276", "result"),
    GOOD.replace("hold 1", "hold 0"),
    GOOD.replace("hold 1", "convert 1"),
    GOOD.replace("jobs 2", "jobs 3"),
    GOOD.replace("looks 5000", "looks 50"),
    GOOD + "end jobs 2 unknowns 0 looks 5000\n",
    GOOD.replace("outputs 2.0e-03", "outputs nan"),
    "",
])
def test_missing_or_garbled_results_fail(bad):
    with pytest.raises(ValueError):
        logic.parse_model_results(bad, ITEMS)


# short runs of the bench

SHORT = [logic.case(0.6, cp=0.0, chop=1, offset=12.0, name="chopped"),
         logic.case(1.3, start=1000, name="top end"),
         logic.case(0.45, reset_frame=10, name="reset"),
         logic.hold_case([696, 736, 714], polarity=1, name="hold")]


def broken(tmp_path, *changes):
    text = logic.MODEL_SOURCES[2].read_text()
    for good, bad in changes:
        assert good in text
        text = text.replace(good, bad)
    path = tmp_path / "control_broken.sv"
    path.write_text(text)
    return [*logic.MODEL_SOURCES[:2], path]


def test_short_bench_passes_on_the_control(tmp_path):
    jobs, failed, unknowns = logic.run_model_bench(tmp_path, items=SHORT)
    assert jobs == len(SHORT) + 1
    assert failed == []
    assert unknowns == 0


def test_short_bench_catches_the_planted_fault(tmp_path):
    sources = broken(tmp_path, ("assign decision = DEC ^ polarity;", "assign decision = DEC ^ POLARITY;"))
    _, failed, _ = logic.run_model_bench(tmp_path, sources, SHORT)
    assert any(line.startswith("chopped, second walk") for line in failed)


def test_short_bench_catches_a_walk_that_wraps(tmp_path):
    sources = broken(tmp_path, ("(code_up[10] ? 10'd1023 : code_up[9:0])", "code_up[9:0]"))
    _, failed, _ = logic.run_model_bench(tmp_path, sources, SHORT)
    assert any(line.startswith("top end: frame 1 code 40") for line in failed)


def test_short_bench_counts_an_unreset_result(tmp_path):
    sources = broken(tmp_path, ("      DONE           <= 1'b0;\n      RESULT         <= 13'd0;\n",
                                "      DONE           <= 1'b0;\n"))
    _, _, unknowns = logic.run_model_bench(tmp_path, sources, SHORT)
    assert unknowns > 0


def test_a_bench_that_cannot_build_fails(tmp_path):
    with pytest.raises(RuntimeError):
        logic.run_model_bench(tmp_path, logic.MODEL_SOURCES[:2], SHORT)
