import math
import re
import statistics
from pathlib import Path

import pytest

from test_cli import fails_cleanly, project  # noqa: F401

from quill_sizer import block, check, ngspice, specification

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check"
DETECTOR = block.layer_module("detector", ROOT)


@pytest.fixture(scope="module")
def detector():
    found = block.load("detector", ROOT)
    return found, specification.read(found, ROOT)


@pytest.fixture(scope="module")
def deck(detector):
    found, spec = detector
    return DETECTOR.check_deck(spec.corners["tt_room"], found.netlist, spec.conditions)


def log(name):
    return (CASES / name).read_text()


def result(predicted, measured, kind, tolerance):
    return check.Result("tt_room", "figure", predicted, measured, kind, tolerance)


# TOLERANCES
@pytest.mark.parametrize("predicted, passed", [
    (0.719, True),
    (0.681, True),
    (0.721, False),
    (0.679, False),
])
def test_absolute_tolerance_passes_inside_and_fails_just_past(predicted, passed):
    assert result(predicted, 0.7, "absolute", 0.02).passed is passed


@pytest.mark.parametrize("predicted, measured, passed", [
    (20.98, 20.0, True),
    (19.02, 20.0, True),
    (21.02, 20.0, False),
    (18.98, 20.0, False),
    (-21.02, -20.0, False),
    (-18.98, -20.0, False),
])
def test_relative_tolerance_passes_inside_and_fails_just_past(predicted, measured, passed):
    assert result(predicted, measured, "relative", 0.05).passed is passed


def test_error_keeps_the_sign_of_predicted_minus_measured():
    assert result(0.72, 0.7, "absolute", 0.02).error == pytest.approx(0.02)
    assert result(19.0, 20.0, "relative", 0.05).error == pytest.approx(-0.05)


@pytest.mark.parametrize("predicted", [0.0, 1e-3, -1e-3])
def test_measured_zero_fails_a_relative_tolerance(predicted):
    assert not result(predicted, 0.0, "relative", 0.05).passed


@pytest.mark.parametrize("predicted, measured", [(math.nan, 0.7), (0.7, math.nan), (math.inf, 0.7)])
def test_a_value_that_is_not_a_number_fails(predicted, measured):
    assert not result(predicted, measured, "absolute", 0.02).passed
    assert not result(predicted, measured, "relative", 0.05).passed


# COMPARISON
TOLERANCES = {"out_idle_v": ("absolute", 0.02), "cg_mv_per_db": ("relative", 0.05)}


def test_compare_pairs_each_figure_with_its_tolerance():
    results, missing = check.compare("ss_cold", {"out_idle_v": 1.15, "cg_mv_per_db": 21.0},
                                     {"out_idle_v": 1.14, "cg_mv_per_db": 20.0}, TOLERANCES)
    assert missing == []
    assert [(found.corner, found.figure, found.kind, found.tolerance) for found in results] == [
        ("ss_cold", "out_idle_v", "absolute", 0.02), ("ss_cold", "cg_mv_per_db", "relative", 0.05)]
    assert [found.passed for found in results] == [True, True]


def test_compare_returns_a_figure_absent_from_the_log_as_missing():
    results, missing = check.compare("tt_room", {"out_idle_v": 1.15, "cg_mv_per_db": 21.0},
                                     {"out_idle_v": 1.15}, TOLERANCES)
    assert [found.figure for found in results] == ["out_idle_v"]
    assert missing == ["cg_mv_per_db"]


def test_compare_refuses_a_figure_without_tolerance():
    with pytest.raises(check.CheckError, match="ripple_mv"):
        check.compare("tt_room", {"out_idle_v": 1.15, "ripple_mv": 1.5},
                      {"out_idle_v": 1.15, "ripple_mv": 1.5}, TOLERANCES)


