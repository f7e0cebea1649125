import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import agreement  # noqa: E402
import measure  # noqa: E402
import rnloop  # noqa: E402

PS = 1e-12


def step_params(band=3, centre=3.0e9, gain=1.0):
    """One band that runs at 3 GHz at 0.35 V with 3 GHz/V times gain, the filter of lf and 3 uA a pump unit."""
    values = {"ring.points": 7, "ring.vmin": 0.1, "ring.vmax": 0.6, "vdd": 0.7, "fref": 250e6,
              **{f"cp.i_{code}": code * 3e-6 for code in range(1, 32)}, "cp.leak": 0.0, "cp.mismatch": 0.0,
              "lf.r": 4e3, "lf.rscale": 1.0, "lf.c1": 20e-12, "lf.c2": 1.25e-12, "lf.cscale": 1.0, "lf.r_boost": 2e3,
              "pfd.reset_ns": 0.06, "pfd.w_ns": 0.05, "pfd.w2_ns": 0.1, "div.delay_ns": 0.0, "div.first_extra": 0}
    for index, vctl in enumerate(np.linspace(0.20, 0.50, 7)):
        values[f"ring.v_{index}"] = float(vctl)
        values[f"ring.f_{band}_{index}"] = centre * (1 + gain * (vctl - 0.35))
        values[f"ring.d_{band}_{index}"] = centre * gain
    return values


def step(tmp_path, error, cycles=60, **changes):
    return rnloop.phase_step({**step_params(), **changes}, 12, 12, 0.35, 0.35, error, cycles, tmp_path)[0]


# ---- phase step ----

def test_start_in_lock_stays_in_lock(tmp_path):
    errors = step(tmp_path, 0.0)
    assert errors.size == 60
    assert np.max(np.abs(errors)) < 3 * PS


def test_late_start_decays_and_is_pulled_earlier(tmp_path):
    errors = step(tmp_path, 100 * PS, cycles=120)
    assert errors[0] == pytest.approx(100 * PS, abs=2 * PS)
    # feedback late: the up pulse speeds the ring, so the next edge comes earlier
    assert errors[1] < errors[0] - 3 * PS
    assert np.max(np.abs(errors[-20:])) < 5 * PS


def test_early_start_is_pulled_later(tmp_path):
    errors = step(tmp_path, -100 * PS)
    assert errors[0] == pytest.approx(-100 * PS, abs=2 * PS)
    assert errors[1] > errors[0] + 3 * PS


def test_steps_of_either_sign_mirror(tmp_path):
    late = step(tmp_path / "late", 40 * PS) / (40 * PS)
    early = step(tmp_path / "early", -40 * PS) / (-40 * PS)
    assert np.max(np.abs(late[:30] - early[:30])) < 0.1


def test_more_pump_current_corrects_faster(tmp_path):
    slow = step(tmp_path / "slow", 100 * PS, cycles=8)
    fast = step(tmp_path / "fast", 100 * PS, cycles=8, **{"cp.i_12": 72e-6})
    assert 100 * PS - fast[1] > 1.6 * (100 * PS - slow[1])


@pytest.mark.parametrize("change", [
    {"lf.r": None},
    {"cp.i_12": math.nan},
    {"cp.i_12": "36u"},
    {"cp.i_12": None},
    {"cp.i_12": 0.0},
    {"lf.c1": -20e-12},
    {"ring.d_3_4": None},
    {"ring.f_5_0": 3e9},
    {"ring.v_2": 0.2},
    {"ring.points": 7.5},
    {"bad key": 1.0},
])
def test_garbled_params_fail(tmp_path, change):
    params = step_params()
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    with pytest.raises(rnloop.RnLoopError):
        rnloop.phase_step(params, 12, 12, 0.35, 0.35, 0.0, 10, tmp_path)


