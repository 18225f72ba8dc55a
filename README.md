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
Every block is transistor level. Only the coils are ideal inductors, each in
series with a loss network (cells/pa_coil_loss.spice) that holds its Q near 15
from 2.45 to 7.35 GHz.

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
specification built so far was met on the schematic at every corner in that
run. The stress bench has since been made to stop its drive, which lifts M2
over the sg13_hv limit at ff_cold (section 3.2). The PAE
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
| gate_z | 1 | 2.0 s |

The stress bench has since been shortened to 150 ns of drive and 10 ns after
the stop, from 250 ns of drive. Its deck at tt, run with ngspice directly
and side by side with the 250 ns deck on this machine, took 244 s where the
older deck took 372 s. The stress time in the table above is therefore
expected to fall to about 120 s, which was not measured under the table's
conditions.

The whole run of .ci/run on a clean clone of commit 37a1ccf took 1162 s
(19.4 minutes) on 8 cores, of which `signoff run` took 1158 s and the unit
tests under a second. The sign-off run used about 155 CPU minutes, so a
machine with 2 cores is expected to need about 80 minutes.

### 3.2 Coil loss model

The tables above were made with coils whose fixed series resistor gave a Q of
15 at f0, 30 at 2f0 and 45 at 3f0. Every coil now has the loss network of
pa_coil_loss, with a Q of 15.0 at f0, 2f0 and 3f0 (outnet bench), a DC
resistance of 0.55 times its resistance at f0, and 60 fF of estimated winding
capacitance in the transformer. The balun was retuned for the same load at f0.
With the lossier coils the differential load at 3f0 fell from 217 to 116 ohm
at tt, and raising it again costs loss at f0 (155 ohm cost 0.1 dB). The
common-mode load at 2f0 was brought back to 12 ohm, because at 16 ohm the
sg13_hv pairs at ff_cold reached 3.68 V (stress bench). The figures after the change were printed by `signoff sim` on
the schematic, one bench and corner at a time, and the other benches and
corners were not rerun. The figures before it come from the tables above,
except the driver figures, which come from the driver bench run with the
former match.

| Figure | Before | After |
|---|---|---|
| Output power at tt, dBm (sat) | 20.71 | 20.87 |
| Output power at ss_hot, dBm (sat) | 18.14 | 18.18 |
| Drain efficiency at 2.7 V, tt, % (sat) | 31.4 | 32.1 |
| Drain efficiency at 2.7 V, ss_hot, % (sat) | 28.7 | 28.9 |
| Drain peak at tt, V (sat) | 6.15 | 6.22 |
| Drain peak at ss_hot, V (sat) | 4.84 | 4.87 |
| sg13_hv pair at 3.3 V, ff_cold, V (stress) | 3.533 | 3.519 |
| Input return loss at tt, dB (driver) | 22.78 | 22.78 |
| First-gate amplitude at tt, V (driver) | 0.427 | 0.427 |
| Balun loss at f0, tt, dB (outnet) | 0.97 | 0.97 |
| Balun loss at f0, ss_cold and ss_hot, dB (outnet) | 1.00 | 1.02 |
| Balun loss at f0, ff_cold and ff_hot, dB (outnet) | 0.94 | 0.94 |

The gain in output power at tt is about what the lower DC resistance of the
coils that carry the battery current gives, 50 mV less drop or 0.15 dB. The
balun loss row is now 1.1 dB, which leaves about 0.1 dB of the output-power
margin at ss_hot.

### 3.3 Stress through the burst stop