def test_truncated_log_leaves_the_unprinted_figures_missing(detector):
    _, spec = detector
    predicted = check.parse(log("good.txt"), spec.tolerances)
    measured = check.parse(log("truncated.txt"), spec.tolerances)
    results, missing = check.compare("tt_room", predicted, measured, spec.tolerances)
    assert set(missing) == {"i_replica_ua", "i_avc_ua", "i_reference_ua", "i_ota_ua", "i_output_ua",
                            "i_follower_ua", "steered_share", "leak_pa", "out_20m_v", "drop_20m_mv", "out_50m_v",
                            "drop_50m_mv", "out_200m_v", "avc_min_v", "out1_charging_v", "vopa_charging_v"}
    assert len(results) + len(missing) == len(spec.tolerances)


# TABLE
def test_table_marks_each_figure_outside_its_tolerance_and_each_missing_one():
    results = [check.Result("tt_room", "out_idle_v", 1.15, 1.14, "absolute", 0.02),
               check.Result("ff_hot", "cg_mv_per_db", 22.0, 20.0, "relative", 0.05)]
    lines = check.table(results, [("ss_cold", "avc_min_v")]).splitlines()
    assert len(lines) == 4
    assert "outside" not in lines[1]
    assert lines[2].startswith("ff_hot") and lines[2].endswith("outside") and "+10.0 %" in lines[2]
    assert lines[3].split() == ["ss_cold", "avc_min_v", "missing"]


# LOG
def test_parse_reads_every_figure_of_a_good_log(detector):
    _, spec = detector
    found = check.parse(log("good.txt"), spec.tolerances)
    assert set(found) == set(spec.tolerances)
    assert found["cg_mv_per_db"] == 20.5046
    assert found["avc_min_v"] == 0.732277


def test_parse_ignores_figures_not_asked_for():
    assert check.parse(log("good.txt"), ["ripple_mv", "settling_us"]) == {"ripple_mv": 1.51868,
                                                                          "settling_us": 30.8727}


def test_measurement_lines_of_ngspice_are_not_figures():
    assert check.parse(log("good.txt"), ["out_idle", "out_step", "settled", "ripple_pp"]) == {}


def test_figure_printed_twice_is_an_error():
    with pytest.raises(check.CheckError, match="ripple_mv twice"):
        check.parse(log("repeated.txt"), ["ripple_mv"])


def test_figure_printed_as_nan_is_an_error():
    with pytest.raises(check.CheckError, match="'nan' for cg_mv_per_db"):
        check.parse(log("garbled.txt"), ["out_idle_v", "cg_mv_per_db"])


@pytest.mark.parametrize("text", ["garbled", "inf", "-inf", "1.2.3", "$&cg_mv_per_db"])
def test_figure_printed_as_no_number_is_an_error(text):
    good = log("good.txt")
    assert "\ncg_mv_per_db = 20.5046\n" in good
    garbled = good.replace("\ncg_mv_per_db = 20.5046\n", f"\ncg_mv_per_db = {text}\n")
    with pytest.raises(check.CheckError, match="cg_mv_per_db"):
        check.parse(garbled, ["cg_mv_per_db"])


def test_missing_figures_are_absent_from_a_truncated_log():
    found = check.parse(log("truncated.txt"), ["settling_us", "i_startup_ua", "i_replica_ua", "avc_min_v"])
    assert found == {"settling_us": 30.8727, "i_startup_ua": 0.174004}


# ngspice echoes an empty value for a vector that a failed measurement left undefined
def test_figure_printed_empty_is_absent():
    good = log("good.txt")
    assert "\nsettling_us = 30.8727\n" in good
    assert check.parse(good.replace("\nsettling_us = 30.8727\n", "\nsettling_us = \n"),
                       ["settling_us", "i_startup_ua"]) == {"i_startup_ua": 0.174004}


# DECK
def test_deck_runs_two_transients_with_20_and_5_ns_steps(deck):
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert [(step, largest) for step, _, largest in runs] == [("20n", "20n"), ("5n", "5n")]
    second = deck.index("* TRANSIENT 2")
    assert deck.index("alter vrun dc = 1") > second
    assert deck.index("tran 5n") > deck.index("alter vrun dc = 1")


