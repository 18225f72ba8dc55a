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
both halves, with the kit's gate overlap kept and each n-well's junction to
the substrate added.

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

Inside pa_core, g3 takes at DC 0.74 of pk, 0.20 of t and 0.06 of the drain's
mean through R1 (2.0 kohm), R2 (7.5 kohm) and a 25 kohm resistor from the
drain. C1 bypasses R1 so that g3 follows pk within a few cycles of a burst,
and the low resistances let pk and g3 fall back toward their idle levels
within about 25 ns of a pause in the drive. The two detector devices sit in
one n-well each, switched to the higher of d and pk (D1) and of mid and pk
(D2). The balun is tuned for the 2.0 pF that the drawn core presents at
each drain, so the schematic core alone sees a detuned drain network.

## 2 Ports

The top level `pa` (cells/pa.spice) has the ports listed in the following
table. The trim bus is written trim3 to trim0 in SPICE.

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | RF inputs, 50 ohm each, driven in antiphase, rated drive 0 dBm each. At the end of a burst the drive must fall to zero over 1 ns or longer. A drive cut within a carrier cycle takes M2 above its 3.6 V rating at ff_cold. |
| rfout | output | RF output, 50 ohm, single-ended, DC blocked |
| vbat | supply | battery, 2.7 to 3.3 V |
| vdd | supply | core rail, 1.14 to 1.26 V |
| gnd | supply | ground and substrate |
| en | input | 1 enables the driver and the bias. Changing en while the drive is on takes sg13_lv pairs above their 1.32 V rating at every corner, typical included. |
| trim3 to trim0 | input | binary code of the peak-detector bias current, Id = (8 + code) x 31 uA at tt, default and datasheet code 8 |

## 3 Results

The figures of this section come from the run of .ci/run on a clean clone
of commit 093b4ac with an empty HOME (the CI run), with pa_core extracted
from its layout in both halves and every other block on the schematic,
unless a table names another run. The extracted core is the merged netlist
of section 3.5, which keeps the kit's gate overlap (pre_layout=1) and each
n-well's junction to the substrate. The figures of the earlier netlist
without them, and of the variants that led to this design, stand in the
failure notes (section 8). The corners are listed in the following table.

| Corner | Process | Temperature | vdd | vbat |
|---|---|---|---|---|
| tt | typical | 27 C | 1.20 V | 3.0 V |
| ss_cold | slow, wcs passives | -40 C | 1.14 V | 2.7 V |
| ss_hot | slow, wcs passives | 85 C | 1.14 V | 2.7 V |
| ff_cold | fast, bcs passives | -40 C | 1.26 V | 3.3 V |
| ff_hot | fast, bcs passives | 85 C | 1.26 V | 3.3 V |

### 3.1 Output power, efficiency, gain and match

The sat bench at rated drive (0 dBm available at each input) and code 8 gave
the figures in the following table.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm | 18 min | 21.97 | 20.05 | 18.91 | 23.73 | 23.06 |
| Output power at 2.7 V, dBm | 18 min (18.8 project) | 20.74 | 20.05 | 18.91 | 21.71 | 20.83 |
| Drain efficiency at 2.7 V, % | 25 min | 37.8 | 42.1 | 32.6 | 41.5 | 36.0 |
| Power gain, dB | 12 min | 18.96 | 17.04 | 15.90 | 20.72 | 20.06 |
| Input return loss, dB | 10 min | 22.82 | 19.35 | 19.46 | 23.78 | 24.09 |
| DC power, both rails, mW | 600 max at tt | 431 | 259 | 258 | 596 | 570 |
| PAE, % (stretch) | 35 min at tt | 36.0 | 38.3 | 29.4 | 39.3 | 35.2 |
| Duty of g1, % | | 54.6 | 51.9 | 54.6 | 52.6 | 52.2 |
| Drain peak, V | | 6.02 | 4.97 | 4.72 | 7.19 | 6.85 |
| g3 / pk / t, V | | 3.09 / 3.38 / 2.07 | 2.53 / 2.74 / 1.74 | 2.56 / 2.75 / 1.79 | 3.62 / 4.00 / 2.34 | 3.63 / 4.00 / 2.38 |
| g2, V | | 1.73 | 1.56 | 1.56 | 1.91 | 1.90 |
| Largest non-harmonic spur, dBc | | -84.0 | -85.2 | -85.2 | -86.3 | -85.2 |

