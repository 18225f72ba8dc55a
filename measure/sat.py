# ----------------------------------------------------------------------------
# sat.py  power, gain, match and efficiency from the sat run
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, raw, signal

POWER_CYCLES = 49


def port_figures(vectors, start, stop):
    """Power, gain, match and efficiency over [start, stop]."""
    time = raw.need(vectors, "time")

    def fundamental(name):
        return signal.phasor(time, raw.need(vectors, name), bench.F0, start, stop)

    def average(values):
        return signal.mean(time, values, start, stop)

    out = fundamental("rfout")
    pout = abs(out) ** 2 / (2 * bench.R_LOAD)

    available = 0.0
    return_losses = []
    delivered = 0.0
    for side in ("p", "n"):
        emf = fundamental(f"src_{side}")
        port = fundamental(f"rfin_{side}")
        current = (emf - port) / bench.R_SOURCE
        if abs(current) == 0:
            raise signal.MeasureError(f"no input current on side {side}")
        impedance = port / current
        gamma = abs((impedance - bench.R_SOURCE) / (impedance + bench.R_SOURCE))
        return_losses.append(-20 * np.log10(max(gamma, 1e-12)))
        available += abs(emf) ** 2 / (8 * bench.R_SOURCE)
        delivered += 0.5 * np.real(port * np.conj(current))

    vbat = raw.need(vectors, "vbat")
    vdd = raw.need(vectors, "vdd")
    p_vbat = -average(vbat * raw.need(vectors, "i(vbat)"))
    p_vdd = -average(vdd * raw.need(vectors, "i(vdd)"))
    if p_vbat <= 0 or p_vdd <= 0:
        raise signal.MeasureError(f"supply power not positive: vbat {p_vbat}, vdd {p_vdd}")
    pdc = p_vbat + p_vdd

    return {
        "pout_dbm": signal.dbm(pout),
        "gain_db": signal.dbm(pout) - signal.dbm(available),
        "rl_in_db": min(return_losses),
        "pdc_mw": pdc * 1e3,
        "drain_eff_pct": 100 * pout / p_vbat,
        "pae_pct": 100 * (pout - available) / pdc,
        "pin_delivered_dbm": signal.dbm(delivered),
        "pvbat_mw": p_vbat * 1e3,
        "pvdd_mw": p_vdd * 1e3,
        "ibat_ma": 1e3 * p_vbat / average(vbat),
    }


def fundamentals(time, first, second, start, stop, what):
    """Phasors of the two halves' fundamentals; what names the node in the error."""
    upper = signal.phasor(time, first, bench.F0, start, stop)
    lower = signal.phasor(time, second, bench.F0, start, stop)
    if min(abs(upper), abs(lower)) <= 1e-6 * max(abs(upper), abs(lower)):
        raise signal.MeasureError(f"a {what} has no fundamental")
    return upper, lower


def imbalance_db(time, first, second, start, stop):
    """Fundamental amplitude of first over second, in dB."""
    upper, lower = fundamentals(time, first, second, start, stop, "drain")
    return 20 * np.log10(abs(upper) / abs(lower))


def skew_deg(time, first, second, start, stop):
    """Phase of first's fundamental against the inverse of second's, in degrees; positive leads."""
    upper, lower = fundamentals(time, first, second, start, stop, "gate")
    return float(np.degrees(np.angle(upper / -lower)))


def main():
    folder = bench.folder()
    vectors = raw.read(folder / "sat.raw")
    time = raw.need(vectors, "time")
    start, stop = signal.window(time, bench.F0, POWER_CYCLES)
    figures = port_figures(vectors, start, stop)

    vdd = signal.mean(time, raw.need(vectors, "vdd"), start, stop)
    for side in ("p", "n"):
        g1 = raw.need(vectors, f"{bench.TOP}g1_{side}")
        figures[f"g1_duty_{side}_pct"] = 100 * signal.duty(time, g1, vdd / 2, start, stop)
        drain = raw.need(vectors, f"{bench.TOP}d_{side}")
        figures[f"d_peak_{side}_v"] = float(np.max(drain[time >= start]))
        figures[f"d_mean_{side}_v"] = signal.mean(time, drain, start, stop)
        for node in ("g3", "pk", "na"):
            values = raw.need(vectors, f"{bench.TOP}xcore_{side}.{node}")
            figures[f"{node}_mean_{side}_v"] = signal.mean(time, values, start, stop)
        figures[f"t_mean_{side}_v"] = signal.mean(time, raw.need(vectors, f"{bench.TOP}t_{side}"), start, stop)
    figures["g2_mean_v"] = signal.mean(time, raw.need(vectors, f"{bench.TOP}g2"), start, stop)
    figures["drain_imbalance_db"] = imbalance_db(
        time, raw.need(vectors, f"{bench.TOP}d_p"), raw.need(vectors, f"{bench.TOP}d_n"), start, stop
    )
    figures["g1_skew_deg"] = skew_deg(
        time, raw.need(vectors, f"{bench.TOP}g1_p"), raw.need(vectors, f"{bench.TOP}g1_n"), start, stop
    )

    spur_start, spur_stop = signal.window(time, bench.F0, int(np.floor((time[-1] - time[0]) * bench.F0)))
    figures["spur_dbc"] = signal.spur_dbc(time, raw.need(vectors, "rfout"), bench.F0, spur_start, spur_stop)

    for name, value in figures.items():
        print(bench.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
