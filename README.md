# algstack

algstack is a 2.45 GHz differential power amplifier for the transmitter of a
low-power radio on IHP SG13G2. Its specification asks for 18 dBm or more
into 50 ohm straight from a 2.7 to 3.3 V battery, with no DC-DC converter,
over -40 to 85 C. Each half is a stack of three NMOS devices switched by an inverter
chain on the 1.2 V core rail. The bottom device (M1) is sg13_lv, the two
above it (M2, M3) are sg13_hv. M2's gate sits on a divider from the battery.
M3's gate follows the drain through a sized MIM, and its DC level comes from a
peak detector on the drain plus a trimmed bias current, so M2 and M3 share a
drain swing of about twice the battery voltage. A transformer balun with
harmonic traps combines the halves into the 50 ohm port.

The circuit is hand-written SPICE for ngspice 45 and the kit's device models.
Every block is transistor level. Only the coils are ideal inductors, each with
a series resistor for a Q of 15 at 2.45 GHz.

## 1 Block diagram

One half of the signal path is shown below. The other half is its mirror
image, and the two meet at the tank, the balun and the shared bias.

```
 rfin_p -> pa_input_match -> pa_driver --g1--> pa_core (M1, M2, M3, peak detector)
           (50 to ~90 ohm)    (replica-biased,        |  d            |  nb
                               4 inversions)          v               v
                                                   pa_balun ------> rfout (50 ohm)
                                                      ^ vbat       pa_tank (nb_p to nb_n)
           pa_bias: trimmed Id to t_p and t_n, g2 = 0.55 vbat to both halves
```

## 2 Ports

The top level `pa` (cells/pa.spice) has the ports listed in the following
table. The trim bus is written trim3 to trim0 in SPICE.

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | RF inputs, 50 ohm each, driven in antiphase, rated drive 0 dBm each |
| rfout | output | RF output, 50 ohm, single-ended, DC blocked |
| vbat | supply | battery, 2.7 to 3.3 V |
| vdd | supply | core rail, 1.14 to 1.26 V |
| gnd | supply | ground and substrate |
| en | input | 1 enables the driver and the bias |
| trim3 to trim0 | input | binary code of the peak-detector bias current, Id = (8 + code) x 2 uA, default 8 |

## 3 Results

All figures in this section but 3.2 come from the schematic: every block at
transistor level with estimated wire loads, no layout. They were printed by
`signoff run signoff/pa.toml` in the run of .ci/run on a clean clone of
commit 37a1ccf on 2026-12-20, each bench at each corner of the following
table.

| Corner | Process | Temperature | vdd | vbat |
|---|---|---|---|---|
| tt | typical | 27 C | 1.20 V | 3.0 V |
| ss_cold | slow, wcs passives | -40 C | 1.14 V | 2.7 V |
| ss_hot | slow, wcs passives | 85 C | 1.14 V | 2.7 V |
| ff_cold | fast, bcs passives | -40 C | 1.26 V | 3.3 V |
| ff_hot | fast, bcs passives | 85 C | 1.26 V | 3.3 V |

The rows of the specification are listed in the following table. Output
power, gain and return loss are taken at rated drive (0 dBm available at each
input) and at each corner's own supplies. The rows marked 2.7 V and 3.3 V force
vbat to that value at every corner. The stress rows use rated drive plus 3 dB.
The trim code is 8 throughout.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm (sat) | 18 min | 20.71 | 19.26 | 18.14 | 22.13 | 21.57 |
| Output power at 2.7 V, dBm (sat) | 18 min | 19.50 | 19.26 | 18.14 | 20.13 | 19.40 |
| Drain efficiency at 2.7 V, % (sat) | 25 min | 31.4 | 37.0 | 28.7 | 33.5 | 30.1 |
| Power gain, dB (sat) | 12 min | 17.70 | 16.25 | 15.13 | 19.12 | 18.56 |
| Input return loss, dB (sat) | 10 min | 22.77 | 22.15 | 22.21 | 21.94 | 22.06 |
| DC power, both rails, mW (sat) | 600 max | 398 | | | | |
| PAE, % (sat, stretch) | 35 min | 29.1 | | | | |
| sg13_lv pair at 3.3 V, V (stress) | 1.32 max | 1.244 | 1.249 | 1.240 | 1.304 | 1.295 |
| sg13_hv pair at 3.3 V, V (stress) | 3.6 max | 3.305 | 3.360 | 3.252 | 3.533 | 3.504 |
| Settling after the burst starts, ns (startup) | 100 max | 8.6 | 76.7 | 51.0 | 2.0 | 2.0 |
| sg13_lv pair in ramp and burst, V (startup) | 1.32 max | 1.236 | 1.304 | 1.268 | 1.298 | 1.290 |
| sg13_hv pair in ramp and burst, V (startup) | 3.6 max | 2.815 | 2.754 | 2.508 | 3.520 | 3.384 |
| Output power undriven, nW (quiet) | 100 max | 1.5e-13 | 6.6e-20 | 1.4e-16 | 1.3e-11 | 1.9e-12 |