def test_every_10_mhz_tone_is_in_the_second_transient(detector, deck):
    _, spec = detector
    coarse, fine = DETECTOR.check_plan(spec.conditions)
    wanted = {tone for tone in DETECTOR.tones(spec.conditions) if tone[1] == 10e6}
    assert wanted
    assert wanted <= {(amplitude, frequency) for _, amplitude, frequency, _ in fine}
    assert all(frequency <= DETECTOR.checks.FINE_ABOVE for _, _, frequency, _ in coarse)

    first, second = deck.split("* TRANSIENT 2")
    for name, *_ in fine:
        assert f"meas tran out_{name} " in second
        assert f"meas tran out_{name} " not in first


def test_every_tone_the_model_predicts_is_measured(detector):
    _, spec = detector
    measured = {(amplitude, frequency) for run in DETECTOR.check_plan(spec.conditions)
                for _, amplitude, frequency, _ in run}
    assert set(DETECTOR.tones(spec.conditions)) <= measured


def test_every_figure_is_echoed_exactly_once(detector, deck):
    _, spec = detector
    for figure in spec.tolerances:
        assert deck.count(f'echo "{figure} = $&{figure}"') == 1, figure
    echoed = re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE)
    assert len(echoed) == len(set(echoed))


def test_settling_takes_the_last_crossing_within_the_step(deck):
    settled = re.findall(r"^meas tran settled when v\(avc_out\)=\$&level (\S+) from=(\S+) to=(\S+)$",
                         deck, re.MULTILINE)
    assert len(settled) == 1
    crossing, start, end = settled[0]
    assert crossing == "cross=LAST"
    step = re.search(r"^meas tran out_step avg v\(avc_out\) from=\S+ to=(\S+)$", deck, re.MULTILINE)
    assert end == step.group(1)
    assert float(end[:-1]) - float(start[:-1]) == DETECTOR.checks.LONG_HOLD


def test_tones_a_fraction_of_a_megahertz_apart_get_their_own_names(detector):
    _, spec = detector
    conditions = dict(spec.conditions, headroom_frequencies=[1.2e6, 2e6, 10e6])
    names = [name for run in DETECTOR.check_plan(conditions) for name, *_ in run]
    assert len(names) == len(set(names))


def test_settling_level_starts_from_the_tone_before_the_step(detector):
    found, spec = detector
    conditions = dict(spec.conditions, gain_amplitudes=[0.06, 0.2])
    coarse = DETECTOR.check_plan(conditions)[0]
    names = [name for name, *_ in coarse]
    before = names[names.index("step") - 1]
    assert before == "60m_2meg"
    deck = DETECTOR.check_deck(spec.corners["tt_room"], found.netlist, conditions)
    level = re.search(r"^let level = .*$", deck, re.MULTILINE).group(0)
    assert f"$out_{before}" in level


# LOWEST HEADROOM
# The lowest output is picked by ngspice's control language, so these run its lines in ngspice itself
@pytest.mark.parametrize("lowest", [0, 1, -1], ids=["first", "second", "last"])
def test_headroom_takes_the_lowest_output_wherever_it_lies(deck, tmp_path, lowest):
    figures = deck.split("* FIGURES\n")[1].splitlines()
    picking = [line for line in figures if "lowest" in line or "avc_min_v" in line or line == "end"]
    names = list(dict.fromkeys(re.findall(r"\$(\w+)", "\n".join(picking))))
    assert len(names) >= 3
    levels = {name: 0.8 + 0.01 * index for index, name in enumerate(names)}
    levels[names[lowest]] = 0.7

    lines = ["* lowest headroom", "vone one 0 1", "rone one 0 1k", ".control", "op"]
    lines += [f"set {name} = {level}" for name, level in levels.items()]
    lines += picking + [".endc", ".end", ""]
    found = check.parse(ngspice.run("\n".join(lines), tmp_path, "lowest.sp"), ["avc_min_v"])
    assert found == {"avc_min_v": 0.7}