@pytest.mark.parametrize("arguments", [(7, 12, 0.0, 10), (12, 0, 0.0, 10), (12, 12, 3e-9, 10), (12, 12, 0.0, 1)])
def test_bad_arguments_fail(tmp_path, arguments):
    ratio, code, error, cycles = arguments
    with pytest.raises(rnloop.RnLoopError):
        rnloop.phase_step(step_params(), ratio, code, 0.35, 0.35, error, cycles, tmp_path)


def test_an_unfinished_run_or_an_odd_line_fails():
    text = "REF 4.0000000\nFB 4.0050000\n"
    with pytest.raises(rnloop.RnLoopError):
        rnloop.step_edges(text)
    with pytest.raises(rnloop.RnLoopError):
        rnloop.step_edges(text + "DONE\nVCD warning\n")
    reference, feedback = rnloop.step_edges(text + "DONE\n")
    assert feedback[0] - reference[0] == pytest.approx(5 * PS)
    with pytest.raises(rnloop.RnLoopError):
        rnloop.step_errors(reference, feedback, 10)


# ---- pairing through slips ----

REFERENCE = np.arange(1, 21) * 4e-9


def test_one_to_one_edges_pair_without_slips():
    errors, slips = rnloop.pair_edges(REFERENCE, REFERENCE + 5 * PS)
    assert errors == pytest.approx(np.full(20, 5 * PS)) and slips == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_feedback_that_gains_or_loses_a_cycle_is_unwrapped(sign):
    # the error runs past half a period and settles a whole period off, in either direction
    drift = sign * np.concatenate((np.linspace(0, 4e-9, 10), np.full(10, 4e-9)))
    feedback = REFERENCE + drift
    feedback = np.concatenate((feedback, [feedback[-1] + 4e-9])) if sign < 0 else feedback
    errors, slips = rnloop.pair_edges(REFERENCE, feedback[feedback > REFERENCE[0] - 2e-9])
    assert slips == 1
    assert errors[:feedback.size] == pytest.approx(drift[:errors.size], abs=1e-18)


def test_a_missing_feedback_edge_is_a_slip():
    errors, slips = rnloop.pair_edges(REFERENCE, np.delete(REFERENCE, 6) + 5 * PS)
    assert slips == 1
    assert errors[6] == pytest.approx(4e-9 + 5 * PS)
    assert errors.size == 19


def test_a_slip_there_and_back_counts_twice():
    drift = np.concatenate((np.linspace(0, -2.5e-9, 8), np.linspace(-2.5e-9, 0, 12)))
    assert rnloop.pair_edges(REFERENCE, REFERENCE + drift)[1] == 2


@pytest.mark.parametrize("reference, feedback", [
    (REFERENCE, REFERENCE[5:]),
    (REFERENCE, np.array([])),
    (REFERENCE[:1], REFERENCE[:1]),
    (REFERENCE, np.where(REFERENCE > 20e-9, np.nan, REFERENCE)),
    (REFERENCE[::-1], REFERENCE),
    (np.stack((REFERENCE, REFERENCE)), REFERENCE),
])
def test_pairing_garbled_or_unpaired_edges_fails(reference, feedback):
    with pytest.raises(measure.MeasureError):
        rnloop.pair_edges(reference, feedback)


def test_model_slips_are_reported(tmp_path):
    # a ring 12 % fast runs more than half a period ahead and comes back
    errors, slips = rnloop.phase_step(step_params(centre=3.36e9), 12, 12, 0.35, 0.35, 100 * PS, 60, tmp_path)
    assert slips == 2
    assert errors.min() < -2e-9


# ---- boost and reference step ----

def test_boost_corrects_faster_and_ends_when_told(tmp_path):
    plain = rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 100 * PS, 8, tmp_path / "plain")[0]
    boosted = rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 100 * PS, 8, tmp_path / "boost",
                                boost=(28, 30e-9))[0]
    # The first correction comes mostly from the pulse's charge on C2 draining through R within the
    # cycle. Four times the current on half the resistance gives about three times as much (2.97 here).
    assert 2.5 < (100 * PS - boosted[1]) / (100 * PS - plain[1]) < 3.5
    # a boost that ends just after the third edge follows the long one up to that edge only
    short = rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 100 * PS, 8, tmp_path / "short",
                              boost=(28, 8.5e-9))[0]
    assert short[:3] == pytest.approx(boosted[:3], abs=0.05 * PS)
    assert abs(short[3] - boosted[3]) > 2 * PS and abs(short[-1] - boosted[-1]) > 2 * PS