Five mismatch samples at tt gave 20.67 to 20.72 dBm. Every row of the
specification built so far is met on the schematic at every corner. The PAE
stretch row is missed, and the model row is not measured because the model
is not built. Note that the margins at ss_hot (0.14 dB of output power) and
at ff_cold (0.07 V of sg13_hv stress) are thin.

The further figures of the same run are listed in the following table. The
output power at the end of the startup burst shows a second, lower bias
state at ss_hot: 17.62 dBm, below the 18 dBm limit, where the sat bench,
whose drive starts from the idle point, gives 18.14 dBm. That case and the
core bench's 16.44 dBm at ss_hot stand in signoff/pending with the other open
items.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Output power at the end of the startup burst, dBm (startup) | 20.61 | 18.93 | **17.62** | 22.08 | 21.51 |
| Duty of g1, % (sat) | 54.1 | 50.4 | 54.5 | 52.4 | 52.0 |
| Drain peak, V (sat) | 6.15 | 5.16 | 4.84 | 7.11 | 6.85 |
| Drain peak at 3.3 V, V (stress) | 6.97 | 7.29 | 6.72 | 7.19 | 6.92 |
| Largest non-harmonic spur, dBc (sat) | -99.8 | -94.6 | -92.3 | -99.2 | -98.9 |
| Driver power on vdd, mW (sat) | 22.2 | 17.8 | 17.8 | 26.8 | 27.0 |
| g3 / pk mean, V (sat) | 3.11 / 3.71 | 2.59 / 3.08 | 2.60 / 3.09 | 3.52 / 4.20 | 3.55 / 4.24 |
| Idle current with en = 1, mA (quiet) | 1.07 | 0.48 | 0.69 | 1.62 | 2.10 |
| na at idle, 3.3 V, V (stress) | 1.04 | 0.95 | 1.02 | 1.07 | 1.13 |
| Bias current at code 8, uA (bias_dc) | 32.1 | 26.3 | 26.8 | 38.7 | 38.8 |
| Balun loss at f0, dB (outnet) | 0.97 | 1.00 | 1.00 | 0.94 | 0.94 |

The sat bench at tt delivered 20.71 dBm from 398 mW, so the amplifier meets
its main function there with 2.7 dB of margin. The trim linearity test at tt
departs from a straight line by 0.002 steps.

### 3.1 Run times

The run time of each bench at tt was measured with `signoff sim
signoff/pa.toml BENCH --corner tt`, one bench at a time, on this machine's
8 cores while at most two other ngspice runs were active. The times are
listed in the following table. They were measured with the 6.5 nH tank that
preceded the present 12 nH one.

| Bench | Runs at tt | Wall time |
|---|---|---|
| sat | 7 in parallel (tt, tt at 2.7 V, five mismatch samples) | 218 s |
| stress | 1 (3.3 V) | 181 s |
| startup | 1 (burst run and reference run) | 488 s |
| quiet | 1 | 51 s |
| driver | 1 | 17 s |
| core | 1 | 16 s |
| bias_dc | 1 | 1.7 s |
| outnet | 1 | 1.1 s |
| stab | 1 | 1.1 s |

The whole run of .ci/run on a clean clone of commit 37a1ccf took 1162 s
(19.4 minutes) on 8 cores, of which `signoff run` took 1158 s and the unit
tests under a second. The sign-off run used about 155 CPU minutes, so a
machine with 2 cores is expected to need about 80 minutes.

### 3.2 Drawn core

