# algstack

algstack is a 2.45 GHz differential power amplifier for the transmitter of a
low-power radio on IHP SG13G2. Its specification asks for 18 dBm or more
into 50 ohm straight from a 2.7 to 3.3 V battery, with no DC-DC converter,
over -40 to 85 C. Each half is a stack of three NMOS devices switched by an
inverter chain on the 1.2 V core rail. The bottom device (M1) is sg13_lv, the
two above it (M2, M3) are sg13_hv. M2's gate sits on a divider from the
battery. M3's gate follows the drain through a sized MIM, and its DC level
comes from a peak detector on the drain, a trimmed bias current of about
0.5 mA and a leakage divider, so M2 and M3 share a drain swing of about twice
the battery voltage. A transformer balun with harmonic traps combines the
halves into the 50 ohm port.

The circuit is hand-written SPICE for ngspice 45 and the kit's device models.
Every block is transistor level. Only the coils are ideal inductors, each in
series with a loss network (cells/pa_coil_loss.spice) that holds its Q near 15
from 2.45 to 7.35 GHz. One half's stack, coupling capacitor and peak detector
(pa_core) is drawn by a klayout.db script and simulated after extraction in
both halves.

## 1 Block diagram

One half of the signal path is shown below. The other half is its mirror
image, and the two meet at the tank, the balun and the shared bias.

```
 rfin_p -> pa_input_match -> pa_driver --g1--> pa_core (M1, M2, M3, peak detector)
           (50 to ~90 ohm)    (replica-biased,        |  d            |  nb
                               4 inversions)          v               v
                                                   pa_balun ------> rfout (50 ohm)
                                                      ^ vbat       pa_tank (nb_p to nb_n)
           pa_bias: trimmed Id to t_p and t_n, g2 = 0.58 vbat to both halves
```

Inside pa_core, g3 takes at DC 0.65 of pk, 0.27 of t and 0.08 of the drain's
mean through R1 (3.1 kohm), R2 (7.5 kohm) and a 25 kohm resistor from the
drain. C1 bypasses R1 so that g3 follows pk within a few cycles of a burst,
and the low resistances let pk and g3 fall back toward their idle levels
within about 25 ns of a pause in the drive. Each detector device has its
n-well switched to the higher of its two ends.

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
| trim3 to trim0 | input | binary code of the peak-detector bias current, Id = (8 + code) x 31 uA at tt, default and datasheet code 8 |

## 3 Results

The figures of this section come from the run of .ci/run on a clean clone
of commit 3485129 with an empty HOME (the CI run below), with pa_core
extracted from its layout in both halves and every other block on the
schematic, unless a table names another run. The earlier variants of the
third cut are compared in failure notes 7.1 to 7.11, each figure with its
run. The corners are listed in the following table.

| Corner | Process | Temperature | vdd | vbat |
|---|---|---|---|---|
| tt | typical | 27 C | 1.20 V | 3.0 V |
| ss_cold | slow, wcs passives | -40 C | 1.14 V | 2.7 V |
| ss_hot | slow, wcs passives | 85 C | 1.14 V | 2.7 V |
| ff_cold | fast, bcs passives | -40 C | 1.26 V | 3.3 V |
| ff_hot | fast, bcs passives | 85 C | 1.26 V | 3.3 V |

### 3.1 Output power, efficiency, gain and match

The sat bench at rated drive (0 dBm available at each input) and code 8 gave
the figures in the following table (CI run, extracted core).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm | 18 min | 21.57 | 20.00 | 18.86 | 22.96 | 22.37 |
| Output power at 2.7 V, dBm | 18 min (18.8 project) | 20.38 | 20.00 | 18.86 | 20.99 | 20.24 |
| Drain efficiency at 2.7 V, % | 25 min | 33.4 | 38.2 | 30.1 | 35.2 | 31.5 |
| Power gain, dB | 12 min | 18.56 | 16.99 | 15.85 | 19.95 | 19.36 |
| Input return loss, dB | 10 min | 22.82 | 19.35 | 19.46 | 23.78 | 24.09 |
| DC power, both rails, mW | 600 max at tt | 449 | 279 | 272 | 593 | 567 |
| PAE, % (stretch) | 35 min at tt | 31.6 | 35.1 | 27.5 | 33.0 | 30.1 |
| Duty of g1, % | | 53.6 | 51.6 | 54.3 | 51.7 | 51.3 |
| Drain peak, V | | 6.28 | 5.21 | 4.90 | 7.03 | 6.76 |
| g3 / pk / t, V | | 3.09 / 3.53 / 2.07 | 2.51 / 2.82 / 1.73 | 2.56 / 2.87 / 1.80 | 3.47 / 3.99 / 2.30 | 3.51 / 4.04 / 2.35 |
| g2, V | | 1.73 | 1.56 | 1.56 | 1.90 | 1.90 |
| Largest non-harmonic spur, dBc | | -85.2 | -85.2 | -85.2 | -85.4 | -85.2 |