# MISMATCH SAMPLES
# The sample table is the sign-off's spec/values.csv of `signoff sim signoff/detector.toml amplitude
# --corner tt_room` on the extracted netlist of the resized AVC.
VALUES = ROOT / "tests" / "fixtures" / "signoff_values.csv"


@pytest.fixture
def sampled():
    return specification.read(block.load("detector", ROOT), ROOT).sampled


def values_with(tmp_path, edit):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_samples_of_both_mismatch_rows_are_read(sampled):
    samples = check.read_samples(VALUES, sampled, "tt_room")
    assert {name: len(values) for name, values in samples.items()} == {
        "conversion_gain_mismatch": 40, "avc_headroom_mismatch": 40, "tracking_error_mismatch": 40}
    assert min(samples["avc_headroom_mismatch"]) == pytest.approx(0.668183)


def test_a_missing_sample_table_fails(tmp_path, sampled):
    with pytest.raises(check.CheckError, match="no readable sample table"):
        check.read_samples(tmp_path / "values.csv", sampled, "tt_room")


def test_a_missing_sample_fails(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: [line for line in lines
                                                if not line.startswith("avc_headroom_mismatch,tt_room sample 7,")])
    with pytest.raises(check.CheckError, match="39 samples of avc_headroom_mismatch, not 40"):
        check.read_samples(path, sampled, "tt_room")


def keep_samples(count):
    def edit(lines):
        return [line for line in lines if " sample " not in line
                or int(line.split(",")[1].split()[-1]) <= count]
    return edit


def test_any_count_of_two_or_more_samples_is_read_when_not_exact(tmp_path, sampled):
    samples = check.read_samples(values_with(tmp_path, keep_samples(2)), sampled, "tt_room", exact=False)
    assert {name: len(values) for name, values in samples.items()} == {
        "conversion_gain_mismatch": 2, "avc_headroom_mismatch": 2, "tracking_error_mismatch": 2}


def test_one_sample_is_refused_when_not_exact(tmp_path, sampled):
    with pytest.raises(check.CheckError, match="1 samples of conversion_gain_mismatch, and a sigma needs two"):
        check.read_samples(values_with(tmp_path, keep_samples(1)), sampled, "tt_room", exact=False)


def test_fewer_samples_than_the_row_holds_fail_when_exact(tmp_path, sampled):
    with pytest.raises(check.CheckError, match="2 samples of conversion_gain_mismatch, not 40"):
        check.read_samples(values_with(tmp_path, keep_samples(2)), sampled, "tt_room")


def test_a_table_without_the_mismatch_rows_fails(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: [line for line in lines if "_mismatch," not in line])
    with pytest.raises(check.CheckError, match="0 samples of"):
        check.read_samples(path, sampled, "tt_room")


def test_a_sample_counted_twice_fails(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: lines + [next(line for line in lines
                                                            if line.startswith("conversion_gain_mismatch,"))])
    with pytest.raises(check.CheckError, match="appears twice"):
        check.read_samples(path, sampled, "tt_room")


@pytest.mark.parametrize("value", ["nan", "", "0.7 V"])
def test_a_garbled_sample_value_fails(tmp_path, sampled, value):
    def garble(lines):
        index = next(number for number, line in enumerate(lines) if line.startswith("avc_headroom_mismatch,"))
        fields = lines[index].split(",")
        fields[2] = value
        return lines[:index] + [",".join(fields)] + lines[index + 1:]
    with pytest.raises(check.CheckError, match="is not a number"):
        check.read_samples(values_with(tmp_path, garble), sampled, "tt_room")


def test_samples_on_the_schematic_are_refused(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: [line.replace(",layout", ",schematic") for line in lines])
    with pytest.raises(check.CheckError, match="not the extracted netlist"):
        check.read_samples(path, sampled, "tt_room")


def test_samples_at_another_corner_are_refused(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: [line.replace("tt_room sample", "fs_cold sample") for line in lines])
    with pytest.raises(check.CheckError, match="is at fs_cold, not tt_room"):
        check.read_samples(path, sampled, "tt_room")


