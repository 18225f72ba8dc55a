# ----------------------------------------------------------------------------
# test_model.py  known-answer tests of the model, its fit and staircases
# ----------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure import bench, raw, signal
from model import amplifier, fit, staircase
from model.amplifier import Parameters
from spice_case import run_case

CASES = Path(__file__).parent / "cases"
F0 = bench.F0
PERIOD = 1 / F0

# Known parameter sets, the second with its phase near the wrap
KNOWN = [
    Parameters(threshold_dbm=-7.5, sharpness=2.4, psat_dbm=21.5, knee_v=0.70, trim_db_per_code=0.05,
               phase_deg=-155.0, phase_deg_per_db=5.5, phase_vbat_deg_per_v=4.0),
    Parameters(threshold_dbm=-12.0, sharpness=1.0, psat_dbm=19.0, knee_v=0.30, trim_db_per_code=0.02,
               phase_deg=172.0, phase_deg_per_db=-1.5, phase_vbat_deg_per_v=-6.0),
]
BATTERIES_V = (2.7, 3.3)
CODES = (0, 15)
ABOVE_THRESHOLD_DB = (0.3, 1.0, 3.0, 9.0, 15.0)
TOLERANCE = Parameters(threshold_dbm=0.05, sharpness=0.05, psat_dbm=0.05, knee_v=0.03, trim_db_per_code=0.002,
                       phase_deg=0.5, phase_deg_per_db=0.1, phase_vbat_deg_per_v=1.0)


def points(known):
    """Staircases at both batteries and both codes, with small fixed noise
    and one point under the threshold whose output is feedthrough."""
    generator = np.random.default_rng(7)
    rows = []
    for vbat in BATTERIES_V:
        for code in CODES:
            for above in ABOVE_THRESHOLD_DB:
                pin = known.threshold_dbm + above
                rows.append({
                    "vbat_v": vbat, "code": code, "pin_dbm": pin,
                    "pout_dbm": float(amplifier.output_dbm(known, vbat, code, pin)) + 0.02 * generator.normal(),
                    "phase_deg": float(amplifier.output_phase_deg(known, vbat, pin)) + 0.2 * generator.normal(),
                })
    rows.append({"vbat_v": 2.7, "code": 0, "pin_dbm": known.threshold_dbm - 6,
                 "pout_dbm": known.psat_dbm - 45, "phase_deg": 0.0})
    return rows


def far(fitted, known):
    """Names of the parameters that lie outside TOLERANCE of known."""
    return [name for name in Parameters.names()
            if abs(getattr(fitted, name) - getattr(known, name)) > getattr(TOLERANCE, name)]


# ============================================================================
# Model
# ============================================================================

def test_output_follows_the_conduction_angle():
    known = KNOWN[0]
    assert amplifier.conduction_angle(known, known.threshold_dbm - 1) == 0
    assert amplifier.output_dbm(known, 3.0, 8, known.threshold_dbm - 1) == -math.inf
    # 6.02 dB above the threshold a bare gate reaches twice its offset: 60 degrees
    bare = replace(known, sharpness=1.0)
    assert amplifier.conduction_angle(bare, bare.threshold_dbm + 20 * math.log10(2)) == pytest.approx(math.pi / 3)
    assert amplifier.conduction_angle(known, known.threshold_dbm + 20 * math.log10(2)) == pytest.approx(
        math.acos(0.5 ** known.sharpness))
    high = amplifier.output_dbm(known, 3.0, 8, known.threshold_dbm + 60)
    assert high == pytest.approx(known.psat_dbm, abs=1e-4)
    assert amplifier.output_dbm(known, 3.0, 8, 0.0) < high


def test_output_rises_faster_than_a_rapp_curve_near_the_threshold():
    known = KNOWN[0]
    low, high = (amplifier.output_dbm(known, 3.0, 8, known.threshold_dbm + above) for above in (0.5, 1.5))
    assert high - low > 3.0


def test_saturated_output_follows_battery_and_code():
    known = KNOWN[0]
    assert amplifier.saturated_dbm(known, 3.0, 8) == pytest.approx(known.psat_dbm)
    square = 20 * math.log10((2.7 - known.knee_v) / (3.0 - known.knee_v))
    assert amplifier.saturated_dbm(known, 2.7, 8) == pytest.approx(known.psat_dbm + square)
    assert amplifier.saturated_dbm(known, 3.0, 0) == pytest.approx(known.psat_dbm - 8 * known.trim_db_per_code)