g2 now sits at its divider's share of vbat under drive, because a switched
divider of 1.7 kohm restores the charge that the first cycles take from it
(failure note 7.9). Before, g2 stayed about 25 mV low through every run,
and the output power at ss_hot and 2.7 V was 18.74 dBm. The spur floor is
numerical and follows the sat bench's 3 ps step. Five mismatch samples at tt
gave 21.55 to 21.60 dBm, a drain imbalance of -0.12 to 0.27 dB against the
project's 0.3 dB, and skews of g1 of -3.73 to 1.25 deg. The kit draws one
length offset for a whole instance, and with each driver stage's PMOS written
as one instance those offsets had skewed the halves' g1 by up to 4.5 deg and
the drains by 0.43 dB. The PMOS are written as two or three units a stage
(failure note 7.10), which leaves the imbalance within the row with 0.03 dB
to spare in sample 4. The switch pair across the first gate's termination
(failure note 5.14) lowered the input return loss at the slow corners from
about 22.2 to 19.4 dB. The PAE stretch row is missed at tt.

### 3.2 Loss budget at ss_hot

The budget below follows the battery power at ss_hot and 2.7 V to the 50 ohm
port. The battery power and the output come from the sat bench above
(extracted core) and the balun loss from the outnet bench (schematic, CI
run). The tank's share is the core bench's figure from before the third cut
(about 1 mW), which was not measured again.

| Step | Power, mW | Loss, dB |
|---|---|---|
| Battery | 255.0 | |
| Lost in the three stack devices, the coil's DC drop and the switching of na | about 157 | |
| Lost in the tank | about 1 | |
| Delivered to the drain network | about 97 | 4.2 from the battery |
| Lost in the balun and traps at f0 (outnet) | about 20 | 1.02 |
| Output at 50 ohm | 76.8 (18.86 dBm) | 5.2 from the battery |

The stack takes most of it, because at ss_hot M3's overdrive at the drain
trough and M1's on-resistance at 1.14 V limit the current (failure note
5.8). The divider that holds M3 under 3.6 V at a restarted burst costs 0.09
dB here against the 15 kohm R1 of the previous cut (failure note 7.2), and
g2 held at its DC level gains 0.09 dB (failure note 7.9).

### 3.3 Stress through the burst

The stress bench runs 150 ns at 3.3 V and rated drive plus 3 dB from the
undriven operating point, then stops the drive a quarter period after a zero
crossing. The startup bench ramps the supplies in 100 ns, drives a burst at
rated drive from 100 to 300 ns, pauses for 50 ns and restarts it. The
figures below come from the CI run, with the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sg13_hv pair, stress bench, V | 3.6 max (3.45 project) | 3.491 | 3.531 | 3.397 | 3.539 | 3.365 |
| sg13_hv pair after the stop, V | | 3.299 | 3.400 | 3.299 | 3.434 | 3.299 |
| sg13_lv pair, stress bench, V | 1.32 max (1.30 project) | 1.366 | 1.246 | 1.270 | 1.410 | 1.444 |
| sg13_hv pair, startup bench, V | 3.6 max | 3.323 | 3.068 | 2.794 | 3.575 | 3.394 |
| sg13_lv pair, startup bench, V | 1.32 max | 1.233 | 1.192 | 1.174 | 1.409 | 1.446 |
| Junction forward voltage, V | 0.5 max | 0.259 | 0.223 | 0.243 | 0.283 | 0.292 |

Every sg13_hv pair is within 3.6 V, the startup bench at ff_cold with the
least room (3.575 V, where the restart of failure note 7.1 gave 3.588 V in
the previous CI run). In the steady state the largest sg13_hv
pair is the switch at the top of the g2 divider, whose gate sits at ground,
3.3 V below its source (failure note 7.9). The sg13_lv pair on na passes
1.32 V after the burst stop at tt and at the fast corners (failure notes
6.9, 7.3 and 7.9). At the stop the charge that comes back out of M2's gate
lifts g2 by about 0.1 V within a nanosecond, and na follows it from its
steady 1.25 V at ff_cold. stress_lv and startup_lv stand in
signoff/pending. The largest sg13_lv pair in the drivers is the NAND output
over the rail, 1.297 V at ff_cold and 1.290 V at ff_hot, against 1.304 V
before the narrower NAND pull-up of failure note 7.11.