Every row is met at every corner, and the PAE stretch row is met at tt. The
balun is tuned for the 2.0 pF that the drawn core presents at each drain with
its gate overlap, and gives 52 ohm there at f0 (failure note 8.5). The
drains' series resistance, which the extraction does not see, takes about
0.35 dB more at ss_hot (section 3.5), which leaves about 18.56 dBm there.
Five mismatch samples at tt gave 21.95 to 22.00 dBm, a drain imbalance of
-0.07 to 0.11 dB against the project's 0.3 dB, and skews of g1 of -3.5 to
1.1 deg. The spur floor is numerical and follows the sat bench's 3 ps step.

### 3.2 Loss budget at ss_hot

The budget below follows the battery power at ss_hot and 2.7 V to the 50 ohm
port. The battery power and the output come from the sat bench, the balun
loss from the outnet bench (schematic) and the tank's share from the core
bench (extracted), all of the CI run. The metal resistance comes from `make
resistance` (section 3.5).

| Step | Power, mW | Loss, dB |
|---|---|---|
| Battery | 238.9 | |
| Lost in the three stack devices, the coil's DC drop and the switching of na | about 141 | |
| Lost in the tank | about 1 | |
| Delivered to the drain network | about 97 | 3.9 from the battery |
| Lost in the balun and traps at f0 (outnet) | about 19 | 0.95 |
| Output at 50 ohm, extracted core | 77.8 (18.91 dBm) | 4.9 from the battery |
| Lost in the drawn metal of the main nets, estimated on the schematic core (make resistance) | about 6 | 0.35 |
| Output at 50 ohm with the metal's resistance | about 72 (18.56 dBm) | 5.2 from the battery |

The stack takes most of the battery power, because at ss_hot M3's overdrive
at the drain trough and M1's on-resistance at 1.14 V limit the current
(failure note 5.8). R1 at 2.0 kohm holds g3 near pk for that overdrive, and
a larger Cg, which won more power, held g3 high through a pause in the
drive (failure note 8.10). The 18.8 dBm project row covers the metal's 0.35
dB, and the locked 18 dBm row is met with it.

### 3.3 Stress through the burst

The stress bench runs 150 ns at 3.3 V and rated drive plus 3 dB from the
undriven operating point, then lets the drive fall to zero over 1 ns from a
quarter period after a zero crossing. The startup bench ramps the supplies in
100 ns, drives a burst at rated drive from 100 to 300 ns, pauses for 50 ns
and restarts it. The figures are given in the following table.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sg13_hv pair, stress bench, V | 3.6 max (3.45 project) | 3.300 | 3.323 | 3.300 | 3.359 | 3.300 |
| sg13_hv pair after the stop, V | | 3.299 | 3.300 | 3.299 | 3.319 | 3.299 |
| sg13_lv pair, stress bench, V | 1.32 max (1.30 project) | 1.258 | 1.246 | 1.246 | 1.340 | 1.373 |
| sg13_lv pair in the steady state, V | | 1.230 | 1.234 | 1.236 | 1.293 | 1.284 |
| sg13_hv pair, startup bench, V | 3.6 max | 3.088 | 2.799 | 2.699 | 3.428 | 3.299 |
| sg13_lv pair, startup bench, V | 1.32 max | 1.233 | 1.192 | 1.174 | 1.336 | 1.372 |
| Junction forward voltage, V | 0.5 max (project) | 0.328 | 0.268 | 0.284 | 0.364 | 0.370 |
| Drain peak, stress bench, V | | 6.82 | 6.36 | 6.10 | 7.25 | 6.90 |