def test_phase_follows_drive_and_battery():
    known = KNOWN[0]
    assert amplifier.output_phase_deg(known, 3.0, known.threshold_dbm - 1) == pytest.approx(known.phase_deg)
    assert amplifier.output_phase_deg(known, 3.0, known.threshold_dbm + 4) == pytest.approx(
        known.phase_deg + 4 * known.phase_deg_per_db)
    assert amplifier.output_phase_deg(known, 3.5, known.threshold_dbm) == pytest.approx(
        known.phase_deg + 0.5 * known.phase_vbat_deg_per_v)


# ============================================================================
# Fit
# ============================================================================

@pytest.mark.parametrize("known", KNOWN)
def test_fit_recovers_known_parameters(known):
    result = fit.fit(fit.table(points(known)))
    assert far(result.parameters, known) == []
    conducting = np.isfinite(result.phase_residual_deg)
    assert list(conducting) == [True] * (len(points(known)) - 1) + [False]
    assert np.abs(result.pout_residual_db[conducting]).max() < 0.1
    assert np.abs(result.phase_residual_deg[conducting]).max() < 1.0
    # the feedthrough point, 46 dB under the largest output, is held near the floor
    assert abs(result.pout_residual_db[-1]) < 1.0


@pytest.mark.parametrize("known", KNOWN)
def test_held_out_point_agrees(known):
    result = fit.fit(fit.table(points(known)))
    check = {"vbat_v": 3.0, "code": 8, "pin_dbm": 0.0, "pout_dbm": float(amplifier.output_dbm(known, 3.0, 8, 0.0)),
             "phase_deg": float(amplifier.output_phase_deg(known, 3.0, 0.0)), "duty": 0.5}
    errors = fit.errors(result.parameters, fit.table([check]))
    assert abs(errors["pout_db"][0]) < 0.02
    assert abs(errors["phase_deg"][0]) < 1.0
    assert errors["duty"][0] == pytest.approx(float(amplifier.duty(result.parameters, 0.0)) - 0.5)


def test_doubled_output_power_moves_psat_alone():
    known = KNOWN[0]
    rows = fit.table(points(known))
    result = fit.fit(dict(rows, pout_dbm=rows["pout_dbm"] + 10 * math.log10(2)))
    assert far(result.parameters, known) == ["psat_dbm"]
    assert result.parameters.psat_dbm - known.psat_dbm == pytest.approx(3.01, abs=0.05)


def test_doubled_input_power_moves_the_threshold_alone():
    known = KNOWN[0]
    rows = fit.table(points(known))
    result = fit.fit(dict(rows, pin_dbm=rows["pin_dbm"] + 10 * math.log10(2)))
    assert far(result.parameters, known) == ["threshold_dbm"]
    assert result.parameters.threshold_dbm - known.threshold_dbm == pytest.approx(3.01, abs=0.1)


def test_swapped_battery_and_code_fail():
    rows = fit.table(points(KNOWN[0]))
    with pytest.raises(fit.FitError, match="whole numbers"):
        fit.fit(dict(rows, vbat_v=rows["code"], code=rows["vbat_v"]))


def test_exchanged_codes_flip_the_trim_slope():
    known = KNOWN[0]
    rows = fit.table(points(known))
    result = fit.fit(dict(rows, code=15 - rows["code"]))
    assert "trim_db_per_code" in far(result.parameters, known)
    assert result.parameters.trim_db_per_code == pytest.approx(-known.trim_db_per_code, abs=0.003)


def test_single_battery_fails():
    rows = [row for row in points(KNOWN[0]) if row["vbat_v"] == 3.3]
    with pytest.raises(fit.FitError, match="battery"):
        fit.fit(fit.table(rows))


def test_single_code_fails():
    rows = [row for row in points(KNOWN[0]) if row["code"] == 15]
    with pytest.raises(fit.FitError, match="single trim code"):
        fit.fit(fit.table(rows))


def test_no_point_near_the_threshold_fails():
    rows = [row for row in points(KNOWN[0]) if row["pin_dbm"] > KNOWN[0].threshold_dbm + 10]
    with pytest.raises(fit.FitError, match="near the threshold"):
        fit.fit(fit.table(rows))


