import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402
import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"


# trim and INL

def test_trim_maps_both_settings_onto_their_nulls():
    coefficients = measure.trim([205.8, 205.8], [616.4, 616.4])
    assert measure.trimmed(205.8, coefficients) == pytest.approx(204.8)
    assert measure.trimmed(616.4, coefficients) == pytest.approx(614.4)
    assert coefficients[0] == pytest.approx(409.6 / 410.6)


def test_trim_refuses_settings_the_wrong_way_round():
    with pytest.raises(ValueError):
        measure.trim([614.4], [204.8])
    with pytest.raises(ValueError):
        measure.trim([], [614.4])


def test_worst_error_is_the_largest_in_either_order():
    ratios = [0.25, 0.5, 0.75]
    codes = [819.2 * 0.25 + 0.4, 819.2 * 0.5 - 1.1, 819.2 * 0.75 + 0.2]
    identity = (1.0, 0.0)
    assert measure.worst_error(ratios, codes, identity) == pytest.approx((1.1, 0.5))
    assert measure.worst_error(ratios[::-1], codes[::-1], identity) == pytest.approx((1.1, 0.5))


def test_worst_error_after_a_trim_of_gain_two():
    # a part reading half the code everywhere is exact after its trim, and off by half without it
    ratios = [0.2, 0.6, 1.0]
    codes = [0.5 * 819.2 * ratio for ratio in ratios]
    coefficients = measure.trim([0.5 * measure.TRIM_LOW], [0.5 * measure.TRIM_FULL])
    assert measure.worst_error(ratios, codes, coefficients)[0] == pytest.approx(0.0, abs=1e-9)
    assert measure.worst_error(ratios, codes, (1.0, 0.0))[0] == pytest.approx(409.6)


def test_worst_error_needs_one_code_a_ratio():
    with pytest.raises(ValueError):
        measure.worst_error([0.2, 0.4], [163.8], (1.0, 0.0))
    with pytest.raises(ValueError):
        measure.worst_error([], [], (1.0, 0.0))


# code noise

def test_pooled_rms_known_answer():
    assert measure.pooled_rms([[1.0, 3.0], [5.0, 7.0]]) == pytest.approx(math.sqrt(2.0))
    assert measure.pooled_rms([[0.0, 0.0], [2.0, 4.0]]) == pytest.approx(1.0)
    assert measure.pooled_rms([[0.0, 0.0, 0.0], [2.0, 4.0]]) == pytest.approx(math.sqrt(2.0 / 3.0))


def test_pooled_rms_needs_repeats():
    with pytest.raises(ValueError):
        measure.pooled_rms([[1.0]])
    with pytest.raises(ValueError):
        measure.pooled_rms([])


# agreement

def test_agreement_known_answer_in_both_windows():
    codes = (714, 719)
    transistor = (0.5e-3, -0.5e-3)
    worst, lsb, differences = measure.agreement(codes, transistor, (0.6e-3, -0.5e-3))
    assert lsb == pytest.approx(0.2e-3)
    assert worst == pytest.approx(0.5)
    assert differences == pytest.approx([0.5, 0.0])
    worst, _, differences = measure.agreement(codes, transistor, (0.5e-3, -0.9e-3))
    assert worst == pytest.approx(2.0)
    assert differences == pytest.approx([0.0, -2.0])


def test_agreement_refuses_outputs_that_do_not_fall():
    with pytest.raises(ValueError):
        measure.agreement((714, 719), (-0.3e-3, 0.3e-3), (0.0, 0.0))
    with pytest.raises(ValueError):
        measure.agreement((719, 714), (0.3e-3, -0.3e-3), (0.0, 0.0))


# parameters

def test_field_names_come_from_the_model():
    names = parameters.field_names()
    assert "cf" in names and "tx1_level_7" in names and "dac_weight_9" in names
    assert len(names) == len(set(names))
    assert sorted(parameters.ideal()) == sorted(names)
    text = parameters.MODEL.read_text()
    assert f"localparam integer FIELDS = {len(names)};" in text
    assert all(f'(name == "{name}")' in text for name in names)