The stress bench drives the amplifier at 3.3 V and rated drive plus 3 dB for
150 ns from the undriven operating point, then takes the drive away within
1 ns, starting a quarter period after a zero crossing of the source, and
runs for 10 ns more. Its figures at every corner are listed in the following
table. They come from the schematic, printed by `signoff sim signoff/pa.toml
stress` at each corner on commit 1dd9828, and the stress rows of the first
table predate the stop. The start covers the drive up to the last 20 ns
before the stop, and the steady state those 20 ns.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sg13_hv pair, V (stress_hv, 3.6 max) | 3.337 | 3.360 | 3.252 | **3.718** | 3.528 |
| sg13_hv pair in the start, V | 3.305 | 3.360 | 3.150 | 3.525 | 3.495 |
| sg13_hv pair in the steady state, V | 3.093 | 3.237 | 2.990 | 3.528 | 3.499 |
| sg13_hv pair after the stop, V | 3.337 | 3.323 | 3.043 | **3.718** | 3.528 |
| sg13_lv pair, V (stress_lv, 1.32 max) | 1.244 | 1.249 | 1.240 | 1.304 | 1.295 |
| Junction forward voltage, V (junction_forward, 0.5 max) | **0.757** | **0.810** | **0.718** | **0.788** | **0.693** |
| Detector junction forward voltage in the steady state, V | 0.492 | 0.576 | 0.468 | 0.490 | 0.393 |
| Detector well current, steady-state mean, uA | 0.0009 | 0.00002 | 0.13 | 0.0000005 | 0.016 |
| Detector well current, peak, uA | 449 | 50 | 4960 | 15 | 2471 |
| Drain to substrate, V | 6.97 | 7.29 | 6.72 | 7.54 | 7.17 |
| Detector well to substrate, V | 6.48 | 6.71 | 6.25 | 6.99 | 6.73 |
| M3 gate to substrate, V | 5.27 | 5.38 | 5.05 | 5.69 | 5.56 |

When the drive stops, the tank current lifts the nb of the half that was
driven last while its M3 is already off, as in failure note 4.3. At ff_cold
this takes M2 to 3.72 V, over the 3.6 V limit, and the row stands in
signoff/pending. The largest junction forward voltage of every corner is on
a detector device in the first cycles of the drive, while pk climbs from its
idle level, and the project's junction_forward row stands in signoff/pending
as well. The steady-state detector figure was computed afterwards from the
same raw files, by the measurement that the bench now prints as
det_junction_forward_steady_v. The kit's ratings that these
figures are compared with are given in doc/ratings.rst.

The kick depends on the phase at which the drive stops. A sweep at ff_cold
with shorter drives gave the largest pair after the stop listed in the
following table (stress bench, schematic, `--at tstop=...`), and the bench
stops at the worst of them.

| Stop after a zero crossing, periods | 0 | 1/8 | 1/4 | 3/8 | 1/2 | 3/4 |
|---|---|---|---|---|---|---|
| After 50 ns of drive, V | 3.544 | 3.649 | 3.672 | 3.654 | | |
| After 100 ns of drive, V | 3.578 | | 3.706 | | 3.577 | 3.706 |

### 3.4 Crossings of the ranges

The locked corners pair slow devices with the low supplies and the wcs
passives, and fast devices with the high supplies and the bcs passives. The
block benches (driver, core, outnet, stab, bias_dc, gate_z and states) were
also run once at the twelve other combinations of process, temperature,
supplies and passive corner that the specification's ranges allow. Each
crossing's name gives its process, its temperature (cold is -40 C and hot is
85 C), its supplies (low is 1.14 V and 2.7 V, high is 1.26 V and 3.3 V) and
the corner of its resistors, capacitors and HBTs. The first four cross the
supplies against the process, and the other eight cross the passives against
the transistors. vdd and vbat were moved together, and res, cap and hbt always
took the same corner. The amplifier benches (sat, stress, startup, quiet and
trim) were not run at the crossings.

The figures come from the schematic, with the core bench's ideal drive and
stand-in bias. They were printed by `make crossings` on commit a3d22ba on
2026-12-21, which ran `signoff sim crossings/crossings.toml` on the seven
benches once for each crossing, three crossings at a time on one core each.
The run took 38.4 minutes (97 CPU minutes) while other simulations shared the
machine. The table below was printed from that run's files by the table
script of the commit that records it, which differs from the one in a3d22ba
only in keeping four significant digits.

The rows of the sign-off configuration that hold at every corner and take
their figure from these benches are listed in the following table with their
limits. A figure in bold is one that signoff did not find met.