def test_battery_and_code_moved_together_fail():
    # Two staircases, 2.7 V at code 0 and 3.3 V at code 15, cannot tell the
    # knee from the trim slope.
    rows = [row for row in points(KNOWN[0]) if (row["vbat_v"] == 3.3) == (row["code"] == 15)]
    with pytest.raises(fit.FitError, match="determine"):
        fit.fit(fit.table(rows))


# ============================================================================
# Tables
# ============================================================================

def test_table_is_read_by_its_header():
    columns = fit.read_table(CASES / "model_table.csv")
    assert set(columns) == set(fit.COLUMNS) | {"duty"}
    assert list(columns["code"]) == [0, 0, 15, 15]
    assert list(columns["vbat_v"]) == [2.7, 2.7, 3.3, 3.3]
    assert columns["pout_dbm"][3] == pytest.approx(22.31)
    assert columns["duty"][1] == pytest.approx(0.521)


def test_table_round_trip(tmp_path):
    rows = fit.table(points(KNOWN[0]))
    fit.write_table(tmp_path / "points.csv", rows)
    again = fit.read_table(tmp_path / "points.csv")
    for name in fit.COLUMNS:
        assert again[name] == pytest.approx(rows[name], rel=1e-8)


@pytest.mark.parametrize("old, new", [
    ("0,2.7,0.0,19.62", "0,2.7,nonsense,19.62"),
    ("15,3.3,0.0,22.31,-123.5,0.519", "15,3.3,0.0,22.31,-123.5"),
    ("15,3.3,0.0,22.31", "15,3.3,0.0,nan"),
    ("code,vbat_v", "code,battery"),
    ("code,vbat_v,pin_dbm", "vbat_v,vbat_v,pin_dbm"),
    ("code,vbat_v,pin_dbm,pout_dbm,phase_deg,duty\n", "code,vbat_v,pin_dbm,pout_dbm,phase_deg,duty,gain\n"),
    ("15,3.3,-19.5", "15.5,3.3,-19.5"),
    ("0,2.7,-19.5,8.75,-101.5,0.142", "0,2.7,-19.5,8.75,-101.5,1.42"),
])
def test_garbled_table_fails(tmp_path, old, new):
    text = (CASES / "model_table.csv").read_text()
    assert old in text
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace(old, new))
    with pytest.raises(fit.FitError):
        fit.read_table(bad)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(fit.FitError):
        fit.read_table(empty)
    header = tmp_path / "header.csv"
    header.write_text(",".join(fit.COLUMNS) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_table(header)
    with pytest.raises(fit.FitError):
        fit.table([])


# ============================================================================
# Staircases
# ============================================================================

# Source amplitude (emf, V), output amplitude (V) and output phase (degrees)
LEVELS = [(0.063, 0.5, -95.0), (0.632, 3.76, -125.0), (0.2, 3.2, 150.0), (0.1, 2.0, -170.0)]
LEAD = 5e-9
SPAN = 30e-9
SETTLE = 2e-9


def staircase_record(levels=LEVELS, envelope=True):
    """Sources that step at each level, and an output that settles to each
    level's amplitude and phase with a 2 ns time constant."""
    time = np.arange(0, LEAD + len(levels) * SPAN, PERIOD / 64)
    source = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    phase = np.zeros_like(time)
    previous = (0.0, 0.0, levels[0][2])
    for index, (emf, output, angle) in enumerate(levels):
        start = LEAD + index * SPAN
        inside = time >= start
        decay = np.exp(-(time[inside] - start) / SETTLE)
        source[inside] = emf
        amplitude[inside] = output + (previous[1] - output) * decay
        phase[inside] = angle + (previous[2] - angle) * decay
        previous = (emf, output, angle)
    carrier = np.sin(2 * np.pi * F0 * time)
    record = {
        "time": time,
        "src_p": source * carrier,
        "src_n": -source * carrier,
        "rfout": amplitude * np.sin(2 * np.pi * F0 * time + np.radians(phase)),
    }
    if envelope:
        record["env"] = source
    return record


def expected(level):
    emf, output, angle = level
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3), 10 * math.log10(output ** 2 / (2 * 50) / 1e-3), angle