def test_boost_needs_its_pump_current(tmp_path):
    params = step_params()
    del params["cp.i_28"]
    with pytest.raises(rnloop.RnLoopError, match="cp.i_28"):
        rnloop.phase_step(params, 12, 7, 0.35, 0.35, 0.0, 10, tmp_path, boost=(28, 30e-9))
    with pytest.raises(rnloop.RnLoopError):
        rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 0.0, 10, tmp_path, boost=(32, 30e-9))
    with pytest.raises(rnloop.RnLoopError):
        rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 0.0, 10, tmp_path, boost=(28, -1e-9))


def test_reference_step_turns_a_late_start_early(tmp_path):
    errors = rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 20 * PS, 10, tmp_path, ref_step=(5, 40 * PS))[0]
    assert errors[0] == pytest.approx(20 * PS, abs=0.5 * PS)
    assert np.all(errors[:5] > 0) and np.all(errors[5:] < 0)
    # late asks for a faster ring and early for a slower one
    assert np.all(np.diff(errors[:5]) < 0) and np.all(np.diff(errors[5:]) > 0)
    assert errors[4] - errors[5] == pytest.approx(40 * PS, abs=4 * PS)


@pytest.mark.parametrize("ref_step", [(0, 40 * PS), (10, 40 * PS), (5, 0.0), (5, 1.5e-9), (5.0, 40 * PS)])
def test_reference_step_outside_the_run_fails(tmp_path, ref_step):
    with pytest.raises(rnloop.RnLoopError):
        rnloop.phase_step(step_params(), 12, 7, 0.35, 0.35, 0.0, 10, tmp_path, ref_step=ref_step)


def lock_run(tmp_path, name, gain=1.0, **changes):
    """The lock run's form on a ring like the real one: 3.75 GHz at 0.35 V with 1.8 f/V, ratio 15, code 7."""
    params = {**step_params(centre=3.75e9, gain=1.8 * gain), **changes}
    return rnloop.phase_step(params, 15, 7, 0.35, 0.35, 20 * PS, 10, tmp_path / name, ref_step=(5, 40 * PS))[0]


def test_a_fit_20_percent_off_in_gain_shows_against_the_lock_run(tmp_path):
    # In ten cycles the loop takes out about a third of the step, so a gain 20 % off moves the edges by
    # only about 4 % of the step, under the row's 20 %.
    run = lock_run(tmp_path, "run")
    assert agreement.difference_pct(run, lock_run(tmp_path, "same"), 40 * PS) < 0.1
    for gain in (1.2, 0.8):
        share = agreement.difference_pct(run, lock_run(tmp_path, f"gain{gain}", gain), 40 * PS)
        assert 3.5 < share < 6


def test_a_quarter_pump_shows_more_against_the_lock_run(tmp_path):
    run = lock_run(tmp_path, "run")
    quarter = lock_run(tmp_path, "quarter", **{"cp.i_7": 21e-6 / 4})
    assert agreement.difference_pct(run, quarter, 40 * PS) > 15


def test_params_round_trip_and_garbled_files_fail():
    values = {"vdd": 0.7, "ring.f_3_0": 2.55e9, "cp.i_12": 3.6e-05}
    text = rnloop.format_params(values, ["generated by a test"])
    assert text.startswith("# generated by a test\n")
    assert rnloop.parse_params(text) == values
    for garbled in ["vdd\n", "vdd 0.7 0.8\n", "vdd 0.7V\n", "Vdd 0.7\n", "vdd nan\n", "", "# only a comment\n"]:
        with pytest.raises(rnloop.RnLoopError):
            rnloop.parse_params(garbled)
    with pytest.raises(rnloop.RnLoopError):
        rnloop.format_params({"vdd": math.inf})