One half of the stack, its gate networks and the peak detector are drawn by
layout/pa_core.py (`make layout`), which takes every device size from
cells/pa_core.spice. The M2 and M3 rows are interleaved ABBA, as are the
rows of the two detector devices, each row in its own n-well. The cell
measures 296.3 um by 210.5 um (0.0624 mm2 against the 0.1 mm2 budget) and is
shown in doc/pa_core_layout.png. It has no error in the kit's KLayout DRC
deck and matches the schematic in LVS (`signoff run signoff/pa_core.toml`,
SIGNOFF PASS).

Magic extracts 1976 devices, one per gate finger (200 sg13_lv_nmos, 800
sg13_hv_nmos, 960 sg13_hv_pmos, 12 MIMs and 4 rppd), and 2949 fF of wiring
capacitance in 48 capacitors. `python3 -m measure.merge` merges identical
fingers into 15 instances with m and keeps every capacitance, and both
configurations simulate that netlist. The checks of `signoff run
signoff/pa_core.toml` took the wall times listed in the following table, on
8 cores shared with other runs (load about 8).

| Check | Wall time |
|---|---|
| drc (three KLayout decks, one thread each) | 68 s |
| lvs | 18 s |
| pex | 15 s |
| spec (core bench at five corners) | 76 s |
| faults (missing via, LVS) | 17 s |
| whole run | 94 s |

The core bench at 2.7 V (row core_psat) gave the output power listed in the
following table, on the extracted core and on the schematic. At ss_hot the
extracted core settles in the higher of the two bias states of failure note
2.10, 0.03 dB above the limit, where the schematic settles in the lower one.
One run at tt took 47 s on the extracted core (load about 10) and 29 s on
the schematic (load about 5), and at ss_hot 45 s and 27 s.

| Output power, dBm (core, 2.7 V) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Extracted core | 19.66 | 20.00 | 18.03 | 20.28 | 19.54 |
| Schematic | 19.45 | 19.98 | 16.44 | 20.23 | 19.42 |

At both cold corners the core bench's operating point converges only
through ngspice's transient fallback, on the schematic as on the extracted
core.

signoff/pa.toml gives pa_core its layout and merged netlist, so the rows
psat, drain_efficiency, stress_lv and stress_hv judge the extracted core.
The sat bench at tt on the extracted core gave 20.73 dBm (20.71 dBm on the
schematic), 19.53 dBm at 2.7 V (19.50 dBm) and 30.1% drain efficiency at
2.7 V (31.4%). Its seven runs took 1108 s on 8 cores under a load of 10 to
23. At ss_hot the sat bench gave 18.16 dBm (18.14 dBm) and 27.9% (28.7%),
its seven runs in 1149 s under a load of 7 to 19, and the startup bench
gave 17.56 dBm at the end of the burst (17.62 dBm), so the row
burst_end_power stays pending. The stress bench at ff_cold gave 3.597 V
across an sg13_hv pair (3.533 V on the schematic, failure note 5.4). None of
the estimated wire loads in cells/pa.spice lies inside the drawn core,
because each stands for a route between blocks, so all of them stay.

## 4 Use

A fresh machine with the tools below runs the typical saturated-power bench
and prints its figures with

    make sat

and the whole test, the command that CI runs, with

    make test

`make test` runs `signoff run` on every configuration in signoff/ and then the
unit tests of the measurements (`make unit`). `make bench BENCH=stress
CORNER=ff_cold` runs one bench at one corner, and `make nodes` regenerates
benches/pa_nodes.inc, the list of MOS nodes that the stress and startup
benches save, after a change to the cells.

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3
with numpy, scipy and pytest, and `signoff`, the sign-off command installed on
this machine. The verdict of `signoff run` is its last line, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block, and the top level pa.spice with its estimated wire loads |
| benches/ | ngspice decks of the amplifier (sat, stress, startup, quiet) and of the blocks (driver, core, outnet, stab, bias_dc) |
| measure/ | post scripts that compute the bench figures from the raw files |
| layout/ | the layout script of pa_core and the script that plots it |
| signoff/ | the locked limits, the configurations pa.toml and pa_core.toml, and the pending list |
| doc/ | the design review table, the failure notes and the picture of the core's layout |
| tests/ | unit tests of the measurements and their cases |