@pytest.mark.parametrize("envelope", [True, False])
def test_staircase_gives_known_powers_and_phases(envelope):
    rows = staircase.rows(staircase_record(envelope=envelope), 2.7, 15)
    assert len(rows) == len(LEVELS)
    assert list(fit.table(rows)["code"]) == [15] * len(LEVELS)
    for row, level in zip(rows, LEVELS):
        pin, pout, angle = expected(level)
        assert (row["vbat_v"], row["code"]) == (2.7, 15)
        assert row["pin_dbm"] == pytest.approx(pin, abs=0.01)
        assert row["pout_dbm"] == pytest.approx(pout, abs=0.01)
        assert row["phase_deg"] == pytest.approx(angle, abs=0.1)


@pytest.mark.parametrize("envelope", [True, False])
def test_staircase_levels_lie_between_the_steps(envelope):
    spans = staircase.levels(staircase_record(envelope=envelope))
    assert len(spans) == len(LEVELS)
    for index, (left, right) in enumerate(spans):
        assert LEAD + index * SPAN - 1e-12 <= left < LEAD + index * SPAN + 2 * PERIOD
        assert LEAD + (index + 1) * SPAN - 2 * PERIOD < right <= LEAD + (index + 1) * SPAN + 1e-12


def test_staircase_phase_is_against_the_difference_of_the_sources():
    record = staircase_record()
    swapped = dict(record, src_p=record["src_n"], src_n=record["src_p"])
    for row, level in zip(staircase.rows(swapped, 2.7, 15), LEVELS):
        assert amplifier.wrap_deg(row["phase_deg"] - level[2] - 180) == pytest.approx(0, abs=0.1)


def test_staircase_with_sources_in_phase_fails():
    record = staircase_record()
    with pytest.raises(signal.MeasureError, match="antiphase"):
        staircase.rows(dict(record, src_n=record["src_p"]), 2.7, 15)


def test_staircase_level_too_short_fails():
    with pytest.raises(signal.MeasureError, match="fewer than"):
        staircase.rows(staircase_record(), 2.7, 15, cycles=100)


def test_staircase_without_drive_fails():
    record = staircase_record()
    silent = {name: np.zeros_like(values) for name, values in record.items() if name != "time"}
    silent["time"] = record["time"]
    with pytest.raises(signal.MeasureError):
        staircase.rows(silent, 2.7, 15)
    without_env = dict(silent)
    without_env.pop("env")
    with pytest.raises(signal.MeasureError):
        staircase.rows(without_env, 2.7, 15)


def test_staircase_missing_or_empty_vector_fails():
    record = staircase_record()
    without_output = dict(record)
    without_output.pop("rfout")
    with pytest.raises(raw.RawError):
        staircase.rows(without_output, 2.7, 15)
    empty = {name: np.array([]) for name in record}
    with pytest.raises(signal.MeasureError):
        staircase.rows(empty, 2.7, 15)


@pytest.fixture(scope="module")
def staircase_raw(tmp_path_factory):
    """The raw files that ngspice writes for tests/cases/staircase_raw.sp."""
    return run_case(tmp_path_factory, "staircase_raw.sp")


@pytest.mark.parametrize("name", ["staircase_binary.raw", "staircase_ascii.raw"])
def test_staircase_raw_file_gives_its_levels(staircase_raw, name):
    # the levels that tests/cases/staircase_raw.sp draws
    levels = [(0.1, 1.0, -30.0), (1.0, 3.0, 45.0), (0.5, 2.0, 170.0)]
    rows = staircase.read(staircase_raw / name, 3.0, 8)
    assert len(rows) == len(levels)
    for row, level in zip(rows, levels):
        pin, pout, angle = expected(level)
        assert row["pin_dbm"] == pytest.approx(pin, abs=0.01)
        assert row["pout_dbm"] == pytest.approx(pout, abs=0.01)
        assert row["phase_deg"] == pytest.approx(angle, abs=0.1)


def test_staircase_missing_or_garbled_raw_file_fails(staircase_raw, tmp_path):
    with pytest.raises(raw.RawError):
        staircase.read(tmp_path / "none.raw", 3.0, 8)
    text = (staircase_raw / "staircase_ascii.raw").read_text()
    values = text.index("Values:\n") + len("Values:\n")
    bad = tmp_path / "bad.raw"
    bad.write_text(text[:values] + " 0\tnonsense " + text[values + 3:])
    with pytest.raises(raw.RawError):
        staircase.read(bad, 3.0, 8)
    cut = tmp_path / "cut.raw"
    cut.write_bytes((staircase_raw / "staircase_binary.raw").read_bytes()[:-4000])
    with pytest.raises(raw.RawError):
        staircase.read(cut, 3.0, 8)
