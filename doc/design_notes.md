# Design notes

These notes keep what went wrong on the way to the first working circuit, why, and what we
changed. Figures name the run that made them. All runs are on the schematic.

## Design failures

### Comparator stuck at the cold corners

The first full run (`signoff run signoff/rfid_lna.toml`) met every `cal` row at tt, ss_hot and
ff_hot, but the search locked code 0 at ss_cold (2.7% off) and code 3 at ff_cold (11.2% off). The
saved waveforms showed the StrongARM never regenerating after the first code. Its tail is pulled
to vss between strobes so that the input pair's channel charge returns after every decision. When
the tail then rises at the strobe, that charge is drawn from the hold capacitors and both inputs
jump by about 170 mV (50/1 um pair, 1.5 pF holds, ss_cold). With vdet already near 0.5 V the
pair's source-gate voltage fell to about 1.04 V, below what the slow PMOS needs at -40 C, so the
outputs crept to 0.2 V and never crossed the latch's NMOS threshold. At ff_cold the same stall
left the SR latch on its last value.

Fix: the input pair is now 30/0.5 um (15 um2), which cuts the kick to about 65 mV, and the
detector's no-signal level was moved from 0.43 V to about 0.3 V (replica resistor 20 to 13 um)
to give the pair more headroom. A short deck of the comparator behind two track-and-holds, with
6 mV and 2 mV steps (run by hand, not kept in the project), then decided correctly at ss_cold
(0.35, 0.45 and 0.5 V common mode), ff_cold (0.55 and 0.7 V) and tt. It still stalls at ss_cold
with a 0.7 V common mode, which the detector no longer reaches there (vdet is 0.29 to 0.34 V at
ss_cold). `make samplers CORNER=ss_cold` finds a threshold of -0.22 mV, and the next full run met
every `cal` row at every corner.

The smaller pair costs offset. Five mismatch seeds of `make samplers` give thresholds of +0.62,
-1.03, -3.61, +0.42 and -4.20 mV (sigma 2.2 mV), against about 1.1 mV with the old pair. The ten
mismatch seeds of the `cal` bench still land within 0.63% of 920 MHz, because neighbouring codes
differ by several millivolts at the detector with the tone that this LNA delivers.

### Control-language comparison in the `cal` deck

`let bit0 = (v(code0)[last] > high / 2) * high` wrote a file named `high` and left the bit unset,
because ngspice's control language takes `>` as a redirection. The comparison is now written
with `gt`.

### Operating-point raw file

ngspice writes the scale of an operating-point plot (its first saved vector) a second time when
that vector is also named in `write`, and spicelib refuses a file with two vectors of one name.
The deck now names only the bank bits.

### Mismatch samples in the tt run

`signoff sim ... cal --corner tt` also ran the ten mismatch samples, because the centre_mismatch
row asks for them. `make` passes `--samples 0`.

### Detector reset and the comparator tail

In the first detector, the reset switch joined vdet to the replica bias node, and the follower
pumped about 1 pC into it per reset, moving the gate bias by 40 mV. The reset now joins vdet to a
second follower that sees no tone. A comparator with a floating tail left about 23 mV on the held
side after each strobe, which is why the tail is pulled to vss between strobes.

### The search in a two-state simulator

Verilator starts every flop at zero, so a flop that is set by reset never saw a reset edge and
`fast` started low. `fast` is now the OR of that flop and the synchronised reset.

### vlnggen output name

For `.sv` sources vlnggen names its library `.so`. The logic Makefile builds in a scratch folder
and copies whatever library appears to `build/logic/cal_search.so`.

## Rows still missed

No row that has a bench is missed at any corner. The rows of the model, the logic bench and the
flow have no bench yet and stand in `signoff/pending`.

## Budgets missed

Some budgets of the plan are missed, though the rows that they serve are met:

| budget | plan | reached | note |
|---|---|---|---|
| gain at the best code | 19 dB | 22.8 dB at tt | M1 is wide and biased for noise at ss_hot, so the tone at `ld` is 190 to 310 mV rather than 140 to 180 mV |
| S11 at the corners | -12 dB | -11.5 dB at ff_cold | Re(Zin) moves from about 38 ohm at ss_hot to 70 ohm at ff_cold with the MIM spread |
| mu | 1.2 | 1.002 | the minimum sits at 0.1 and 5 GHz, where the two-port is nearly lossless and mu is about 1/abs(S22) |
| detector gain | 0.85 | 0.33 (absolute), 0.56 (incremental) | rectification loss of the follower in subthreshold, which the larger tone makes up for |
| comparator offset | sigma 0.7 mV | sigma 2.2 mV, five seeds | threshold including pedestal and kickback mismatch, 15 um2 pair (see above) |
| comparator noise | not budgeted | 0.24 mV rms at tt, 0.28 mV at ff_hot | estimate from `.noise` of the input pair at the start of evaluation, over 1/(2 t_int) |

## R8: reset released together with enable

One `cal` run outside CI released rst_n on the same 100 ns ramp as en and the supply, instead of
200 ns later. The search holds `fast` and the detector on for 32 clocks before code 0, so the gate
bias had settled in time.

| corner | found code | centre error | done after release |
|---|---|---|---|
| tt | 7 | 0.51% | 1.614 us |
| ss_cold | 3 | 0.78% | 1.624 us |

With rst_n released 200 ns after the ramp the same corners find codes 7 and 2 (0.51% and 0.31%).

## Restart with a discharged gate bias

A restart, or en raised after reset release, used to begin the search while M1's gate was still
charging through Rb, because the switch across Rb closed only while rst_n was low. To show the
case, a copy of the search with a settle phase of one clock ran the `cal_en_late` bench (en
raised 300 ns after reset release) at ss_cold. It locked code 9, 7.1% below 920 MHz. With the
32-clock settle phase the same bench finds code 3 (0.78%), and the `centre_en_late` row of our
configuration now checks it at tt, ss_cold and ss_hot on every CI run.

## Planted errors in the measurements

Each of these edits was applied once to a copy of `meas/`, and the pytest tests were run on the
copy. The edits were not kept.

| edit in the copy | tests failed |
|---|---|
| S11 from 4 V/E - 1 instead of 2 V/E - 1 | 1 |
| source share at the circuit temperature taken as 8kTR instead of 4kTR | 2 |
| Q doubled | 1 |
| twice the interpolated step at the centre's zero crossing | 1 |
| susceptance crossing taken falling instead of rising | 2 |

## Samplers and comparator

`make samplers` (schematic, five mismatch seeds for the offset) gives:

| corner | threshold | pedestal | droop over 1.4 us | comparator noise (estimate from `.noise`) |
|---|---|---|---|---|
| tt | -0.29 mV | -0.41 mV | 2 uV | 0.24 mV rms |
| ss_cold | -0.22 mV | -0.44 mV | 11 uV | 0.21 mV rms |
| ff_hot | -0.39 mV | -0.41 mV | 4 uV | 0.28 mV rms |

These corners take the ss and ff transistor sections only, without the passive corners.

## CPU time

| run | CPU time | how it was measured |
|---|---|---|
| one `cal` run at tt | 200 s | `time signoff sim signoff/rfid_lna.toml cal --corner tt --samples 0`, user time |
| whole CI run | 51 CPU-minutes, 8 min 38 s of wall time on 8 cores | `time bash .ci/run` on a fresh clone with an empty HOME, user plus system time |
