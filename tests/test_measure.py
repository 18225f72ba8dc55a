# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import bench, netlist, quiet, raw, sat, signal, startup, stress

CASES = Path(__file__).parent / "cases"
F0 = bench.F0
PERIOD = 1 / F0


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The raw files that ngspice writes for tests/cases/rc_raw.sp."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_raw.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_raw.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


def sampled(stop, points_per_cycle=200, start=0.0):
    count = int(round((stop - start) * F0 * points_per_cycle)) + 1
    return np.linspace(start, stop, count)


# ============================================================================
# Raw files
# ============================================================================

def test_raw_binary_and_ascii_agree(rc_raw):
    binary = raw.read(rc_raw / "rc_binary.raw")
    ascii_ = raw.read(rc_raw / "rc_ascii.raw")
    assert set(binary) == {"time", "in", "out", "i(v1)"}
    for name in binary:
        assert np.allclose(binary[name], ascii_[name])
    # 1 ns ramp into 1k and 1p: the output lags the input
    assert binary["in"][-1] == pytest.approx(1.0)
    assert 0.95 < binary["out"][-1] < 1.0
    assert np.all(binary["out"] <= binary["in"] + 1e-12)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_raw_truncated_binary_fails(rc_raw, tmp_path):
    blob = (rc_raw / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-40])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_raw_garbled_ascii_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text().replace("Values:\n 0\t", "Values:\n 0\tnonsense ")
    bad = tmp_path / "bad.raw"
    bad.write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_raw_header_without_count_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text().replace("No. Points: 24\n", "")
    bad = tmp_path / "bad.raw"
    bad.write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_vector_is_an_error(rc_raw):
    vectors = raw.read(rc_raw / "rc_binary.raw")
    with pytest.raises(raw.RawError):
        raw.need(vectors, "v(nowhere)")
    assert raw.need(vectors, "v(out)") is vectors["out"]


# ============================================================================
# Phasors, means and duty
# ============================================================================

def test_phasor_amplitude_and_phase():
    time = sampled(20 * PERIOD)
    values = 0.7 + 1.3 * np.cos(2 * np.pi * F0 * time + 0.4) + 0.2 * np.cos(6 * np.pi * F0 * time)
    fundamental = signal.phasor(time, values, F0, 10 * PERIOD, 20 * PERIOD)
    assert abs(fundamental) == pytest.approx(1.3, rel=1e-3)
    assert np.angle(fundamental) == pytest.approx(0.4, abs=1e-3)
    third = signal.phasor(time, values, F0, 10 * PERIOD, 20 * PERIOD, harmonic=3)
    assert abs(third) == pytest.approx(0.2, rel=1e-3)
    inverted = signal.phasor(time, -values, F0, 10 * PERIOD, 20 * PERIOD)
    assert np.angle(inverted) == pytest.approx(0.4 - np.pi, abs=1e-3)


def test_phasor_needs_whole_cycles():
    time = sampled(20 * PERIOD)
    with pytest.raises(signal.MeasureError):
        signal.phasor(time, np.sin(2 * np.pi * F0 * time), F0, 0, 10.5 * PERIOD)


def test_window_outside_record_fails():
    time = sampled(5 * PERIOD)
    with pytest.raises(signal.MeasureError):
        signal.window(time, F0, 10)
    with pytest.raises(signal.MeasureError):
        signal.mean(time, np.ones_like(time), -PERIOD, PERIOD)


def test_mean_of_offset_sine():
    time = sampled(10 * PERIOD, points_per_cycle=37)
    values = 2.5 + np.sin(2 * np.pi * F0 * time)
    assert signal.mean(time, values, 0, 10 * PERIOD) == pytest.approx(2.5, abs=2e-3)


def test_duty_tells_high_from_low():
    time = sampled(10 * PERIOD, points_per_cycle=1000)
    phase = (time * F0) % 1.0
    square = np.where(phase < 0.3, 1.2, 0.0)
    assert signal.duty(time, square, 0.6, 0, 10 * PERIOD) == pytest.approx(0.30, abs=0.01)
    assert signal.duty(time, 1.2 - square, 0.6, 0, 10 * PERIOD) == pytest.approx(0.70, abs=0.01)


def test_not_finite_values_fail():
    time = sampled(4 * PERIOD)
    values = np.sin(2 * np.pi * F0 * time)
    values[10] = np.nan
    with pytest.raises(signal.MeasureError):
        signal.phasor(time, values, F0, 0, 4 * PERIOD)


# ============================================================================
# Spurs
# ============================================================================