# ---- the step run's parameter file ----

def step_run(tmp_path, params, band):
    """step_tb built to hold one band, run on a parameter file as written, past the Python checks."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "step.params").write_text(rnloop.format_params(
        {**params, "lf.vctl_init": 0.35, "lf.vz_init": 0.35}, ["written by a test"]))
    image = rnloop.compile_bench("tb/step_tb.sv", tmp_path, parameters={"BAND": band})
    return rnloop.run(["vvp", "-n", image, "+model_params=step.params", "+ratio=12", "+code=12", "+cycles=4",
                       "+first_error_ns=0.02"], tmp_path)


def test_the_step_run_needs_the_curve_of_its_own_band_alone(tmp_path):
    rnloop.step_edges(step_run(tmp_path / "held", step_params(), 3))
    with pytest.raises(rnloop.RnLoopError, match="no value for ring.f_5_0"):
        step_run(tmp_path / "other", step_params(), 5)


@pytest.mark.parametrize("key", ["ring.d_3_4", "ring.vmax", "cp.i_1", "cp.i_31", "cp.mismatch", "pfd.w2_ns",
                                 "div.first_extra", "lf.cscale"])
def test_a_step_file_without_a_key_stops_the_models(tmp_path, key):
    params = step_params()
    del params[key]
    with pytest.raises(rnloop.RnLoopError, match=f"no value for {key}"):
        step_run(tmp_path, params, 3)
    with pytest.raises(rnloop.RnLoopError, match=key):
        rnloop.phase_step(params, 12, 12, 0.35, 0.35, 0.0, 10, tmp_path / "checked")


def test_a_ring_asked_for_a_band_it_does_not_hold_stops(tmp_path):
    (tmp_path / "fit.params").write_text(rnloop.format_params(
        {key: value for key, value in step_params().items() if key.startswith("ring.")}))
    (tmp_path / "probe.sv").write_text(
        "`timescale 1ns/1fs\nmodule probe;\n  real freq;\n  logic p0, p2, p4, p6;\n"
        "  ring_model #(.BANDS(8'b0000_1000)) ring (.vctl(0.35), .en(1'b0), .band(3'd3), .p0, .p2, .p4, .p6, .freq);\n"
        "  initial begin\n    #1;\n    $display(\"HELD %e\", ring.frequency(3, 0.35));\n"
        "    $display(\"OTHER %e\", ring.frequency(2, 0.35));\n    $finish;\n  end\nendmodule\n")
    sources = [str(rnloop.ROOT / "model" / name) for name in ("model_file.sv", "ring_curve.sv", "ring_model.sv")]
    rnloop.run(["iverilog", "-g2012", "-o", "probe.vvp", *sources, "probe.sv"], tmp_path)
    with pytest.raises(rnloop.RnLoopError, match="band 2 is not held") as failure:
        rnloop.run(["vvp", "-n", "probe.vvp", "+model_params=fit.params"], tmp_path)
    assert "HELD 3.000000e+09" in str(failure.value)


def test_the_run_sets_the_filter_start_itself(tmp_path):
    with pytest.raises(rnloop.RnLoopError, match="lf.vctl_init"):
        rnloop.phase_step({**step_params(), "lf.vctl_init": 0.3}, 12, 12, 0.35, 0.35, 0.0, 10, tmp_path)


@pytest.mark.parametrize("extra", [-2, 1])
def test_a_later_or_earlier_first_divider_edge_keeps_the_first_error(tmp_path, extra):
    errors = rnloop.phase_step({**step_params(), "div.first_extra": extra, "div.delay_ns": 0.04}, 12, 12, 0.35, 0.35,
                               30 * PS, 6, tmp_path)[0]
    assert errors[0] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert errors[1:] == pytest.approx(step(tmp_path / "plain", 30 * PS, cycles=6)[1:], abs=0.5 * PS)