def test_write_refuses_a_missing_an_unknown_or_a_nan_parameter(tmp_path):
    good = parameters.ideal()
    parameters.write(good, tmp_path / "good.txt")
    assert len((tmp_path / "good.txt").read_text().splitlines()) == len(good)
    missing = dict(good)
    del missing["cu"]
    unknown = dict(good, cx=1.0)
    nan = dict(good, cu=float("nan"))
    for case in (missing, unknown, nan):
        with pytest.raises(ValueError):
            parameters.write(case, tmp_path / "bad.txt")


def test_frontend_capacitors_from_the_netlist(tmp_path):
    found = parameters.frontend_capacitors()
    assert found["cpad"] == pytest.approx(1e-12)
    assert found["cwire"] == pytest.approx(0.246e-12)
    garbled = tmp_path / "frontend.sp"
    garbled.write_text("cpads SENSE VSS 1q\ncw_sense sense VSS 0.246p\n")
    with pytest.raises(ValueError):
        parameters.frontend_capacitors(garbled)
    garbled.write_text("cw_sense sense VSS 0.246p\n")
    with pytest.raises(ValueError):
        parameters.frontend_capacitors(garbled)


def test_six_path_offset_is_the_rms_sum():
    # four paths of gain 1 and two of gain 2: sqrt(4 + 8) / 8 of one path's offset
    assert parameters.six_path_offset(1e-3, 1.0, 2.0) == pytest.approx(1e-3 * math.sqrt(12) / 8)


def test_virtual_ground_decay_known_answer():
    start, tau = parameters.virtual_ground_decay(10e-3, 5e-3)
    assert start == 10e-3
    assert tau == pytest.approx(1e-6 / math.log(2))
    with pytest.raises(ValueError):
        parameters.virtual_ground_decay(10e-3, 12e-3)
    with pytest.raises(ValueError):
        parameters.virtual_ground_decay(10e-3, -1e-3)


def block_figures():
    """Block-run figures that reproduce the ideal parameters."""
    ideal = parameters.ideal()
    figures = {
        "cf_f": ideal["cf"], "cts_f": ideal["cts"], "ctl_f": ideal["ctl"], "cu_f": ideal["cu"],
        "cu_x_f": ideal["cu_x"],
        "csh_f": ideal["csh"], "cint_unit_f": ideal["cint_unit"], "tx_refn_v": 0.5, "tx_refp_v": 1.75,
        "rx_ohm": ideal["r_bias"], "tx2_vdb_v": 1.374, "dac_zero_v": 0.0, "dac_span_v": 1.248,
        "dacbuf_offset_204_v": 1e-3, "dacbuf_offset_819_v": 2.23e-3,
        "path_gain": 0.1, "path_gain7": 0.1 / 0.7, "path_offset_v": 0.0, "q_x_c": 0.0, "q_s_c": 0.0,
        "vg_start_v": 0.0, "vg_p2_v": 0.0, "share_gain": 1.0, "preamp_gain": 40.0,
        "preamp_offset_v": 0.0, "latch_offset_v": 0.0, "temp_k": 300.15, "ota_noise_v2": 0.0,
        "preamp_noise_v": 0.0, "latch_noise_v": 0.0,
    }
    for tap in ("s", "r", "x"):
        figures[f"ref_vmid_{tap}_v"] = ideal[f"vmid_{tap}"]
        figures[f"ref_r{tap}_ohm"] = ideal[f"r_{tap}"]
        figures[f"ref_c{tap}_f"] = ideal[f"c_{tap}"]
    for k in range(8):
        figures[f"tx1_level_{k}_v"] = 0.5 + 1.25 * ideal[f"tx1_level_{k}"]
        figures[f"tx2_level_{k}_v"] = 0.5 + 0.874 * ideal[f"tx2_level_{k}"]
    for i in range(10):
        figures[f"dac_w{i}_v"] = 1.248 * ideal[f"dac_weight_{i}"]
    return figures