### 3.4 Bias state, trim and start-up

The states bench breaks the g3 loop by forcing g3's DC level through a choke
at eight levels from 0.6 to 1.3 times vbat, and counts the sign changes of
the current that the network pushes into the source. It runs outside CI
(`make states`). Its run of 2026-12-21 on commit 54306d9, with the extracted
core, found one crossing at every corner, with g3 at 3.07 (tt), 2.62
(ss_cold), 2.58 (ss_hot), 3.46 (ff_cold) and 3.51 V (ff_hot). The other
figures below come from the CI run, with the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Crossings of the broken loop (make states) | 1 | 1 | 1 | 1 | 1 | 1 |
| Settling after the burst starts, ns | 100 max (60 project) | 2.0 | 27.3 | 24.1 | 0.8 | 0.8 |
| Burst end against the reference, dB | 0.1 max each way | -0.003 | -0.010 | -0.022 | 0.003 | 0.005 |
| Restart end against the reference, dB | 0.1 max each way | -0.019 | -0.030 | -0.046 | -0.008 | -0.012 |
| Output power at the end of the burst, dBm | 18 min | 21.56 | 19.99 | 18.82 | 22.96 | 22.38 |

The burst and the restart end within 0.05 dB of the reference at every
corner, because g2 returns to its DC level within the burst (failure note
7.9). The restart runs for 40 ns and the reference to 150 ns (failure note
7.5), and the restart is the further of the two at every corner. The settling at ss_cold is set by the first gate's bias, which reaches
its level through the driver's replica after the supply ramp (failure note
7.8). The trim bench at tt gave g3 at 2.89, 3.09 and 3.24 V at codes 0,
8 and 15, a move of 0.19 V down and 0.15 V up against 0.3 V each way, because g3's share
of t is 0.27 in the divider that holds M3's stress (failure note 7.7). The
datasheet code is 8 at every corner. The trim rows stand in signoff/pending.

### 3.5 Drawn core

One half of the stack, its gate networks and the peak detector are drawn by
layout/pa_core.py (`make layout`), which takes every device size from
cells/pa_core.spice. The M2 and M3 rows are interleaved ABBA, as are the
rows of the two detector devices, each row in its own n-well, and the four
well switches sit in rows and wells of their own, tied to w1 and w2. The
cell measures 328.9 um by 237.7 um (78186 um2, 0.078 mm2 against the 0.1 mm2
budget) and is shown in doc/pa_core_layout.png. In the CI run `signoff run
signoff/pa_core.toml` ended SIGNOFF PASS: no DRC error in the kit's KLayout
deck, an LVS match, the merged extraction accepted, the core bench at 2.7 V
met at every corner (19.57 dBm at ss_hot) and the missing-via fault
caught by LVS. Magic extracts 2040 devices, one per gate finger, and 4112 fF
of wiring capacitance (`signoff run signoff/pa_core.toml` on commit
42b8a18 before the CI run), and `python3 -m measure.merge` merges identical
fingers into 21 instances with m, keeping every capacitance and naming each
instance after its schematic device, so that both configurations simulate
that netlist. The estimated wire loads in cells/pa.spice stand for routes
between blocks, and none lies inside the drawn core, so all of them stay.

### 3.6 Crossings of the ranges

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

The figures come from `make crossings` on 2026-12-21, run on the tree of
commit 0a7bd84, which ran `signoff sim crossings/crossings.toml` on the seven
benches once for each crossing, three crossings at a time on one core each,
with pa_core extracted from its layout and the core bench's ideal drive and
stand-in bias. The run took 32 minutes beside two other simulations. The
driver's NAND and second stage were then narrowed (failure note 7.11), and
the driver rows come from the driver bench run again at every crossing on
the tree of commit 221862d, whose cells are those of section 3's CI run.

The rows of the sign-off configuration that hold at every corner and take
their figure from these benches are listed in the following table with their
limits. A figure in bold is one that signoff did not find met.