Every sg13_hv pair is within the project's 3.45 V, the largest in the core
3.359 V on M3 at the burst start at ff_cold, and the 3.30 V entries are the
bias block's rail switches, which carry vbat itself. The sg13_lv pair on na
passes 1.32 V after the burst stop at the fast corners, where M2, as a
follower, refills na while nb rings and the na-nb wiring lifts it (design
review, FR9). stress_lv, startup_lv and stress_lv_margin stand in
signoff/pending. A drive cut within a carrier cycle fails the sg13_hv row at
ff_cold (design review, FR17), and en changing during a burst fails the
sg13_lv row at every corner (FR10). The sg13_lv pair on na also passes 1.32 V
at the fast corners after a 1 ns fall from other phases and after pauses
other than 50 ns (FR14), by the path that the pa:spec:s*_lv entry of
signoff/pending describes for the benched stop. No bench of the project runs
these cases: the stress and startup benches let the drive fall over 1 ns from
one phase and pause for 50 ns.

### 3.4 Bias state, trim and start-up

The states bench breaks the g3 loop by forcing g3's DC level through a choke
at eight levels from 0.6 to 1.3 times vbat, and counts the sign changes of
the current that the network pushes into the source. It runs outside CI
(`make states`), and its run of 2026-12-22 on commit 5f4b1c9, whose cells
are those of the CI run, gave the first row of the following table. The
other rows come from the CI run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Crossings of the broken loop (make states) | 1 | 1 | 1 | 1 | 1 | 1 |
| g3 at the crossing (make states), V | | 3.11 | 2.59 | 2.58 | 3.64 | 3.65 |
| Settling after the burst starts, ns | 100 max (60 project) | 4.1 | 42.0 | 36.3 | 1.2 | 1.2 |
| Burst end against the reference, dB | 0.1 max each way | 0.003 | -0.003 | -0.007 | 0.009 | 0.010 |
| Restart end against the reference, dB | 0.1 max each way | -0.024 | -0.038 | -0.060 | -0.011 | -0.021 |
| Output power at the end of the burst, dBm | 18 min | 21.97 | 20.04 | 18.89 | 23.74 | 23.07 |
| Bias current at code 8, uA | 370 to 620 | 491 | 386 | 399 | 603 | 614 |
| Bias current 50 ns after the ramp, % | 80 min | 92.1 | 89.7 | 81.7 | 97.8 | 92.7 |

The loop has one driven state at every corner, and the burst after the
supply ramp ends within 0.01 dB of the reference run driven from the idle
point. The settling at the slow corners is set by the first gate's bias,
which reaches its level through the driver's replica after the supply ramp
(failure note 7.8). The trim bench at tt gave g3 at 2.94, 3.09 and 3.21 V at
codes 0, 8 and 15, a move of 0.15 V down and 0.12 V up against 0.3 V each
way, because g3 takes only 0.20 of t with R1 at 2.0 kohm (failure note
8.10). The trim rows stand in signoff/pending, and the datasheet code is 8
at every corner.

### 3.5 Drawn core

One half of the stack, its gate networks and the peak detector are drawn by
layout/pa_core.py (`make layout`), which takes every device size from
cells/pa_core.spice and rates the main current path against the DC rule of
the kit's technology LEF. Its table for the drawn core is given below, for
95 mA a net, the mean stack current at ff_cold and 3.3 V with margin, and
with the LEF's sheet and via resistances (20 ohm a cut for Via1 to Via4).

| Net | Current, mA | Row line, um | TopMetal1, um | TopMetal2, um | Header, um | Via1 | Via2 | Via3 | Via4 | TopVia1 | TopVia2 | Spare over the rule | Series, mohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d | 95 | 2.05 | 19.6 | 19.6 | 20.0 | 1000 | 3328 | 3328 | 3328 | 500 | 248 | 85% | 79.1 |
| nb | 95 | 1.30 | | | | 1800 | 5424 | | | | | 153% | 66.2 |
| na | 95 | 1.30 | 24.5 | 24.5 | | 1400 | 6256 | 6256 | 4048 | 1250 | 500 | 111% | 151.4 |
| gnd | 95 | 1.55 | 20.0 | 20.0 | 16.0 | 800 | 2496 | 2496 | 2496 | 225 | 580 | 40% | 96.1 |