def test_from_blocks_known_answers():
    converted = parameters.from_blocks(block_figures())
    ideal = parameters.ideal()
    # every level is a fraction of its own run's span, whatever that run's references drooped to
    for name in ("tx1_level_2", "tx2_level_5", "dac_weight_9", "dac_weight_0"):
        assert converted[name] == pytest.approx(ideal[name])
    assert converted["dacbuf_slope"] == pytest.approx(1.23e-3 / 615)
    assert converted["dacbuf_offset0"] + 204 * converted["dacbuf_slope"] == pytest.approx(1e-3)
    assert converted["sample_noise"] == pytest.approx(parameters.ideal()["sample_noise"])
    assert sorted(converted) == sorted(parameters.field_names())


def test_path_offset_only_in_a_mismatch_sample():
    figures = dict(block_figures(), path_offset_v=1e-3)
    assert parameters.from_blocks(figures)["path_offset"] == 0.0
    sampled = parameters.from_blocks(figures, sample=True)["path_offset"]
    assert sampled == pytest.approx(parameters.six_path_offset(1e-3, 0.1, 0.1 / 0.7))
    assert sampled > 0.0


def test_from_blocks_refuses_a_missing_or_bad_figure():
    figures = block_figures()
    del figures["path_gain7"]
    with pytest.raises(ValueError):
        parameters.from_blocks(figures)
    with pytest.raises(ValueError):
        parameters.from_blocks(dict(block_figures(), path_gain=-0.1))
    with pytest.raises(ValueError):
        parameters.from_blocks(dict(block_figures(), share_gain=float("inf")))