def test_a_table_without_its_columns_fails(tmp_path, sampled):
    path = values_with(tmp_path, lambda lines: ["name,corner,figure"] + lines[1:])
    with pytest.raises(check.CheckError, match="no row, where, value and netlist columns"):
        check.read_samples(path, sampled, "tt_room")


# Sample sigma of avc_min_v in the fixture, by the n - 1 formula
def fixture_sigma(sampled, name):
    values = check.read_samples(VALUES, sampled, "tt_room")[name]
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def test_sample_sigma_is_the_n_minus_one_deviation(sampled):
    samples = check.read_samples(VALUES, sampled, "tt_room")
    tolerances = {"cg_mv_per_db": 0.4, "avc_min_v": 0.4, "tracking_mv": 0.4}
    predicted = {"cg_mv_per_db": 1.0, "avc_min_v": 0.025, "tracking_mv": 3.0}
    results = {result.figure: result for result in
               check.compare_sigma("tt_room", predicted, samples, sampled, tolerances)}
    assert results["sigma_avc_min_v"].measured == pytest.approx(fixture_sigma(sampled, "avc_headroom_mismatch"))
    assert results["sigma_avc_min_v"].measured == pytest.approx(0.03170, rel=2e-3)


@pytest.mark.parametrize("factor, passed", [(1.39, True), (1.41, False), (0.61, True), (0.59, False),
                                            (2.0, False), (0.5, False)])
def test_predicted_sigma_passes_inside_and_fails_just_past(sampled, factor, passed):
    samples = check.read_samples(VALUES, sampled, "tt_room")
    measured = fixture_sigma(sampled, "conversion_gain_mismatch")
    results = check.compare_sigma("tt_room", {"cg_mv_per_db": factor * measured, "avc_min_v": 0.025,
                                              "tracking_mv": 3.0}, samples, sampled,
                                  {"cg_mv_per_db": 0.4, "avc_min_v": 0.4, "tracking_mv": 0.4})
    gain = next(result for result in results if result.figure == "sigma_cg_mv_per_db")
    assert gain.passed is passed


def test_check_of_a_missing_sample_table_fails_cleanly(project, capsys):
    fails_cleanly(project, capsys, ["check", "detector", "--samples", "absent.csv"], ["no readable sample table"])


# SIGNED TRACKING SAMPLES
# The sigma check reads the tracking error with its sign from a row of our own, since the magnitude's
# spread folds about zero and reads low
def test_the_tracking_samples_come_from_the_signed_row(sampled):
    rows = DETECTOR.sigma_rows(specification.read(block.load("detector", ROOT), ROOT))
    assert set(rows) == {"conversion_gain_mismatch", "avc_headroom_mismatch", "tracking_signed_mismatch"}
    assert rows["tracking_signed_mismatch"] == sampled["tracking_error_mismatch"]


def signed_values(lines):
    # Every other tracking sample turned negative under the signed row's name
    signed = []
    for line in lines:
        if line.startswith("tracking_error_mismatch,"):
            name, where, value, *rest = line.split(",")
            index = int(where.split()[-1])
            signed.append(",".join(["tracking_signed_mismatch", where, str(-float(value) if index % 2 else value),
                                    *rest]))
    return lines + signed


def test_the_signed_samples_have_their_own_spread(tmp_path, sampled):
    path = values_with(tmp_path, signed_values)
    rows = DETECTOR.sigma_rows(specification.read(block.load("detector", ROOT), ROOT))
    samples = check.read_samples(path, rows, "tt_room")
    magnitudes = check.read_samples(path, sampled, "tt_room")["tracking_error_mismatch"]
    assert [abs(value) for value in samples["tracking_signed_mismatch"]] == magnitudes
    assert statistics.stdev(samples["tracking_signed_mismatch"]) > statistics.stdev(magnitudes)


def test_a_table_without_the_signed_row_fails(sampled):
    rows = DETECTOR.sigma_rows(specification.read(block.load("detector", ROOT), ROOT))
    with pytest.raises(check.CheckError, match="0 samples of tracking_signed_mismatch, not 40"):
        check.read_samples(VALUES, rows, "tt_room")
