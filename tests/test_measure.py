# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure import bench, devices, netlist, quiet, raw, sat, signal, startup, states, stress, trim
from spice_case import run_case

CASES = Path(__file__).parent / "cases"
F0 = bench.F0
PERIOD = 1 / F0


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The raw files that ngspice writes for tests/cases/rc_raw.sp."""
    return run_case(tmp_path_factory, "rc_raw.sp")


@pytest.fixture(scope="module")
def kit_wells(tmp_path_factory):
    """The raw file that ngspice writes for tests/cases/well_current.sp with the kit."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    ngspice = f"{kit}/ihp-sg13g2/libs.tech/ngspice"
    return run_case(tmp_path_factory, "well_current.sp",
                    f"setcs sourcepath = ( $sourcepath {ngspice}/models )\n"
                    f"osdi '{ngspice}/osdi/psp103.osdi'\n")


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

BURST_START = 100e-9
BURST_STOP = 300e-9


def burst(envelope_of, stop):
    time = sampled(stop, points_per_cycle=64)
    amplitude = np.where(time < BURST_START, 0.0, envelope_of(time - BURST_START))
    return time, amplitude * np.sin(2 * np.pi * F0 * (time - BURST_START))


def burst_run(envelope_of, stop=BURST_STOP, again=None, end=None):
    """Vectors of a run whose drive is on from BURST_START to stop, and again
    from again to end where given, with the envelope of the output."""
    end = end or stop
    time, values = burst(envelope_of, end)
    drive = ((time >= BURST_START) & (time <= stop)).astype(float)
    if again is not None:
        drive[time >= again] = 1.0
        values = np.where((time > stop) & (time < again), 0.0, values)
    return {"time": time, "rfout": values, "env": drive}


def reference_run(amplitude=1.0):
    time = sampled(300e-9, points_per_cycle=64, start=200e-9)
    return {"time": time, "rfout": amplitude * np.sin(2 * np.pi * F0 * time)}


def test_envelope_follows_a_step():
    time, values = burst(lambda t: np.full_like(t, 2.0), 150e-9)
    ends, amplitudes = signal.envelope(time, values, F0, BURST_START, 150e-9)
    assert amplitudes[2:] == pytest.approx(2.0, rel=1e-3)
    assert ends[0] == pytest.approx(BURST_START + PERIOD)


def test_settling_of_a_fast_exponential():
    tau = 10e-9
    time, values = burst(lambda t: 1 - np.exp(-t / tau), 300e-9)
    ends, amplitudes = signal.envelope(time, values, F0, BURST_START, BURST_STOP)
    settle = signal.settling(ends, amplitudes, 1.0, BURST_START)
    # outside 10% until exp(-t/tau) = 0.1
    assert settle == pytest.approx(tau * math.log(10), abs=2 * PERIOD)


def test_slow_tail_fails_against_a_settled_reference():
    # A tail of 0.35 exp(-t/200 ns) drifts by under 2% late in the burst and
    # passes against the burst's own late mean; the reference's 1.0 catches it.
    tau = 200e-9
    shape = lambda t: 1 - 0.35 * np.exp(-t / tau)
    time, values = burst(shape, 300e-9)
    ends, amplitudes = signal.envelope(time, values, F0, BURST_START, BURST_STOP)
    own = amplitudes[ends > BURST_STOP - 20e-9].mean()
    assert signal.settling(ends, amplitudes, own, BURST_START) < 100e-9
    assert signal.drift(ends, amplitudes, BURST_STOP, 20e-9) < 0.02
    settle = signal.settling(ends, amplitudes, 1.0, BURST_START)
    assert settle > 150e-9


def test_bursts_come_from_the_envelope():
    vectors = burst_run(lambda t: np.ones_like(t), stop=300e-9, again=350e-9, end=450e-9)
    spans = startup.bursts(vectors)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(BURST_START, abs=PERIOD / 50)
    assert spans[0][1] == pytest.approx(300e-9, abs=PERIOD / 50)
    assert spans[1][0] == pytest.approx(350e-9, abs=PERIOD / 50)
    with pytest.raises(signal.MeasureError):
        startup.bursts(dict(vectors, env=np.zeros_like(vectors["time"])))
    with pytest.raises(raw.RawError):
        startup.bursts({"time": vectors["time"], "rfout": vectors["rfout"]})