| Row | Limit | Unit | ss_cold_high_wcs | ss_hot_high_wcs | ff_cold_low_bcs | ff_hot_low_bcs | ss_cold_low_bcs | ss_hot_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs | ff_cold_low_wcs | ff_hot_low_wcs | ff_cold_high_wcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| core_power | at least 18 | dBm | 23.13 | 22.27 | 20.79 | 19.98 | 19.49 | 18.42 | 22.47 | 21.65 | 21.41 | 20.50 | 23.55 | 22.88 |
| core_na | at most 1.32 | V | 1.154 | 1.151 | 0.9530 | 0.9552 | 0.8500 | 0.8535 | 1.149 | 1.148 | 0.9585 | 0.9561 | 1.266 | 1.259 |
| balun_loss | at most 1.1 | dB | 1.015 | 1.015 | 0.9308 | 0.9309 | 0.9308 | 0.9309 | 0.9308 | 0.9309 | 1.015 | 1.015 | 1.015 | 1.015 |
| stability_g3 | at least 0 | ohm | 0.5935 | 0.6222 | 0.7103 | 0.7569 | 0.7330 | 0.7423 | 0.6951 | 0.7384 | 0.6079 | 0.6355 | 0.5839 | 0.6288 |
| stability_nb | at least 0 | ohm | 0.7281 | 0.9049 | 0.7176 | 0.9360 | 0.8621 | 1.067 | 0.7242 | 0.9064 | 0.7168 | 0.9324 | 0.6391 | 0.8231 |
| gate_impedance | at most 1 | ohm | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4058 | 0.4065 | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4046 | 0.4050 |
| bias_current | at least 370, at most 620 | uA | 469.2 | 474.0 | 525.5 | 530.2 | 488.0 | 492.8 | 563.0 | 563.6 | 437.7 | 446.8 | 498.0 | 505.9 |
| driver_duty | at least 45, at most 55 | % | 52.67 | 53.80 | 51.93 | 52.05 | **42.61** | 50.79 | 51.45 | 52.81 | 52.45 | 52.64 | 51.94 | 51.80 |
| driver_first_gate | at most 1.32 | V | 1.300 | 1.302 | 1.186 | 1.187 | 1.215 | 1.202 | 1.289 | 1.281 | 1.224 | 1.226 | 1.286 | 1.292 |
| bias_states | at least 1, at most 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Every row is met at every crossing except the duty of g1 at ss_cold_low_bcs,
42.6% against the 45 to 55% limit, which stands in signoff/pending. That
crossing differs from the locked ss_cold corner only in its passives, and the
driver bench at ss_cold on the same commit gave 48.9%. The first gate's rppd
termination falls from 110 to 94 ohm from wcs to bcs, so the first-gate
amplitude at rated drive falls from 0.442 to 0.412 V, and with slow devices
at -40 C and 1.14 V the duty falls steeply with that amplitude. Two further
driver runs with the source scaled (`signoff sim` with `--at drive=...`,
schematic, outside `make crossings`) show this. The crossing with its
amplitude raised to 0.442 V gave 47.4%, and ss_cold with its amplitude
lowered to 0.412 V gave 45.1%. The remaining 1.5 points are likely the
bias, which sits 50 mV under the first inverter's threshold at bcs against
45 mV at wcs. The driver has not been changed. A fix must hold the first-gate
amplitude over the resistor corners, and it has little room above, because
the first inverter already reaches 1.302 V at rated drive plus 3 dB at
ss_hot_high_wcs against the 1.32 V limit.

The thinnest margins of the other rows are the core bench's 18.42 dBm at
ss_hot_low_bcs and that first-inverter figure at ss_hot_high_wcs.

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
benches save, benches/pa_core_devices.inc, the stack devices that the
gate_z bench measures, and benches/pa_wells.inc, the list of well currents
that the stress bench saves, after a change to the cells.

`make crossings` runs the block benches at the crossings of the ranges
(section 3.4), which CI does not run, and writes their table to
build/crossings.md. It takes about 40 minutes on three cores and fails while
any row is not met at any crossing.

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11
or later with numpy, scipy and pytest, and `signoff`, the sign-off command installed on
this machine. The verdict of `signoff run` is its last line, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block, and the top level pa.spice with its estimated wire loads |
| benches/ | ngspice decks of the amplifier (sat, stress, startup, quiet) and of the blocks (driver, core, outnet, stab, gate_z, bias_dc) |
| measure/ | post scripts that compute the bench figures from the raw files |
| signoff/ | the locked limits, the configuration pa.toml and the pending list |
| crossings/ | the configuration of the crossings of the ranges and the script of their table |
| doc/ | the design review table, the failure notes and the kit's device ratings |

| layout/ | the layout script of pa_core and the script that plots it |
| signoff/ | the locked limits, the configurations pa.toml and pa_core.toml, and the pending list |
| doc/ | the design review table, the failure notes and the picture of the core's layout |
| tests/ | unit tests of the measurements and their cases |