def test_spur_level_of_a_known_tone():
    time = sampled(200 * PERIOD, points_per_cycle=64)
    carrier = np.cos(2 * np.pi * F0 * time)
    spur = 0.01 * np.cos(2 * np.pi * 0.8 * F0 * time)
    harmonic = 0.3 * np.cos(4 * np.pi * F0 * time)
    level = signal.spur_dbc(time, carrier + spur + harmonic, F0, 0, 200 * PERIOD)
    assert level == pytest.approx(-40.0, abs=1.5)
    clean = signal.spur_dbc(time, carrier + harmonic, F0, 0, 200 * PERIOD)
    assert clean < -80


# ============================================================================
# Envelope and settling
# ============================================================================

def burst(envelope_of, stop):
    time = sampled(stop, points_per_cycle=64)
    amplitude = np.where(time < startup.BURST_START, 0.0, envelope_of(time - startup.BURST_START))
    return time, amplitude * np.sin(2 * np.pi * F0 * (time - startup.BURST_START))


def test_envelope_follows_a_step():
    time, values = burst(lambda t: np.full_like(t, 2.0), 150e-9)
    ends, amplitudes = signal.envelope(time, values, F0, startup.BURST_START, 150e-9)
    assert amplitudes[2:] == pytest.approx(2.0, rel=1e-3)
    assert ends[0] == pytest.approx(startup.BURST_START + PERIOD)


def test_settling_of_a_fast_exponential():
    tau = 10e-9
    time, values = burst(lambda t: 1 - np.exp(-t / tau), 300e-9)
    ends, amplitudes = signal.envelope(time, values, F0, startup.BURST_START, startup.BURST_STOP)
    settle = signal.settling(ends, amplitudes, 1.0, startup.BURST_START)
    # outside 10% until exp(-t/tau) = 0.1
    assert settle == pytest.approx(tau * math.log(10), abs=2 * PERIOD)


def test_slow_tail_fails_against_a_settled_reference():
    # A tail of 0.35 exp(-t/200 ns) drifts by under 2% late in the burst and
    # passes against the burst's own late mean; the reference's 1.0 catches it.
    tau = 200e-9
    shape = lambda t: 1 - 0.35 * np.exp(-t / tau)
    time, values = burst(shape, 300e-9)
    ends, amplitudes = signal.envelope(time, values, F0, startup.BURST_START, startup.BURST_STOP)
    own = amplitudes[ends > startup.BURST_STOP - 20e-9].mean()
    assert signal.settling(ends, amplitudes, own, startup.BURST_START) < 100e-9
    assert signal.drift(ends, amplitudes, startup.BURST_STOP, 20e-9) < 0.02
    settle = signal.settling(ends, amplitudes, 1.0, startup.BURST_START)
    assert settle > 150e-9