def test_settle_figures_use_the_reference():
    burst_vectors = burst_run(lambda t: 1 - 0.35 * np.exp(-t / 200e-9))
    figures = startup.settle_figures(burst_vectors, reference_run())
    assert figures["final_amp_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["settle_ns"] > 150
    # last 20 ns of the burst, 180 to 200 ns after its start, into 50 ohm
    late = 1 - 0.35 * math.exp(-190e-9 / 200e-9)
    assert figures["burst_end_pout_dbm"] == pytest.approx(10 * math.log10(late ** 2 / 100 / 1e-3), abs=0.1)
    assert figures["burst_end_delta_db"] == pytest.approx(20 * math.log10(late), abs=0.1)


def test_burst_that_ends_in_a_lower_state_fails():
    # The burst settles quickly, but to 0.85 of the level that the reference
    # reaches from the idle point, as a second, lower bias state would.
    burst_vectors = burst_run(lambda t: 0.85 * (1 - np.exp(-t / 5e-9)))
    figures = startup.settle_figures(burst_vectors, reference_run())
    assert figures["settle_ns"] == pytest.approx(200.0, abs=1)
    assert figures["burst_end_delta_db"] == pytest.approx(20 * math.log10(0.85), abs=0.02)
    level = startup.settle_figures(burst_run(lambda t: 1 - np.exp(-t / 5e-9)), reference_run())
    assert level["settle_ns"] < 15
    assert abs(level["burst_end_delta_db"]) < 0.02


def test_restarted_burst_is_compared_with_the_reference():
    shape = lambda t: np.where(t < 250e-9, 1.0, 0.9)
    vectors = burst_run(shape, stop=300e-9, again=350e-9, end=450e-9)
    figures = startup.settle_figures(vectors, reference_run())
    assert figures["burst_end_delta_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["restart_end_delta_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert figures["restart_end_pout_dbm"] < figures["burst_end_pout_dbm"]


def test_drifting_reference_gives_the_whole_burst():
    vectors = burst_run(lambda t: np.ones_like(t))
    time = sampled(300e-9, points_per_cycle=64, start=200e-9)
    reference = (1 + (time - 200e-9) / 100e-9) * np.sin(2 * np.pi * F0 * time)
    figures = startup.settle_figures(vectors, {"time": time, "rfout": reference})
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


def test_well_card_lists_free_pmos_wells():
    lines = netlist.well_card([(CASES / "well_current.sp").read_text()], "xtop", "wells")
    assert lines == [".save @n.xtop.xpfwd.nsg13_hv_pmos[ibe]"]
    # every PMOS of hier.spice has its well on its source
    with pytest.raises(netlist.NetlistError):
        netlist.well_card([(CASES / "hier.spice").read_text()], "xdut", "mid")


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


def figures_of(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if not line.startswith("#"))}


def test_substrate_voltages_known_values():
    devices, vectors = stress_case()
    vectors["g2"] = -2.0 * np.ones_like(vectors["time"])
    maxima = stress.pair_maxima(devices, vectors)
    assert maxima["x.m2"]["drain"] == pytest.approx(4.5, abs=1e-3)
    assert maxima["x.m2"]["gate"] == pytest.approx(2.0)
    assert maxima["x.m3"]["source"] == pytest.approx(3.0)
    assert maxima["x.m3"]["well"] == pytest.approx(2.5)
    assert "well" not in maxima["x.m2"]
    # the PMOS gate at 0 V sits 2.5 V under its well
    assert maxima["x.m3"]["gate_bulk"] == pytest.approx(2.5)
    groups = [("upper", ["x.m2"]), ("lower", ["x.m1"])]
    for order in (devices, list(reversed(devices))):
        figures = figures_of(stress.substrate_report(order, maxima, groups))
        assert figures["hv_drain_sub_max_v"] == pytest.approx(4.5, abs=1e-3)
        assert figures["hv_source_sub_max_v"] == pytest.approx(3.0)
        assert figures["hv_gate_sub_max_v"] == pytest.approx(2.0)
        assert figures["hv_well_sub_max_v"] == pytest.approx(2.5)
        assert figures["hv_gate_bulk_max_v"] == pytest.approx(2.5)
        assert figures["hv_gate_bulk_max_upper_v"] == pytest.approx(2.0)
        assert figures["hv_source_sub_max_upper_v"] == pytest.approx(1.1)
        assert "hv_well_sub_max_upper_v" not in figures
        assert "hv_drain_sub_max_lower_v" not in figures


def burst_stop_case(stop=100e-9, end=120e-9):
    devices = [
        netlist.Device("x.m1", "lv", "n", "na", "g1", "0", "0"),
        netlist.Device("x.m2", "hv", "n", "nb", "g2", "na", "0"),
        netlist.Device("x.m3", "hv", "n", "d", "g3", "nb", "0"),
    ]
    time = np.linspace(0, end, 12001)
    envelope = np.interp(time, [0, stop, stop + 1e-9, end], [1, 1, 0, 0])
    late = time > stop
    vectors = {
        "time": time,
        "env": envelope,
        "na": np.zeros_like(time),
        "g1": np.where(time < 10e-9, 1.2, 1.1),
        "g2": np.ones_like(time),
        "g3": np.ones_like(time),
        "nb": np.where(late, 3.5, np.where(time < 10e-9, 3.2, 2.9)),
        "d": np.where(time < 10e-9, 4.3, np.where(late, 1.0, 4.0)),
    }
    return devices, vectors


def test_drive_stop_from_the_envelope():
    _, vectors = burst_stop_case()
    assert stress.drive_stop(vectors) == pytest.approx(100e-9, abs=1e-11)
    _, vectors = burst_stop_case(stop=60e-9)
    assert stress.drive_stop(vectors) == pytest.approx(60e-9, abs=1e-11)


def test_drive_that_never_stops_fails():
    _, vectors = burst_stop_case()
    vectors["env"] = np.ones_like(vectors["time"])
    with pytest.raises(raw.RawError):
        stress.drive_stop(vectors)
    _, vectors = burst_stop_case(stop=119.5e-9)
    with pytest.raises(raw.RawError):
        stress.drive_stop(vectors)
    _, vectors = burst_stop_case()
    del vectors["env"]
    with pytest.raises(raw.RawError):
        stress.drive_stop(vectors)


def test_start_steady_and_stop_maxima():
    devices, vectors = burst_stop_case()
    stop = stress.drive_stop(vectors)
    for order in (devices, list(reversed(devices))):
        lines = stress.window_report(order, vectors, stop)
        figures = figures_of(lines)
        # M3 carries 3.3 V at the start and 3.0 V steady, M2 3.5 V after the stop
        assert figures["hv_max_start_v"] == pytest.approx(3.3)
        assert figures["hv_max_steady_v"] == pytest.approx(3.0)
        assert figures["hv_max_stop_v"] == pytest.approx(3.5)
        assert figures["lv_max_start_v"] == pytest.approx(1.2)
        assert figures["lv_max_stop_v"] == pytest.approx(1.1)
        assert "# worst hv pair in the stop: x.m2" in lines
        assert "# worst hv pair in the steady: x.m3" in lines


def test_creep_of_a_rising_pair():
    devices, vectors = burst_stop_case()
    time = vectors["time"]
    # M3's drain rises 10 mV a nanosecond, so its pair by 0.1 V between the halves
    vectors["d"] = np.where(time > 100e-9, 1.0, 4.0 + 0.01e9 * np.clip(time - 70e-9, 0, None))
    stop = stress.drive_stop(vectors)
    for order in (devices, list(reversed(devices))):
        assert stress.creep(order, vectors, stop) == pytest.approx(0.1, abs=1e-3)
    vectors["d"] = np.where(time > 100e-9, 1.0, 4.5 - 0.01e9 * np.clip(time - 70e-9, 0, None))
    assert stress.creep(devices, vectors, stop) == pytest.approx(-0.1, abs=1e-3)


def detector_case():
    devices = [
        netlist.Device("xpa.xcore_p.xd1", "hv", "p", "xpa.xcore_p.mid", "xpa.xcore_p.mid",
                       "d_p", "xpa.xcore_p.mid"),
        netlist.Device("xpa.xcore_n.xd1", "hv", "p", "xpa.xcore_n.mid", "xpa.xcore_n.mid",
                       "d_n", "xpa.xcore_n.mid"),
        netlist.Device("xpa.xbias.xpp", "hv", "p", "xp", "pg", "vbat", "vbat"),
    ]
    time = sampled(20 * PERIOD, points_per_cycle=1000)
    phase = (time * F0) % 1.0
    pulses = np.where(phase < 0.1, 2e-3, 0.0)
    vectors = {
        "time": time,
        "@n.xpa.xcore_p.xd1.nsg13_hv_pmos[ibe]": pulses,
        "@n.xpa.xcore_n.xd1.nsg13_hv_pmos[ibe]": np.where(phase > 0.5, -5e-3, pulses / 2),
    }
    return devices, vectors


def test_detectors_are_the_hv_pmos_of_the_halves():
    devices, _ = detector_case()
    assert [device.name for device in stress.detectors(devices)] == ["xpa.xcore_p.xd1", "xpa.xcore_n.xd1"]
    assert stress.tag(devices[1]) == "core_n_xd1"
    with pytest.raises(raw.RawError):
        stress.detectors(devices[2:])


def test_well_current_mean_and_forward_peak():
    devices, vectors = detector_case()
    found = stress.detectors(devices)
    currents = stress.well_currents(found, vectors, 0, 20 * PERIOD)
    # 2 mA for a tenth of each cycle; the reverse current is no peak
    assert currents["xpa.xcore_p.xd1"][0] == pytest.approx(200, rel=0.02)
    assert currents["xpa.xcore_p.xd1"][1] == pytest.approx(2000)
    assert currents["xpa.xcore_n.xd1"][0] == pytest.approx(100 - 2500, rel=0.02)
    assert currents["xpa.xcore_n.xd1"][1] == pytest.approx(1000)
    del vectors["@n.xpa.xcore_n.xd1.nsg13_hv_pmos[ibe]"]
    with pytest.raises(raw.RawError):
        stress.well_currents(found, vectors, 0, 20 * PERIOD)


def test_detector_report_of_a_forward_start():
    devices, _ = detector_case()
    time = sampled(60e-9, points_per_cycle=200)
    phase = (time * F0) % 1.0
    vectors = {"time": time}
    for side, peak in (("p", 2e-3), ("n", 1e-3)):
        # the source on the drain sits 0.8 V over the well in the first 5 ns, 0.3 V later
        vectors[f"d_{side}"] = np.where(time < 5e-9, 3.8, 3.3)
        vectors[f"xpa.xcore_{side}.mid"] = 3.0 * np.ones_like(time)
        vectors[f"@n.xpa.xcore_{side}.xd1.nsg13_hv_pmos[ibe]"] = np.where(phase < 0.1, peak, 0.0)
    maxima = stress.pair_maxima(devices[:2], vectors)
    figures = figures_of(stress.detector_report(devices, maxima, vectors, 50e-9))
    assert figures["det_junction_forward_max_v"] == pytest.approx(0.8)
    assert figures["det_junction_forward_steady_v"] == pytest.approx(0.3)
    assert figures["well_peak_core_p_xd1_ua"] == pytest.approx(2000)
    assert figures["well_mean_core_n_xd1_ua"] == pytest.approx(100, rel=0.05)


def test_bulk_current_is_positive_forward_in_both_polarities(kit_wells):
    devices = {device.name: device for device in
               netlist.devices_of([(CASES / "well_current.sp").read_text()])}
    vectors = raw.read(kit_wells / "well_current.raw")
    pmos = raw.need(vectors, netlist.bulk_current(devices["xtop.xpfwd"]))[0]
    nmos = raw.need(vectors, netlist.bulk_current(devices["xtop.xnfwd"]))[0]
    reverse = raw.need(vectors, netlist.bulk_current(devices["xtop.xnrev"]))[0]
    # 0.8 V forward on each junction; the sources in the bulk leads measure the same current
    assert pmos == pytest.approx(raw.need(vectors, "i(v.xtop.vpwell)")[0], rel=1e-3)
    assert nmos == pytest.approx(raw.need(vectors, "i(v.xtop.vnbulk)")[0], rel=1e-3)
    assert pmos > 1e-6 and nmos > 1e-6
    assert abs(reverse) < 1e-9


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


def test_drain_imbalance_in_both_orders():
    time = sampled(60 * PERIOD, points_per_cycle=100)
    carrier = np.cos(2 * np.pi * F0 * time)
    larger, smaller = 3.0 * carrier, -1.5 * carrier
    assert sat.imbalance_db(time, larger, smaller, 10 * PERIOD, 59 * PERIOD) == pytest.approx(6.02, abs=0.01)
    assert sat.imbalance_db(time, smaller, larger, 10 * PERIOD, 59 * PERIOD) == pytest.approx(-6.02, abs=0.01)


def test_gate_skew_sign_and_size():
    time = sampled(60 * PERIOD, points_per_cycle=100)
    phase = 2 * np.pi * F0 * time
    early = 0.6 + 0.6 * np.cos(phase + np.radians(4.0))
    opposite = 0.6 - 0.6 * np.cos(phase)
    assert sat.skew_deg(time, early, opposite, 10 * PERIOD, 59 * PERIOD) == pytest.approx(4.0, abs=0.01)
    assert sat.skew_deg(time, opposite, early, 10 * PERIOD, 59 * PERIOD) == pytest.approx(-4.0, abs=0.01)


def test_gate_skew_needs_both_fundamentals():
    time = sampled(60 * PERIOD, points_per_cycle=100)
    edge = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(signal.MeasureError):
        sat.skew_deg(time, edge, 0.6 + 0 * time, 10 * PERIOD, 59 * PERIOD)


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


# ============================================================================
# Driven states with the g3 loop broken
# ============================================================================

def staircase(levels, currents, hold=35e-9, ramp=2e-9, points_per_cycle=64):
    """A forcing staircase with a constant network current on each step."""
    time = sampled(len(levels) * (hold + ramp), points_per_cycle=points_per_cycle)
    level = np.full_like(time, levels[-1])
    current = np.full_like(time, currents[-1])
    for index in range(len(levels) - 1, -1, -1):
        start = index * (hold + ramp)
        inside = time < start + hold
        level[inside] = levels[index]
        current[inside] = currents[index]
    return {"time": time, "fp": level, "i(vfp)": current, "xcp.pk": level + 0.5}


def test_states_one_crossing_known_level():
    vectors = staircase([1.0, 2.0, 3.0, 4.0], [30e-6, 10e-6, -10e-6, -30e-6])
    found = states.points(vectors)
    assert [round(entry["level"], 6) for entry in found] == [1.0, 2.0, 3.0, 4.0]
    assert found[1]["current"] == pytest.approx(10e-6)
    assert states.crossings(found) == [pytest.approx(2.5)]


def test_states_three_crossings_in_either_order():
    points = [{"level": level, "current": current, "pk": 0.0}
              for level, current in zip([1.0, 2.0, 3.0, 4.0, 5.0], [20e-6, -10e-6, 5e-6, 10e-6, -20e-6])]
    forward = states.crossings(points)
    backward = states.crossings(list(reversed(points)))
    assert forward == backward
    assert forward == [pytest.approx(1 + 2 / 3), pytest.approx(2 + 2 / 3), pytest.approx(4 + 1 / 3)]


def test_states_no_crossing_and_a_sign_flip():
    points = [{"level": level, "current": 5e-6 * level, "pk": 0.0} for level in (1.0, 2.0, 3.0)]
    assert states.crossings(points) == []
    flipped = [dict(entry, current=-entry["current"] + 12e-6) for entry in points]
    assert states.crossings(flipped) == [pytest.approx(2.4)]


def test_states_reject_too_few_or_repeated_levels():
    with pytest.raises(signal.MeasureError):
        states.crossings([{"level": 1.0, "current": 1e-6, "pk": 0.0}] * 2)
    with pytest.raises(signal.MeasureError):
        states.crossings([{"level": 1.0, "current": 1e-6, "pk": 0.0}] * 3)


def test_states_short_step_and_missing_vector_fail():
    vectors = staircase([1.0, 2.0, 3.0], [1e-6, 0.5e-6, -1e-6], hold=9e-9)
    with pytest.raises(signal.MeasureError):
        states.crossings(states.points(vectors))
    vectors = staircase([1.0, 2.0, 3.0], [1e-6, 0.5e-6, -1e-6])
    del vectors["i(vfp)"]
    with pytest.raises(raw.RawError):
        states.points(vectors)


# ============================================================================
# Device lines
# ============================================================================

CORE = """
.subckt other a b gnd
xm2  a  b  gnd  gnd  sg13_hv_nmos  w=1u  l=0.45u
.ends other
.subckt core g1 g2 d gnd
xm1  na  g1  gnd  gnd  sg13_lv_nmos  w=10u  l=0.13u  ng=2  m=100   ; reason
xm2  d   g2  na
+    gnd  sg13_hv_nmos  w = 20u  l=0.45u  ng=4  m=100
xcg  g2  gnd  cap_cmim  w=30u  l=30u
.ends core
"""


def test_device_lines_keep_the_cell_sizes():
    lines = devices.device_lines(CORE, "core", ["xm2", "xm1"])
    assert lines == [
        ("xm2", "sg13_hv_nmos", ["w=20u", "l=0.45u", "ng=4", "m=100"]),
        ("xm1", "sg13_lv_nmos", ["w=10u", "l=0.13u", "ng=2", "m=100"]),
    ]
    text = "\n".join(devices.wrapped("core", lines))
    assert ".subckt core_xm2 d g s b\nxm2 d g s b sg13_hv_nmos w=20u l=0.45u ng=4 m=100\n.ends core_xm2" in text


def test_device_lines_missing_device_fails():
    with pytest.raises(netlist.NetlistError):
        devices.device_lines(CORE, "core", ["xm3"])


def test_device_lines_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        devices.device_lines(CORE, "nocell", ["xm1"])


def test_device_lines_refuse_a_non_mos_line():
    with pytest.raises(netlist.NetlistError):
        devices.device_lines(CORE, "core", ["xcg"])


def test_device_lines_refuse_a_garbled_line():
    garbled = CORE.replace("xm1  na  g1  gnd  gnd  sg13_lv_nmos", "xm1  na  g1  gnd  sg13_lv_nmos")
    with pytest.raises(netlist.NetlistError):
        devices.device_lines(garbled, "core", ["xm1"])


# ============================================================================
# Trim steps
# ============================================================================

def trim_case(g3_levels=(2.6, 3.0, 3.35), codes=(0, 8, 15), hold=40e-9):
    """A run that holds each code in turn, with g3 constant on each step."""
    time = sampled(len(codes) * hold, points_per_cycle=64)
    vectors = {"time": time, "vdd": np.full_like(time, 1.2), "rfout": np.cos(2 * np.pi * F0 * time)}
    g3 = np.zeros_like(time)
    pins = {name: np.zeros_like(time) for name in trim.BITS}
    for index, (code, level) in enumerate(zip(codes, g3_levels)):
        inside = time >= index * hold
        g3[inside] = level
        for bit, name in enumerate(trim.BITS):
            pins[name][inside] = 1.2 * ((code >> (3 - bit)) & 1)
    vectors.update(pins)
    vectors["xpa.xcore_p.g3"] = g3
    vectors["xpa.xcore_p.pk"] = g3 + 0.7
    vectors["xpa.t_p"] = g3 - 1.2
    for side in ("p", "n"):
        vectors[f"xpa.nb_{side}"] = g3 - 0.6
        vectors[f"xpa.d_{side}"] = np.full_like(time, 6.0)
        vectors[f"xpa.xcore_{side}.na"] = np.full_like(time, 0.5)
        vectors[f"xpa.xcore_{side}.g3"] = g3
    vectors["xpa.g2"] = np.full_like(time, 1.7)
    devices = []
    for side in ("p", "n"):
        devices.append(netlist.Device(f"xpa.xcore_{side}.xm2", "hv", "n", f"xpa.nb_{side}", "xpa.g2", f"xpa.xcore_{side}.na", "0"))
        devices.append(netlist.Device(f"xpa.xcore_{side}.xm3", "hv", "n", f"xpa.d_{side}", f"xpa.xcore_{side}.g3", f"xpa.nb_{side}", "0"))
    return vectors, devices


def test_trim_code_from_pins():
    assert trim.code_of([1.2, 0.0, 0.0, 0.0], 1.2) == 8
    assert trim.code_of([0.0, 1.2, 1.1, 1.2], 1.2) == 7
    assert trim.code_of([0.0, 0.0, 0.0, 0.3], 1.2) == 0


def test_trim_figures_known_moves():
    vectors, devices = trim_case()
    figures = trim.trim_figures([vectors], devices)
    assert figures["g3_code0_v"] == pytest.approx(2.6)
    assert figures["trim_down_v"] == pytest.approx(0.4)
    assert figures["trim_up_v"] == pytest.approx(0.35)
    # M3: 6.0 - (g3 - 0.6); M2: g3 - 0.6 - 0.5
    assert figures["m3_code8_v"] == pytest.approx(3.6)
    assert figures["m2_code15_v"] == pytest.approx(2.25)
    assert figures["pout_code8_dbm"] == pytest.approx(10 * math.log10(1 / 100 / 1e-3), abs=0.01)


def test_trim_sign_of_a_falling_trim():
    vectors, devices = trim_case(g3_levels=(3.35, 3.0, 2.6))
    figures = trim.trim_figures([vectors], devices)
    assert figures["trim_down_v"] == pytest.approx(-0.35)
    assert figures["trim_up_v"] == pytest.approx(-0.4)


def test_trim_missing_code_or_repeated_code_fails():
    vectors, devices = trim_case(codes=(0, 8, 9))
    with pytest.raises(signal.MeasureError):
        trim.trim_figures([vectors], devices)
    vectors, devices = trim_case(codes=(0, 8, 0, 15), g3_levels=(1, 2, 3, 4))
    with pytest.raises(signal.MeasureError):
        trim.trim_figures([vectors], devices)
    with pytest.raises(signal.MeasureError):
        trim.trim_figures([], devices)


def test_trim_codes_from_separate_runs():
    runs = []
    for code, level in ((15, 3.3), (0, 2.5), (8, 2.9)):
        vectors, devices = trim_case(g3_levels=(level,), codes=(code,), hold=30e-9)
        runs.append(vectors)
    figures = trim.trim_figures(runs, devices)
    assert figures["trim_down_v"] == pytest.approx(0.4)
    assert figures["trim_up_v"] == pytest.approx(0.4)
    with pytest.raises(signal.MeasureError):
        trim.trim_figures(runs + [runs[0]], devices)


def test_drain_imbalance_in_both_orders():
    time = sampled(20 * PERIOD)
    first = 3.0 + 2.2 * np.cos(2 * np.pi * F0 * time) + 0.4 * np.cos(6 * np.pi * F0 * time)
    second = 3.0 - 2.0 * np.cos(2 * np.pi * F0 * time)
    expected = 20 * math.log10(2.2 / 2.0)
    assert sat.imbalance_db(time, first, second, 0, 20 * PERIOD) == pytest.approx(expected, abs=1e-3)
    assert sat.imbalance_db(time, second, first, 0, 20 * PERIOD) == pytest.approx(-expected, abs=1e-3)
    with pytest.raises(signal.MeasureError):
        sat.imbalance_db(time, first, np.full_like(time, 3.0), 0, 20 * PERIOD)