| Row | Limit | Unit | ss_cold_high_wcs | ss_hot_high_wcs | ff_cold_low_bcs | ff_hot_low_bcs | ss_cold_low_bcs | ss_hot_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs | ff_cold_low_wcs | ff_hot_low_wcs | ff_cold_high_wcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias_states | at least 1, at most 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| core_power | at least 18 | dBm | 23.33 | 22.44 | 20.96 | 20.24 | 20.26 | 19.29 | 22.68 | 21.99 | 21.61 | 20.63 | 23.80 | 23.07 |
| core_na | at most 1.32 | V | 1.171 | 1.172 | 0.9617 | 0.9723 | 0.8423 | 0.8591 | 1.162 | 1.170 | 0.9654 | 0.9719 | 1.312 | 1.290 |
| balun_loss | at most 1.1 | dB | 1.015 | 1.015 | 0.9308 | 0.9309 | 0.9308 | 0.9309 | 0.9308 | 0.9309 | 1.015 | 1.015 | 1.015 | 1.015 |
| stability_g3 | at least 0 | ohm | 0.4120 | 0.4001 | 0.4848 | 0.4673 | 0.4664 | 0.4254 | 0.4716 | 0.4620 | 0.4239 | 0.4034 | 0.4183 | 0.4194 |
| stability_nb | at least 0 | ohm | 0.7017 | 0.7121 | 0.7358 | 0.7434 | 0.7530 | 0.7241 | 0.7040 | 0.7479 | 0.7086 | 0.7036 | 0.6471 | 0.7070 |
| stability_nb_active | at least 0 | ohm | 0.7733 | 0.7248 | 0.7615 | 0.7156 | 0.7719 | 0.7274 | 0.7668 | 0.7205 | 0.7678 | 0.7193 | 0.7649 | 0.7162 |
| gate_impedance | at most 1 | ohm | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4058 | 0.4065 | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4046 | 0.4050 |
| bias_current | at least 370, at most 620 | uA | 452.8 | 463.1 | 522.6 | 535.8 | 460.2 | 472.1 | 541.6 | 549.6 | 436.3 | 451.4 | 501.3 | 515.8 |
| g2_divider | at least 0.57, at most 0.59 |  | 0.5783 | 0.5783 | 0.5785 | 0.5785 | 0.5783 | 0.5783 | 0.5782 | 0.5782 | 0.5786 | 0.5786 | 0.5786 | 0.5786 |
| driver_duty | at least 45, at most 55 | % | 53.51 | 54.32 | 52.02 | 52.26 | 47.98 | 52.14 | 52.53 | 53.54 | 52.44 | 52.58 | 51.72 | 51.68 |
| driver_first_gate | at most 1.32 | V | 1.293 | 1.300 | 1.169 | 1.178 | 1.221 | 1.218 | 1.292 | 1.284 | 1.194 | 1.204 | 1.276 | 1.272 |
| bias_start | at least 80 | % | 93.81 | 86.10 | 96.46 | 90.48 | 92.70 | 85.37 | 95.83 | 89.18 | 94.82 | 87.99 | 96.72 | 90.60 |

Every row is met at every crossing. The duty of g1 at ss_cold_low_bcs, which
differs from the locked ss_cold corner only in its passives, was the one
miss of the earlier runs (42.7% on commit 93da528). There bcs poly lowers the
first gate's rppd termination, and with slow devices at -40 C and 1.14 V the
duty falls steeply with the first gate's amplitude. A switch pair across the
termination now conducts more with fast devices, so that the termination
follows the devices as well as the resistor corner (failure note 5.14), and
that crossing gives 48.0%.

The thinnest margins are the core bench's 19.29 dBm at ss_hot_low_bcs,
core_na's 1.312 V at ff_cold_high_wcs and the first inverter's 1.300 V at
ss_hot_high_wcs.

### 3.7 Run times

The CI run of commit 3485129 on 8 cores took 25.5 minutes from the start of
.ci/run to the end of the unit tests, with two other ngspice runs on the
machine for part of it. The two configurations ran side by side. The
specification runs of pa.toml took 24.9 minutes and its planted fault 4 s,
and `signoff run signoff/pa_core.toml` took under 3 minutes beside it. Each
bench's run took about: sat 3.5 minutes, stress 5, startup 12 to 14, trim
8, quiet 1, driver and core 0.6 minutes, and bias_dc, gate_z, outnet and
stab a few seconds. The states bench, about 6 minutes a corner, runs
outside CI (`make states`, section 3.4). The cuts against the 42.4 minutes
of the CI run of commit 5770cbc are listed in failure note 7.5, and the
coarser split of the driver's units in note 7.10.

### 3.8 Stability