The main nets run in vertical straps of Metal5, TopMetal1 and TopMetal2 over
the rows, each na strap between two gnd straps, and the drain and ground
leave on TopMetal2 headers where the routes of cells/pa.spice arrive. M2's
drains join M3's sources through Metal3 sheets between facing rows, so nb
needs no strap. P+ guard rings to gnd surround the stack and the detector,
with p+ ties between the detector's two n-wells, every detector p+ region
within 16.6 um of a tie. No n-well ring lies between them, because pa_core
has no supply port. The cell measures 330.4 um by 267.8 um (88485 um2
against the 0.1 mm2 budget, CI run) and is shown in doc/pa_core_layout.png.
The series resistance of the four nets, 0.393 ohm, costs 0.346 dB at
ss_hot and 2.7 V (`make resistance`: sat bench on the schematic core of
commit 0d2065c, 17.855 dBm plain and 17.509 dBm with the resistances in
series), against the 0.1 dB budget, and stands in signoff/pending with its
three attempts (failure note 8.7). The extracted netlist carries
capacitance only, so the loss budget of section 3.2 counts it. Magic
extracts one device per gate finger, and `python3 -m measure.merge` writes
them back as the drawn units with pre_layout=1, because the kit removes the
gate overlap for an extractor that gives it back and Magic's rules do not.
It adds each n-well's junction to the substrate as its capacitance, from
the kit's ddnwpsub at 2.7 V and the drawn area and edge (268 and 288 fF),
because signoff refuses a junction device that the schematic does not hold.
Magic's wiring capacitance is 4656 fF, of which 179 fF lies between na and
nb, 214 fF between d and nb and 275 fF between d and mid, against 211, 214
and 363 fF in the cell of commit 53b2f0e. Layout variants left about 140 fF
of na to nb whatever the routing, from the PCells' own source and drain
strips, which alternate between the two nets in M2's rows. In the CI run
`signoff run signoff/pa_core.toml` ended SIGNOFF PASS: no DRC error in the
kit's KLayout deck, an LVS match, the merged extraction accepted, the core
bench at 2.7 V met at every corner (19.73 dBm at ss_hot) and the
missing-via fault caught by LVS. The estimated wire loads in cells/pa.spice
stand for routes between blocks, and none lies inside the drawn core, so all
of them stay.

### 3.6 Crossings of the ranges

The locked corners pair slow devices with the low supplies and the wcs
passives, and fast devices with the high supplies and the bcs passives. The
block benches (driver, core, outnet, stab, bias_dc, gate_z and states) were
also run once at the twelve other combinations that the specification's
ranges allow, by `make crossings` on 2026-12-22 on the tree of commit
093b4ac, whose cells are those of the CI run, with pa_core extracted and the
core bench's ideal drive and stand-in bias. Each crossing's name gives its
process, its temperature (cold is -40 C and hot is 85 C), its supplies (low
is 1.14 V and 2.7 V, high is 1.26 V and 3.3 V) and the corner of its
resistors, capacitors and HBTs. The rows of the sign-off configuration that
these benches judge are listed in the following table.

