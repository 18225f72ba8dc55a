# algstack

algstack is a 2.45 GHz differential power amplifier for the transmitter of a
low-power radio on IHP SG13G2. It delivers 18 dBm or more into 50 ohm
straight from a 2.7 to 3.3 V battery, with no DC-DC converter, over -40 to
85 C. Each half is a stack of three NMOS devices switched by an inverter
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

RESULTS_HERE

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
| signoff/ | the locked limits, the configuration pa.toml and the pending list |
| doc/ | the design review table and the failure notes |
| tests/ | unit tests of the measurements and their cases |