The stab bench drives one half in two operating points with the drain
network and tank that the other half presents, and reads the least real part
of the impedance at g3 and at nb from 10 MHz to 20 GHz. In the on state g1
is at vdd and the stack conducts 60 mA in triode. In the active state a DC
loop sets g1 for the same current with d at vbat, so that M1 to M3 are in
saturation. The quiet bench kicks the undriven amplifier after the supply
ramp. The figures below come from the CI run, with the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least real part at g3, on state, ohm | 0 min | 0.446 | 0.406 | 0.365 | 0.474 | 0.482 |
| Least real part at nb, on state, ohm | 0 min | 0.735 | 0.716 | 0.685 | 0.648 | 0.743 |
| Least real part at nb, active state, ohm | 0 min | 0.747 | 0.777 | 0.730 | 0.757 | 0.711 |
| Least real part at g3, active state, ohm | none yet | -0.095 | -0.093 | -0.134 | -0.027 | -0.070 |
| Output power without drive (quiet), nW | 100 max | 1.6e-08 | 3.4e-19 | 8.4e-11 | 3.2e-06 | 3.6e-09 |

1 nH in series with Cg takes the active-state figure at nb to -12.8 ohm at
tt on the schematic, and tests/test_ground_inductance.py plants it (failure
note 5.13). The active-state figure at g3 is negative at every corner on the
extracted core. On commit 5cfb7e6 the stab bench gave -0.095, -0.093,
-0.134, -0.027 and -0.070 ohm at tt, ss_cold, ss_hot, ff_cold and ff_hot on
the extracted core, and 0.156 to 0.339 ohm on the schematic. The dip lies at
4.7 to 5.2 GHz, the series resonance of the 2f0 traps on the drains, where d
is held near AC ground and M3 acts as a follower from g3 into nb, which is
capacitive there. The impedance at g3 stays capacitive from 1 to 10 GHz. The
extracted M3 is written with pre_layout at 0 and has 398 fF of gate-drain
capacitance at the active point of ss_hot, against 722 fF with pre_layout at
1, and with M3 alone at pre_layout 1 the figure at ss_hot is 0.203 ohm. A
resistor in series with C1, in series with Cg or in M3's gate made the
figure positive at every corner, but M3's pair at ff_cold rose by 54 or 41
mV with the first and the last, and the output power at ss_hot and 2.7 V
fell to 18.79 dBm with the second (failure note 5.13). None was kept. No row
judges the figure yet, because under drive the stack passes such states only
during the edges of g1, and it stands in signoff/pending.

## 4 Use

A fresh machine with the tools below runs the typical saturated-power bench
and prints its figures with

    make sat

and the whole test, the command that CI runs, with

    make test

`make test` draws the core (`make layout`), extracts it and merges its
fingers (build/extracted/pa_core_merged.spice), runs `signoff run` on every
configuration in signoff/ side by side, prints their logs (kept in
build/logs/) one after the other, and then runs the unit tests (`make
unit`). `make bench
BENCH=stress CORNER=ff_cold` runs one bench at one corner, and `make nodes`
regenerates the generated lists under benches/ after a change to the cells:
pa_nodes.inc (the MOS nodes that the stress, startup and trim benches save),
pa_core_devices.inc (the stack devices of the gate_z bench) and pa_wells.inc
(the well currents of the stress bench). `make plot` redraws
doc/pa_core_layout.png. `make crossings` runs the block benches at the
crossings of the ranges (section 3.6), which CI does not run, writes their
table to build/crossings.md and fails while any row is not met at any
crossing. `make states` runs the loop-break bench of section 3.4 at the five
corners (sweeps/states.toml), which CI does not run either, and fails unless
each corner has exactly one driven state.

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout's
Python module ($PYTHON_EXE), Magic and Netgen, Python 3.11 or later with
numpy, scipy and pytest, and `signoff`, the sign-off command installed on
this machine. The verdict of `signoff run` is its last line, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block, the coil loss network, and the top level pa.spice with its estimated wire loads |
| layout/ | the layout script of pa_core and the script that plots it |
| benches/ | ngspice decks of the amplifier (sat, stress, startup, quiet, trim), of the blocks (driver, core, outnet, stab, gate_z, bias_dc, states), and the generated lists |
| measure/ | post scripts that compute the bench figures, and the merge of the extracted fingers |
| model/ | the behavioural model of AM-AM and AM-PM, its fit to staircase points, and the reader of staircase records |
| signoff/ | the locked limits, the configurations pa.toml and pa_core.toml, and the pending list |
| crossings/ | the configuration of the crossings of the ranges and the script of their table |
| sweeps/ | configurations of the longer runs that CI leaves out (the loop-break run of the g3 loop) |
| doc/ | the design review table, the failure notes, the kit's device ratings and the picture of the core's layout |
| tests/ | unit tests, their cases, and the planted faults |