| Row | Limit | Unit | ss_cold_high_wcs | ss_hot_high_wcs | ff_cold_low_bcs | ff_hot_low_bcs | ss_cold_low_bcs | ss_hot_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs | ff_cold_low_wcs | ff_hot_low_wcs | ff_cold_high_wcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias_states | at least 1, at most 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| core_power | at least 18 | dBm | 23.54 | 22.70 | 21.67 | 20.81 | 20.81 | 19.52 | 23.38 | 22.55 | 21.81 | 20.90 | 23.98 | 23.30 |
| core_na | at most 1.32 | V | 1.110 | 1.123 | 0.9085 | 0.9297 | 0.7884 | 0.8158 | 1.098 | 1.117 | 0.9157 | 0.9277 | 1.252 | 1.231 |
| balun_loss | at most 1.1 | dB | 0.9480 | 0.9482 | 0.8878 | 0.8879 | 0.8878 | 0.8879 | 0.8878 | 0.8879 | 0.9480 | 0.9482 | 0.9480 | 0.9482 |
| stability_g3 | at least 0 | ohm | 0.4973 | 0.5039 | 0.5804 | 0.5838 | 0.5700 | 0.5537 | 0.5621 | 0.5763 | 0.5124 | 0.5092 | 0.5033 | 0.5179 |
| stability_nb | at least 0 | ohm | 0.6042 | 0.8097 | 0.6242 | 0.8451 | 0.7110 | 0.8687 | 0.6045 | 0.8303 | 0.6228 | 0.8033 | 0.5515 | 0.7426 |
| stability_nb_active | at least 0 | ohm | 0.9873 | 0.9411 | 0.9876 | 0.9449 | 1.002 | 0.9716 | 1.002 | 0.9571 | 0.9729 | 0.9284 | 0.9654 | 0.9195 |
| stability_g3_active | at least 0 | ohm | 0.06193 | 0.09690 | 0.1663 | 0.2076 | 0.1854 | 0.1563 | 0.09725 | 0.1439 | 0.1287 | 0.1599 | 0.1486 | 0.1622 |
| gate_impedance | at most 1 | ohm | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4058 | 0.4065 | 0.4051 | 0.4055 | 0.4051 | 0.4057 | 0.4046 | 0.4050 |
| bias_current | at least 370, at most 620 | uA | 452.8 | 463.1 | 522.6 | 535.8 | 460.2 | 472.1 | 541.6 | 549.6 | 436.3 | 451.4 | 501.3 | 515.8 |
| g2_divider | at least 0.57, at most 0.59 |  | 0.5783 | 0.5783 | 0.5785 | 0.5785 | 0.5783 | 0.5783 | 0.5782 | 0.5782 | 0.5786 | 0.5786 | 0.5786 | 0.5786 |
| driver_duty | at least 45, at most 55 | % | 53.51 | 54.32 | 52.02 | 52.26 | 47.98 | 52.14 | 52.53 | 53.54 | 52.44 | 52.58 | 51.72 | 51.68 |
| driver_first_gate | at most 1.32 | V | 1.293 | 1.300 | 1.169 | 1.178 | 1.221 | 1.218 | 1.292 | 1.284 | 1.194 | 1.204 | 1.276 | 1.272 |
| bias_start | at least 80 | % | 93.81 | 86.10 | 96.46 | 90.48 | 92.70 | 85.37 | 95.83 | 89.18 | 94.82 | 87.99 | 96.72 | 90.60 |

Every row is met at every crossing, in a run of 13.3 minutes with three
crossings at a time on one core each. The thinnest margins are the core
bench's 19.52 dBm at ss_hot_low_bcs, the first inverter's 1.300 V at
ss_hot_high_wcs and the duty of 47.98% at ss_cold_low_bcs, where bcs poly
lowers the first gate's termination and the switch pair across it holds the
duty (failure note 5.14). The amplifier benches (sat, stress, startup, quiet
and trim) were not run at the crossings.

### 3.7 Run times

The CI run on 8 cores took the times in the following table, with no other
simulation on the machine. The two configurations ran side by side.

| Step | Minutes |
|---|---|
| .ci/run, from the start to the end of the unit tests | 13.5 |
| `signoff run signoff/pa.toml`, specification runs | 12.9 |
| `signoff run signoff/pa_core.toml` | about 2.2 |
| Longest single run: startup bench at one corner | 6.7 |
| sat bench at one corner | up to 2.0 |
| stress bench at one corner | up to 2.6 |
| trim bench at tt | 4.8 |

The startup bench at the five corners sets the length of the run. The states
bench, about 6 minutes a corner, and the crossings of section 3.6 run
outside CI (`make states`, `make crossings`).

### 3.8 Stability