def test_settle_figures_use_the_reference():
    time, values = burst(lambda t: 1 - 0.35 * np.exp(-t / 200e-9), 350e-9)
    reference_time = sampled(300e-9, points_per_cycle=64, start=200e-9)
    reference = np.sin(2 * np.pi * F0 * reference_time)
    figures = startup.settle_figures(
        {"time": time, "rfout": values}, {"time": reference_time, "rfout": reference}
    )
    assert figures["final_amp_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["settle_ns"] > 150
    # last 20 ns of the burst, 180 to 200 ns after its start, into 50 ohm
    late = 1 - 0.35 * math.exp(-190e-9 / 200e-9)
    assert figures["burst_end_pout_dbm"] == pytest.approx(10 * math.log10(late ** 2 / 100 / 1e-3), abs=0.1)


def test_drifting_reference_gives_the_whole_burst():
    time, values = burst(lambda t: np.ones_like(t), 350e-9)
    reference_time = sampled(300e-9, points_per_cycle=64, start=200e-9)
    reference = (1 + (reference_time - 200e-9) / 100e-9) * np.sin(2 * np.pi * F0 * reference_time)
    figures = startup.settle_figures(
        {"time": time, "rfout": values}, {"time": reference_time, "rfout": reference}
    )
    assert figures["settle_ns"] == pytest.approx(200.0)


def test_settling_rejects_bad_input():
    with pytest.raises(signal.MeasureError):
        signal.settling([], [], 1.0, 0)
    with pytest.raises(signal.MeasureError):
        signal.settling([1e-9], [1.0], 0.0, 0)


# ============================================================================
# Netlist flattening
# ============================================================================

def test_flatten_names_every_mos_device():
    devices = netlist.devices_of([(CASES / "hier.spice").read_text()])
    names = {device.name: device for device in devices}
    assert set(names) == {"xtop.xl1.xn", "xtop.xl1.xp", "xtop.xl2.xn", "xtop.xl2.xp", "xtop.xh"}
    first = names["xtop.xl1.xn"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("xtop.n1", "in", "0", "0")
    second = names["xtop.xl2.xp"]
    assert (second.drain, second.gate, second.source, second.bulk) == ("out", "xtop.n1", "vdd", "vdd")
    assert names["xtop.xh"].rating == "hv"
    assert names["xtop.xl1.xp"].polarity == "p"


def test_flatten_port_count_mismatch_fails():
    text = (CASES / "hier.spice").read_text().replace("xl2  n1   y    vdd   gnd  leaf", "xl2  n1   y    vdd  leaf")
    with pytest.raises(netlist.NetlistError):
        netlist.devices_of([text])


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt a x y\nr1 x y 1\n")


def test_instances_carry_their_parameters():
    instances = {one.name: one for one in netlist.instances_of((CASES / "hier.spice").read_text(), "mid")}
    assert set(instances) == {"xl1", "xl2", "xh"}
    assert instances["xh"].nodes == ["vbat", "y", "n1", "gnd"]
    assert instances["xh"].model == "sg13_hv_nmos"
    assert instances["xh"].parameters == {"w": "10u", "l": "0.45u", "m": "4"}
    leaf = {one.name: one for one in netlist.instances_of((CASES / "hier.spice").read_text(), "leaf")}
    assert leaf["xp"].parameters["w"] == "2u"
    with pytest.raises(netlist.NetlistError):
        netlist.instances_of((CASES / "hier.spice").read_text(), "absent")


@pytest.mark.parametrize("text, value", [("39.3u", 39.3e-6), ("2", 2.0), ("5k", 5e3), ("1meg", 1e6),
                                         ("0.95p", 0.95e-12), ("1e-15", 1e-15), ("3mA", 3e-3)])
def test_numbers_read_their_scale(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_save_card_lists_inner_nodes():
    lines = netlist.save_card([(CASES / "hier.spice").read_text()], "xdut", "mid")
    saved = " ".join(lines)
    assert "v(xdut.n1)" in saved and "v(a)" in saved and "v(vbat)" in saved
    assert "v(0)" not in saved and "v(gnd)" not in saved


# ============================================================================
# Stress
# ============================================================================

def stress_case():
    devices = [
        netlist.Device("x.m1", "lv", "n", "d1", "g1", "0", "0"),
        netlist.Device("x.m2", "hv", "n", "d2", "g2", "d1", "0"),
        netlist.Device("x.m3", "hv", "p", "d3", "g3", "s3", "w3"),
    ]
    time = np.linspace(0, 1e-9, 101)
    vectors = {
        "time": time,
        "d1": 1.1 * np.ones_like(time),
        "g1": np.where(time > 0.5e-9, 1.2, 0.0),
        "d2": 4.0 + 0.5 * np.sin(2 * np.pi * 1e9 * time),
        "g2": 1.8 * np.ones_like(time),
        "d3": np.zeros_like(time),
        "g3": np.zeros_like(time),
        "s3": 3.0 * np.ones_like(time),
        "w3": 2.5 * np.ones_like(time),
    }
    return devices, vectors


def test_pair_maxima_known_values():
    devices, vectors = stress_case()
    maxima = stress.pair_maxima(devices, vectors)
    assert maxima["x.m1"]["pair"] == pytest.approx(1.2)
    assert maxima["x.m2"]["pair"] == pytest.approx(3.4, abs=1e-3)
    assert maxima["x.m3"]["pair"] == pytest.approx(3.0)
    # the p+ source at 3.0 V sits 0.5 V above its well at 2.5 V
    assert maxima["x.m3"]["forward"] == pytest.approx(0.5)
    assert maxima["x.m2"]["reverse"] == pytest.approx(4.5, abs=1e-3)


def test_worst_in_both_orders():
    devices, vectors = stress_case()
    maxima = stress.pair_maxima(devices, vectors)
    assert stress.worst(devices, maxima, "hv") == (pytest.approx(3.4, abs=1e-3), "x.m2")
    assert stress.worst(list(reversed(devices)), maxima, "hv") == (pytest.approx(3.4, abs=1e-3), "x.m2")
    vectors["s3"] = 3.6 * np.ones_like(vectors["time"])
    maxima = stress.pair_maxima(devices, vectors)
    assert stress.worst(devices, maxima, "hv")[1] == "x.m3"
    assert stress.worst(list(reversed(devices)), maxima, "hv")[1] == "x.m3"


def test_stress_missing_node_fails():
    devices, vectors = stress_case()
    del vectors["g2"]
    with pytest.raises(raw.RawError):
        stress.pair_maxima(devices, vectors)


def test_combine_keeps_the_larger():
    first = {"m": {"pair": 1.0, "reverse": 2.0, "forward": 0.1}}
    second = {"m": {"pair": 1.5, "reverse": 1.0, "forward": 0.0}}
    for runs in ((first, second), (second, first)):
        assert stress.combine(*runs)["m"] == {"pair": 1.5, "reverse": 2.0, "forward": 0.1}


def test_empty_group_fails():
    devices, vectors = stress_case()
    maxima = stress.pair_maxima(devices, vectors)
    with pytest.raises(raw.RawError):
        stress.report(devices, maxima, "", [("none", "y.")])


# ============================================================================
# Port figures of sat
# ============================================================================

def port_case(input_impedance, pout_watts, pvbat, pvdd, vbat=3.0, vdd=1.2):
    time = sampled(60 * PERIOD, points_per_cycle=100)
    carrier = np.cos(2 * np.pi * F0 * time)
    emf = 0.632
    port = emf * input_impedance / (input_impedance + bench.R_SOURCE)
    out = math.sqrt(2 * bench.R_LOAD * pout_watts)
    vectors = {"time": time, "rfout": -out * carrier, "vbat": vbat + 0 * time, "vdd": vdd + 0 * time,
               "i(vbat)": -(pvbat / vbat) * (1 + np.sin(2 * np.pi * F0 * time)),
               "i(vdd)": -(pvdd / vdd) * np.ones_like(time)}
    for side, sign in (("p", 1), ("n", -1)):
        vectors[f"src_{side}"] = sign * emf * carrier
        vectors[f"rfin_{side}"] = sign * port * carrier
    return vectors, time


def test_port_figures_known_answer():
    vectors, time = port_case(100.0, 0.1, 0.25, 0.02)
    figures = sat.port_figures(vectors, 10 * PERIOD, 59 * PERIOD)
    assert figures["pout_dbm"] == pytest.approx(20.0, abs=0.01)
    # |gamma| = 1/3 for 100 ohm
    assert figures["rl_in_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    available = 2 * 0.632 ** 2 / (8 * 50)
    assert figures["gain_db"] == pytest.approx(20 - 10 * math.log10(available / 1e-3), abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(270, rel=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(40, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (0.1 - available) / 0.27, rel=1e-3)


def test_port_figures_worse_input_in_either_half():
    vectors, time = port_case(100.0, 0.1, 0.25, 0.02)
    matched = 0.632 * 0.5
    carrier = np.cos(2 * np.pi * F0 * time)
    for bad, good in (("p", "n"), ("n", "p")):
        trial = dict(vectors)
        sign = 1 if good == "p" else -1
        trial[f"rfin_{good}"] = sign * matched * carrier
        figures = sat.port_figures(trial, 10 * PERIOD, 59 * PERIOD)
        assert figures["rl_in_db"] == pytest.approx(20 * math.log10(3), abs=0.01)


def test_port_figures_reject_a_sourcing_supply():
    vectors, _ = port_case(100.0, 0.1, -0.25, 0.02)
    with pytest.raises(signal.MeasureError):
        sat.port_figures(vectors, 10 * PERIOD, 59 * PERIOD)


# ============================================================================
# Quiet and figures
# ============================================================================

def test_quiet_power_of_a_known_tone():
    time = np.linspace(0, 300e-9, 300001)
    amplitude = math.sqrt(2 * 50 * 1e-7)
    vectors = {
        "time": time,
        "rfout": 0.2 + amplitude * np.sin(2 * np.pi * F0 * time),
        "i(vbat)": -1e-3 * np.ones_like(time),
        "i(vdd)": -2e-3 * np.ones_like(time),
        "xpa.g1_p": np.zeros_like(time), "xpa.g1_n": np.zeros_like(time),
        "xpa.xcore_p.na": np.ones_like(time), "xpa.xcore_n.na": np.ones_like(time),
    }
    figures = quiet.quiet_figures(vectors)
    assert figures["pout_nw"] == pytest.approx(100.0, rel=0.01)
    assert figures["idle_ma"] == pytest.approx(3.0)
    assert figures["idle_vdd_ma"] == pytest.approx(2.0)


def test_figure_refuses_nan():
    with pytest.raises(bench.BenchError):
        bench.figure("x", float("nan"))
    assert bench.figure("pout_dbm", 19.25) == "pout_dbm = 19.25"


def test_guard_turns_errors_into_exit_one(capsys):
    def broken():
        raise raw.RawError("no file")
    assert bench.guard(broken) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_folder_requires_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.folder()