def test_noise_terms_known_answer():
    ideal = parameters.ideal()
    terms = bench.noise_terms(ideal, 300.15, ratio=1.0, cp=10e-12)
    _, lsb_window = parameters.scale(ideal, 1.0, 10e-12)
    share = math.sqrt(2 * parameters.BOLTZMANN * 300.15 / 6e-12)
    assert terms["noise_share_lsb"] == pytest.approx(share / lsb_window)
    assert terms["noise_path_ota_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert terms["noise_window_lsb"] == pytest.approx(math.hypot(terms["noise_path_ktc_lsb"], share / lsb_window))


# the tester's trim and start code

def trim_run(result, walk1):
    return {"result": 8 * result, "walk1": 8 * walk1, "frames": 44, "kind": "convert"}


def test_tester_offset_is_the_first_walk_against_the_chopped_result():
    low = [trim_run(204.8, 204.8 + 12)] * bench.TRIM_CONVERSIONS
    full = [trim_run(614.4, 614.4 + 10)] * bench.TRIM_CONVERSIONS
    trims, offset = bench.tester_figures(low + full)
    assert offset == pytest.approx(11.0)
    assert trims[""] == pytest.approx((1.0, 0.0))
    assert measure.trimmed(204.8 + 12, trims["plain_"]) == pytest.approx(204.8)
    with pytest.raises(ValueError):
        bench.tester_figures(low + [dict(full[0], frames=24)] + full[1:])


def test_recentred_start_moves_by_the_mean_offset_over_cp():
    ideal = parameters.ideal()
    k = parameters.scale(ideal, 0.6, 10e-12)[1] / parameters.scale(ideal, 0.6, 0.0)[1]
    assert 0.2 < k < 0.5
    assert bench.recentred_start(ideal, 20.0) == 492 + round(20.0 * (1 + k) / 2)
    assert bench.recentred_start(ideal, -20.0) == 492 - round(20.0 * (1 + k) / 2)
    with pytest.raises(ValueError):
        bench.recentred_start(ideal, 2000.0)


def test_inl_figures_need_every_conversion():
    runs = [trim_run(819.2 * ratio, 819.2 * ratio) for cp in bench.INL_CP for ratio in bench.INL_RATIOS]
    runs[5] = trim_run(819.2 * bench.INL_RATIOS[5] + 2.0, 819.2 * bench.INL_RATIOS[5])
    figures = bench.inl_figures(runs, {"": (1.0, 0.0), "plain_": (1.0, 0.0)})
    assert figures["inl_lsb"] == pytest.approx(2.0)
    assert figures["inl_ratio"] == pytest.approx(bench.INL_RATIOS[5])
    assert figures["inl_plain_lsb"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        bench.inl_figures(runs[1:], {"": (1.0, 0.0), "plain_": (1.0, 0.0)})


def test_noise_figures_take_the_larger_mode():
    plain = [trim_run(409.5 + (0.5 if k % 2 else -0.5), 0.0) for k in range(bench.NOISE_CONVERSIONS)]
    chopped = [trim_run(409.5 + (0.25 if k % 2 else -0.25), 0.0) for k in range(bench.NOISE_CONVERSIONS // 2)]
    runs = plain * len(bench.NOISE_RATIOS) + chopped * len(bench.NOISE_RATIOS)
    figures = bench.noise_figures(runs)
    assert figures["noise_plain_lsb"] == pytest.approx(0.5, rel=0.02)
    assert figures["noise_chopped_lsb"] == pytest.approx(0.25, rel=0.03)
    assert figures["noise_lsb"] == figures["noise_plain_lsb"]
    swapped = chopped * 2 * len(bench.NOISE_RATIOS) + plain[: bench.NOISE_CONVERSIONS // 2] * len(bench.NOISE_RATIOS)
    assert bench.noise_figures(swapped)["noise_lsb"] == bench.noise_figures(swapped)["noise_chopped_lsb"]
    with pytest.raises(ValueError):
        bench.noise_figures(runs[1:])


# the corner's header of a deck bench's post

def test_deck_header_takes_the_lines_ahead_of_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
                    ".include cells.spice\n.param code1=714\n.end\n")
    header = bench.deck_header(deck, tmp_path / "header.spice")
    assert header.read_text().splitlines() == [".lib /kit/cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=3.3"]
    deck.write_text("* run at tt\n.temp 27\n.include cells.spice\n")
    with pytest.raises(ValueError):
        bench.deck_header(deck, tmp_path / "header.spice")
    deck.write_text("* run at tt\n.lib /kit/a.lib mos_tt\n.include cells.spice\n.include cells.spice\n")
    with pytest.raises(ValueError):
        bench.deck_header(deck, tmp_path / "header.spice")


# results of a model run

def test_parse_results_refuses_missing_garbled_and_repeated_jobs():
    jobs = [bench.convert_job(0, 0.5, 0.0), bench.convert_job(1, 0.6, 0.0)]
    good = "convert 0 result 3276 walk1 3276 frames 44\nconvert 1 result 3932 walk1 3932 frames 44\n"
    assert [run["result"] for run in bench.parse_results(good, jobs)] == [3276, 3932]
    for bad in (good.splitlines()[0], good + "convert 1 result 1 walk1 1 frames 44\n",
                good.replace("3932 walk1", "39x2 walk1"), good.replace(" frames 44\nconvert 1", "\nconvert 1")):
        with pytest.raises(ValueError):
            bench.parse_results(bad, jobs)


# the model itself, in Icarus and as Verilator built it

@pytest.fixture(scope="module")
def icarus_model(tmp_path_factory):
    return bench.icarus(tmp_path_factory.mktemp("icarus"))


def test_ideal_model_windows_straddle_the_balance(icarus_model, tmp_path):
    jobs = [bench.window_job(0, 0.8743, 10e-12, 714, 719)]
    result = bench.run_model(icarus_model, parameters.ideal(), jobs, tmp_path)[0]
    _, lsb_window = parameters.scale(parameters.ideal(), 0.8743, 10e-12)
    threshold = 714 + 5 * result["output_1"] / (result["output_1"] - result["output_2"])
    assert result["output_1"] > 0.0 > result["output_2"]
    assert threshold == pytest.approx(819.2 * 0.8743, abs=0.3)
    # the window's slope is the LSB that the parameters give, within the first frame's start
    assert (result["output_1"] - result["output_2"]) / 5 == pytest.approx(lsb_window, rel=0.05)


def test_ideal_model_converts_to_the_balance(icarus_model, tmp_path):
    ratios = (0.2, 0.6, 1.0)
    jobs = [bench.convert_job(k, ratio, 10e-12) for k, ratio in enumerate(ratios)]
    jobs.append(bench.convert_job(3, 0.0, 10e-12, test=1, low=1))
    results = bench.run_model(icarus_model, parameters.ideal(), jobs, tmp_path)
    for ratio, run in zip(ratios + (0.25,), results):
        assert run["frames"] == 44
        assert run["result"] / 8 == pytest.approx(819.2 * ratio, abs=1.0)
        assert run["walk1"] / 8 == pytest.approx(819.2 * ratio, abs=1.0)


def test_chopping_cancels_an_offset_that_a_plain_walk_keeps(icarus_model, tmp_path):
    # 10 LSB of offset at the preamplifier's input moves one walk by 10 codes and the chopped result by none
    _, lsb_window = parameters.scale(parameters.ideal(), 0.5, 0.0)
    jobs = [bench.convert_job(0, 0.5, 0.0, offset=10 * lsb_window)]
    run = bench.run_model(icarus_model, parameters.ideal(), jobs, tmp_path)[0]
    assert run["walk1"] / 8 - 409.6 == pytest.approx(10.0, abs=1.5)
    assert run["result"] / 8 == pytest.approx(409.6, abs=1.0)


def test_verilator_and_icarus_give_the_same_results(icarus_model, tmp_path):
    jobs = [bench.convert_job(0, 0.37, 10e-12), bench.convert_job(1, 0.9, 0.0, chop=0, noise=1, seed=7),
            bench.convert_job(2, 0.0, 10e-12, test=1, noise=1, seed=9),
            bench.window_job(3, 0.8743, 10e-12, 714, 719)]
    first = bench.run_model(icarus_model, parameters.ideal(), jobs, tmp_path / "icarus")
    second = bench.run_model(bench.verilated(), parameters.ideal(), jobs, tmp_path / "verilator")
    assert first == second


def test_model_refuses_a_garbled_parameter_file(icarus_model, tmp_path):
    parameter_file = tmp_path / "parameters.txt"
    parameters.write(parameters.ideal(), parameter_file)
    text = parameter_file.read_text().splitlines()
    (tmp_path / "jobs.txt").write_text(bench.window_job(0, 0.8743, 10e-12, 714, 719) + "\n")
    for bad in (text[1:], text + ["cu 1e-13"], [text[0].replace(" ", " x")] + text[1:]):
        parameter_file.write_text("\n".join(bad) + "\n")
        run = subprocess.run([*icarus_model, f"+parameters={parameter_file}", f"+jobs={tmp_path / 'jobs.txt'}",
                              f"+results={tmp_path / 'results.txt'}"], capture_output=True, text=True)
        assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr


def test_a_written_start_code_recentres_the_walk(icarus_model, tmp_path):
    # with 26 LSB of offset the walk from 492 runs out of reach (832 after its 16 steps, then 833 to
    # 840 in the eight codes of its mean), and one moved by the offset reaches the balance plus the offset
    _, lsb_window = parameters.scale(parameters.ideal(), 1.0, 10e-12)
    offset = 26 * lsb_window
    jobs = [bench.convert_job(0, 1.0, 10e-12, chop=0, offset=offset),
            bench.convert_job(1, 1.0, 10e-12, chop=0, offset=offset, start=518)]
    first, moved = bench.run_model(icarus_model, parameters.ideal(), jobs, tmp_path)
    assert first["result"] / 8 == pytest.approx(836.5, abs=1.0)
    assert moved["result"] / 8 == pytest.approx(819.2 + 26, abs=1.5)
    assert moved["frames"] == 24