The stab bench drives one half in two operating points with the drain
network and tank that the other half presents, and reads the least real part
of the impedance at g3 and at nb from 10 MHz to 20 GHz. In the on state g1
is at vdd and the stack conducts 60 mA in triode. In the active state a DC
loop sets g1 for the same current with d at vbat, so that M1 to M3 are in
saturation. The quiet bench kicks the undriven amplifier after the supply
ramp. The figures are given in the following table.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least real part at g3, on state, ohm | 0 min | 0.546 | 0.499 | 0.479 | 0.566 | 0.589 |
| Least real part at nb, on state, ohm | 0 min | 0.726 | 0.709 | 0.825 | 0.552 | 0.744 |
| Least real part at nb, active state, ohm | 0 min | 0.967 | 0.997 | 0.953 | 0.978 | 0.933 |
| Least real part at g3, active state, ohm | 0 min | 0.129 | 0.075 | 0.104 | 0.182 | 0.207 |
| Output power without drive (quiet), nW | 100 max | 6.7e-11 | 1.7e-19 | 1.5e-12 | 1.1e-08 | 1.2e-10 |

Every figure is positive at every corner. The active-state figure at g3 had
been negative at the series resonance of the 2f0 traps near 5 GHz on the
extracted core without the gate overlap (failure note 5.13), and with M3's
overlap kept it is positive, so a row now judges it (stability_g3_active).
1 nH in series with Cg takes the active-state figure at nb to -7.53 ohm at tt
on the schematic, and tests/test_ground_inductance.py plants it.

## 4 Use

A fresh machine with the tools below runs the typical saturated-power bench
and prints its figures with

    make sat

and the whole test, the command that CI runs, with

    make test

`make sat` and `make bench BENCH=stress CORNER=ff_cold`, which runs one bench
at one corner, first draw the core (`make layout`), extract it and merge its
fingers into the drawn units (build/extracted/pa_core_merged.spice), as every
amplifier bench simulates that netlist. signoff exits non-zero when a row is
missed, so these targets do too. `make test` builds the same netlist, runs
`signoff run` on every configuration in signoff/ side by side, prints their
logs (kept in build/logs/) one after the other and the pending list, and
then runs the unit tests (`make unit`). `make nodes` regenerates the
generated lists under benches/ after a change to the cells: pa_nodes.inc
(the MOS nodes that the stress, startup and trim benches save),
pa_core_devices.inc (the stack devices of the gate_z bench) and pa_wells.inc
(the well currents of the stress bench). `make plot` redraws
doc/pa_core_layout.png.

Three targets run outside CI and fail while their budget or row is not met.
`make resistance` runs the sat bench at ss_hot and 2.7 V on the schematic
core with and without the series resistances that the layout script prints
(section 3.5). `make states` runs the loop-break bench of section 3.4 at the
five corners (sweeps/states.toml). `make crossings` runs the block benches at
the crossings of the ranges (section 3.6) and writes their table to
build/crossings.md.

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout's
Python module (in $PYTHON_EXE and in python3), Magic and Netgen, Python 3.11
or later with numpy, scipy and pytest, and `signoff`, the sign-off command
installed on this machine. The verdict of `signoff run` is its last line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending. In the CI run pa ended SIGNOFF OPEN,
with the sg13_lv rows after the burst stop, the trim rows and the model
open, and pa_core SIGNOFF PASS.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block, the coil loss network, and the top level pa.spice with its estimated wire loads |
| layout/ | the layout script of pa_core with its current rating, the resistance record and the script that plots the layout |
| benches/ | ngspice decks of the amplifier (sat, stress, startup, quiet, trim), of the blocks (driver, core, outnet, stab, gate_z, bias_dc, states), and the generated lists |
| measure/ | post scripts that compute the bench figures, the merge of the extracted fingers into the drawn units and the reader of the drawn wells |
| model/ | the behavioural model of AM-AM and AM-PM, its fit to staircase points, and the reader of staircase records |
| signoff/ | the locked limits, the configurations pa.toml and pa_core.toml, and the pending list |
| crossings/ | the configuration of the crossings of the ranges and the script of their table |
| sweeps/ | configurations of the longer runs that CI leaves out (the loop-break run of the g3 loop) |
| doc/ | the design review table, the failure notes, the kit's device ratings and the picture of the core's layout |
| tests/ | unit tests, their cases, and the planted faults |
