# Design notes

These notes keep what went wrong on the way to the working circuit and its layout, why, and what
we changed. Figures name the run that made them. Runs before the layout section are on the
schematic. Since lna_core and tank_bank were drawn, `signoff/rfid_lna.toml` simulates their
capacitance-only extraction in every bench, and the other blocks stay schematic. Since commit
809e2a0 that extraction has each transistor's fingers merged into one device (The merged
extraction, below).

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

## Layout of lna_core and tank_bank

`layout/draw_core.py` draws both blocks with klayout.db as plain rectangles on the kit's layers,
because the kit's KLayout device generators need gdsfactory. Before the blocks were drawn,
`make devices` drew one nfet, pfet, MIM and res_high_po of the sizes the blocks use and passed
DRC (the kit's KLayout deck and Magic's full rules) and LVS on each. `signoff/core.toml` checks
both blocks on every CI run.

| block | area | extracted wiring | own row |
|---|---|---|---|
| lna_core | 14430 um2 | 1211 fF | S11 alone, one fixed MIM as its tank |
| lna_core_half | 13327 um2 | 1085 fF | S11 alone, one fixed MIM as its tank |
| tank_bank | 9104 um2 | 475 fF | largest step on an 8 nH inductor |

### Failures met while drawing

- The first bank had five metal2 tracks under every column and 85 um bars, so the switch node
  of bit 0 carried 78 fF against its single 84 fF unit. Neighbouring steps came out 0.85% and
  1.39%. Each track now runs only where its bit has units, the bars are short and thin, and bit
  0's resistor sits nearest the array. That node fell to 27 fF.
- Magic refuses via2 under a capm (capm.8), so each unit's bottom plate is reached through a
  tab below it.
- Metal4 wider than 3 um needs 0.4 um of space (met4.5). The `ld` straps broke it against the
  dummy ring and are now 1.4 um wide, centred on the gaps between dummies.
- mcon enclosure by metal1 failed on the 2 um fingers (m1.4, m1.5) until the contacts were kept
  inside the metal1 column.
- In lna_core a metal3 tab from the vss plate overlapped the via of the cg riser, which LVS
  found as cg shorted to vss. Every MIM connection now drops at a riser of its own.
- A 0.02 um gap in nsdm between M1 and its dummies (nsdm.1) was bridged.
- Other metal3 must stay 1.2 um from a MIM bottom plate (capm.2b), which sets M1's row 2.2 um
  above Ce.
- The first gate straps of M1 had one via1 each, about 6.5 ohm of gate resistance by hand
  estimate. Longer via rows and larger stacks cut it to about 4.9 ohm.

### Matching the drawn gate node

Cin's six metal3 bottom plates sit on g1. From the area and fringe coefficients of metal3 to
substrate in Magic's technology file (12.37 aF/um2 and 40.99 aF/um), six 30.4 um plates add
98 fF, so the schematic's g1 wire load went from 5 to 110 fF. S11 at ss_hot then read -9.6 dB.
Cutting Ce from 25.3 to 24.4 um and Lg from 22.1 to 22 nH brought it back on the schematic.
The extraction then added 101 fF from g1 to vss and 60 fF from g1 to ls, the latter in parallel
with Ce, and S11 at ss_hot fell to -9.5 dB. Ce at 23.4 um re-centred it (-11.9 dB). A smaller
Cin was tried and dropped, because five units needed Lg at 22.9 nH for -11.7 dB. Ce is the
strongest lever on the noise figure at ss_hot (3.36 dB at 25.3 um against 2.87 dB at 23.0 um
for the same S11), and we stopped at an input Q of about 1.3 to keep IIP3 in reach.

### Bank trim on the extracted core

Extraction added about 0.25 pF on `ld`, mostly about 5 fF per unit between `ld` and the bottom
plates, so the best code fell from 7 to 3 at tt. Cd2 went from 21.82 um to 17.69 um (one unit
also moved into the array as the spare), which puts the code of highest gain in `rf` at 7 at
tt, 2 at ss and 13 at ff. The search itself finds 7, 2 and 14, so at least one code stays spare
at each end, and the cap-low crossings also use code 14. The trim was taken from `rf` at the
five corners for Cd2 of 17.69, 16.5 and 15.5 um on a scratch copy. The smaller fixed part makes
each unit a larger share of the tank, so the largest step in `rf` is 1.29% at ss_hot against the
plan's 1.2%.

### Resistance that the extraction leaves out

The extraction is capacitance only and the kit's model has no gate resistance. From the drawn
layout M1 has about 5.1 ohm at the gate (poly 1.34, poly necks 1.0, 100 poly contacts 1.52, vias
and metal 0.9) and 2.0 ohm at the source (126 diffusion contacts 1.47, vias and straps 0.5).
One `rf` run at ss_hot outside CI, on the extracted core with those resistors added, gave a
noise figure of 3.15 dB against 3.01 dB without them, and S11 of -11.4 dB. This is an
estimate. The margin to the specification's 3.5 dB stays above 0.2 dB, so M1's current was not
raised.

### The merged extraction

Magic writes every finger as a transistor of its own, so the extracted lna_core held 77
transistors and tank_bank 76, against 11 and 20 on the schematic. The simulator evaluates each
one at every Newton iteration, and loading the matrix, nearly all of it transistor evaluation,
took 70% of a `cal` run (125 of 180 s in ngspice's `rusage` at tt).
`make extracted` takes Magic's netlist from `signoff extract` and runs `layout/merge_fingers.py`
on it, which joins the fingers that share all four nets, the model, the length and the finger
width into one device with nf, the total width and the summed diffusion areas and perimeters. A
finger drawn the other way round has its drain and source areas swapped as it is added. The
wiring capacitors stay as Magic wrote them, and the shorted dummies (a two-finger transistor in
lna_core and the 20 MIM units of the bank's ring) are dropped, as LVS drops them. signoff signs
off on this netlist through the `extracted` key, after it matches the schematic and holds all of
Magic's capacitance.

We merge into nf rather than m, because copies made with m share one mismatch draw, which
would overstate a wide device's mismatch by the square root of its fingers. With nf each
device gets one draw for its whole area, as the schematic does. At tt the two extractions agree:

| figure, `cal` at tt | fingers | merged |
|---|---|---|
| found code | 7 | 7 |
| detector margin | 21.928 mV | 21.871 mV |
| largest difference of a held level | | 0.3 mV |
| gain, AC | 23.438 dB | 23.435 dB |
| tone gain | 23.432 dB | 23.428 dB |
| CPU time | 291 s | 193 s |

Both runs are `signoff sim signoff/rfid_lna.toml cal --corner tt --samples 0`, the first on
78959cd and the second with the merged extraction alone, before KLU and the shorter run (CPU
time, below), each alone on the machine.

At the ss and ff corners they do not agree. The kit scales each corner's threshold shift by factors
in w and l, and w is the instance's width, which is the total width of a merged device (and of a
schematic device with nf) but one finger's width in Magic's netlist. For M1's 2 um fingers the
kit's formula gives, by hand, about 27 mV of shift at ss drawn finger by finger and 21 mV merged. A
DC run of M1 alone at -40 C outside CI showed the merged device's drain current at a gate voltage
of 0.62 V 23% above that of 40 single fingers at ss, 17% below at ff, and equal at tt. The merged
extraction therefore follows the schematic's convention, and the finger-by-finger extraction gave
the wide devices more of the corner shift. The kit does not say which is meant. `cal` at the other
four corners on both, with the `cal` decks of each commit:

| corner | found code | margin, fingers | margin, merged | held levels, merged less fingers | gain, fingers and merged | supply current after done, fingers and merged |
|---|---|---|---|---|---|---|
| ss_cold | 2 both | 24.78 mV | 25.42 mV | +1.5 to +4.4 mV | 22.994 and 23.015 dB | 2.474 and 2.539 mA |
| ss_hot | 2 both | 22.78 mV | 22.96 mV | +0.6 to +1.7 mV | 22.349 and 22.369 dB | 2.577 and 2.632 mA |
| ff_cold | 13 both | 40.44 mV | 40.32 mV | -1.4 to -2.4 mV | 23.558 and 23.551 dB | 4.145 and 4.065 mA |
| ff_hot | 13 both | 18.06 mV | 17.96 mV | -0.9 to -1.7 mV | 23.262 and 23.254 dB | 4.228 and 4.158 mA |

The fingers' runs are `signoff sim signoff/rfid_lna.toml cal --corner C --samples 0` on 78959cd
and the merged ones CI's run of a77f203. The held levels move nearly together (by 0.8 to 2.9 mV
from the first code to the last), so the margins move by 0.64 mV at most, the codes and centres
stay, and the gains move by 0.021 dB at most. The supply current after done, a row at tt only,
moves by 2 to 3% at these corners with M1's current.

`rf` at ss_hot and ff_cold on both, with tank_bank merged in each, gives the same picture for the
match and the noise figure:

| corner | found code | noise figure at that code, fingers and merged | S11, worst code from 910 to 930 MHz, fingers and merged | M1's drain current, fingers and merged | CPU time, fingers and merged |
|---|---|---|---|---|---|
| ss_hot | 2 both | 3.006 and 3.001 dB | -11.88 and -11.98 dB | 2.447 and 2.500 mA | 13.3 and 8.8 s |
| ff_cold | 13 both | 1.222 and 1.234 dB | -12.00 and -12.07 dB | 3.929 and 3.846 mA | 22.5 and 12.0 s |

These are single runs outside CI, made one at a time on 2026-12-25 on 109b8c5, of
`signoff sim CONFIG rf --corner C` with CONFIG a copy of signoff/rfid_lna.toml. In both copies
the `rf` deck is benches/rf.sp with an operating point added ahead of the codes, which prints the
DC current through the board's Ld (M1's drain current). In the fingers' copy lna_core's
`extracted` key names build/extracted/lna_core.spice, Magic's netlist as `make extracted` leaves
it. The CPU time is user plus system time of the whole command from `/usr/bin/time`, so it
includes signoff's own steps. M1's current moves by 2.1% either way, as the supply current after
done does in `cal`, and the noise figure follows it by 0.005 to 0.012 dB. S11 moves by 0.1 dB at
most, and the centres stay within 0.1 MHz.

### M3 finger width

M3 keeps its two fingers of 1.525 um. The mirror ratio is set by the drain voltages (M1 at
0.38 V, M3 at 0.93 V give 20.5:1 against 26:1 by width), not by finger width. Two 2 um fingers
needed about 30% more reference current for the same M1 current and tracked the corners no
better (M1's ss_hot to tt current ratio 0.808 against 0.806).

## Rows still missed

Every row of the specification is met at the five corners and ten mismatch seeds, on the
extracted core, and the model, logic and flow rows are met too. Our `detector_margin` row is met
at every corner and crossing. The decision threshold's sigma over 20 seeds of `make samplers` is
1.80 mV against the aim of 1.4 mV for the decision chain, after one design of the preamplifier,
and stands in `signoff/pending` (Decision chain, below).

The differential variant meets every row of its own at the five corners on the extracted
lna_core_half, `diff_idd` included (3.70 mA after done at tt in CI's run of d901cbc). Its earlier
6.51 mA, from two full-current lna_core halves, is kept under Differential variant, below.

## Budgets missed

Some budgets of the plan are missed, though the rows that they serve are met:

| budget | plan | reached | note |
|---|---|---|---|
| gain at the best code | 19 dB | 23.4 dB at tt | M1 is wide and biased for noise at ss_hot, so the tone at `ld` is 190 to 310 mV rather than 140 to 180 mV |
| S11 at the corners | -12 dB | -11.9 dB at ss_hot | Re(Zin) moves with the MIM spread while gm moves the other way |
| mu | 1.2 | 1.001 | the minimum sits at 0.1 and 5 GHz, where the two-port is nearly lossless and mu is about 1/abs(S22) |
| detector gain | 0.85 | 0.33 (absolute), 0.56 (incremental) | rectification loss of the follower in subthreshold, which the larger tone makes up for |
| comparator offset | sigma 0.7 mV | sigma 1.80 mV, 20 seeds | threshold including the level amplifier, pedestal and kickback mismatch and the preamplifier (Decision chain). It was 2.82 mV before the preamplifier |
| comparator noise | not budgeted | 0.34 mV rms at tt | estimate from `.noise` of the preamplifier and the linearised latch, referred to the input. It was 0.24 mV before the preamplifier, by another method |
| bank step | 1.2% | 1.29% at ss_hot | the fixed part was trimmed down on the extracted core, so each unit is a larger share of the tank |
| supply current with en low | below 1 uA | 0.61 to 0.69 uA, but 3.75 uA at ff_hot | five times the other corners at the hot fast corner, as leakage would be, though which devices carry it was not measured. From `make datasheet` (`standby` bench). The search's own cells are not in it, because d_cosim draws no supply current |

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

`make samplers` runs the two track-and-holds and the comparator with the kit's passive corners
(res and cap high with ss, low with ff), built the same way as signoff builds its corners.
Before the level amplifier and the preamplifier, `make samplers SEEDS=20` gave a decision
threshold of -0.15 mV mean and 2.82 mV sigma over 20 mismatch seeds at tt, so 3 sigma was
8.44 mV. The table below is from that chain. The section on the decision chain has the figures of
the present one.

| corner | threshold | pedestal | droop over 1.4 us | comparator noise (estimate from `.noise`) |
|---|---|---|---|---|
| tt | -0.29 mV | -0.41 mV | 2 uV | 0.24 mV rms |
| ss_cold | -0.24 mV | -0.36 mV | 10 uV | 0.21 mV rms |
| ss_hot | -0.31 mV | -0.17 mV | -1 uV | 0.27 mV rms |
| ff_cold | +0.07 mV | -0.69 mV | 11 uV | 0.20 mV rms |
| ff_hot | -0.35 mV | -0.48 mV | 6 uV | 0.28 mV rms |

The comparator decides 0.21 to 0.48 ns after the strobe.

## Discharged holds at codes 0 and 1

Both hold capacitors used to start the search at 0 V, so the first track of each side pulled
vdet down and codes 0 and 1 were held about 10 mV low. The search now keeps both sides tracking
through the settle phase and closes them together 2.5 clocks before code 0's detector reset.
The `cal_ld_high` bench shows the case with a board inductor 5% high (8.4 nH), where code 0 is
the right one at the cap-high corners. On the schematic core at ss_cold, a copy of the search
without the fix locked code 2 (2.15% off, codes 0, 1 and 2 held at 0.426, 0.425 and 0.431 V),
and with the fix code 0 (0.21%, held at 0.436, 0.435 and 0.432 V). The `centre_ld_high` row
checks it at ss_cold and ss_hot on every CI run. Without the fix the centre still falls inside
3%, so the loss is in accuracy, not in the row.

## Detector in the rf bench

`rf` now loads `ld` with the real peak_det (disabled, as after done) in place of 50 fF. On the
schematic core the centres rose about 0.5% (code 7 at 925.2 MHz, against 924.7 MHz in `cal`),
the gain fell 0.04 to 0.07 dB, and S11 and the noise figure did not move.

## Detector margin over the comparator's offset

The `cal` post script reads every code's held level at its strobe and every code's centre from
an AC run after done, and prints `offset_margin_mv`, the best code's level less the highest level
of any code centred more than 3% from the carrier. Its row first asked for 3 sigma of the
samplers' threshold (8.5 mV). Before the level amplifier and the preamplifier, on the extracted
core (`signoff sim signoff/rfid_lna.toml cal`):

| corner | found code | far code | margin |
|---|---|---|---|
| tt | 7 (0.24%) | 4 (3.23%) | 11.78 mV |
| ss_cold | 2 (0.36%) | 5 (3.04%) | 10.27 mV |
| ss_hot | 2 (0.38%) | 5 (3.02%) | 9.05 mV |
| ff_cold | 14 (0.32%) | 9 (3.95%) | 20.58 mV |
| ff_hot | 14 (0.30%) | 10 (3.00%) | 9.16 mV |

The margin is set by whichever code lands just past 3%, so it jumps between corners. Three
changes to raise the detector's slope were tried in a scratch deck, measured as the step of the
held level between neighbouring codes at tt: half the bleed current (9.99 to 10.51 mV), the
follower, reset follower and replica bodies tied to their sources, which needs a deep n-well
(11.04 mV), and both together (11.47 mV, and +7% at the ff rc-high crossing). The follower's
incremental gain of about 0.57 limits the slope, and the gain was too small for the change. The
other lever is a larger comparator pair, which costs the kickback headroom at ss_cold described
above. Neither was made. The decision chain below replaced both.

One of the ten mismatch seeds at tt (sample 2) now locks code 5, 2.20% off, while code 7 is held
5.5 mV higher, which is about 2 sigma of the threshold. The same sample with the search before
the settle change locks the same code. The seeds fall on other devices since the extraction
renumbered them, so the worst seed of the schematic (0.63%) is not comparable.

## Decision chain

The margin above was about three sigma of the threshold, and five of CI's ten seeds at tt locked
a code other than the best one. We raised the level difference between codes with gain in the
shared path, and cut the threshold's spread with a preamplifier ahead of the latch.

`level_amp` sits between the detector and both holds. It amplifies vdet against `vref`, the
source of the detector's reset follower, which sits at the no-signal level and sees no tone. Its
offset and drift are common to both holds, so they cancel at the comparator. It is a PMOS pair
at 0.15 um length with its bodies on the tail, into a 1.2 kohm res_high_po load and a 0.5 pF MIM to
vss. The vdet side is twice as wide as the `vref` side, so with no tone it takes most of the tail.
The output then sits low (0.17 to 0.26 V) and its ceiling is about four times that level, which
is lowest where the headroom is tightest. The amplifier draws 0.93 mA at tt during the search and
nothing after done, because its enable is `det_en`.

| corner | no-signal output | small-signal gain | ceiling |
|---|---|---|---|
| tt | 0.223 V | 1.79 | 0.84 V |
| ss_cold | 0.171 V | 1.90 | 0.61 V |
| ss_hot | 0.238 V | 1.78 | 0.81 V |
| ff_cold | 0.194 V | 1.69 | 0.85 V |
| ff_hot | 0.257 V | 1.54 | 0.93 V |
| ss, -40 C, 1.7 V, res and cap low | 0.161 V | 1.75 | 0.56 V |
| ff, 85 C, 1.7 V, res and cap low | 0.208 V | 1.34 | 0.76 V |
| ff, 85 C, 1.7 V, res and cap high | 0.218 V | 1.44 | 0.82 V |

These come from a DC sweep of vdet against `vref` in a short design deck (peak_det, level_amp
and both holds with a tone stand-in), which is not kept in the project.

`preamp` sits between the holds and the StrongARM. The holds drive only PMOS source followers
(1200/0.2 um, body at vdd) with fixed currents, which feed an NMOS pair in weak inversion and a
PMOS folded cascode into 4.5 kohm loads to vss. Its gain is 5.0 at tt (3.6 to 5.2 over the corners
and crossings), its output common mode 0.13 V, and it draws about 0.39 mA during the search and
nothing after done. It settles to 65 uV of a 2 mV step, referred to its input, in the 5 ns
between the free side opening and the strobe. The strobe's kick on the holds fell from 65 mV to
0.51 mV, so the held levels no longer need room for it. The StrongARM's own kick now lands on
the preamplifier's outputs (0.94 V at tt), after the decision. The `cal` run at ss_cold, where
that kick once stalled the latch, calibrates normally.

| figure | before | after | run |
|---|---|---|---|
| threshold sigma, 20 seeds at tt | 2.82 mV | 1.31 mV | `make samplers SEEDS=20`, before the level amplifier was added to the bench |
| threshold mean, 20 seeds at tt | -0.15 mV | -0.88 mV | the same |
| threshold sigma, 20 seeds at tt, with the level amplifier | | 1.80 mV | `make samplers SEEDS=20` (5000 CPU-seconds, 26 minutes on 4 jobs) |
| threshold mean, the same | | -0.06 mV | the same |
| kick on the holds at the strobe | 65 mV | 0.51 mV | `make samplers` at tt |
| droop of the held side over 1.4 us | 2 uV | 64 uV, rising | the same |
| strobe to decision | 0.28 ns | 0.47 ns | the same |
| comparator noise, referred to the input | 0.24 mV rms | 0.34 mV rms | `comparator_noise.sp`, an estimate from `.noise` of the preamplifier and the linearised latch |

The preamplifier's own offset is 0.98 mV sigma over 20 seeds of its operating point, shared about
equally between the followers, their current sources and the NMOS pair, and the latch's offset
divided by the preamplifier's gain makes up most of the rest. With the level amplifier ahead of
the holds in the bench, as in the IP, the sigma rose to 1.80 mV and the mean moved to -0.06 mV.
The amplifier is common to both holds, and why it widens the spread was not found. The held
levels now sit near 0.45 V at tt instead of 0.3 V, where the preamplifier's offset may differ, but
that was not run. The specification's aim for this work was 1.4 mV, so the sigma stands in
`signoff/pending`. The detector_margin row rises to six times 1.80 mV, 10.8 mV.

With both stages, `cal` on the extracted core (`signoff sim signoff/rfid_lna.toml cal --corner C
--samples 0`, one run at each corner):

| corner | found code | nearest code | far code | margin | highest held level |
|---|---|---|---|---|---|
| tt | 7 (0.24%) | 7 | 4 | 21.93 mV | 0.450 V |
| ss_cold | 2 (0.36%) | 2 | 5 | 24.78 mV | 0.392 V |
| ss_hot | 2 (0.38%) | 2 | 5 | 22.78 mV | 0.356 V |
| ff_hot | 13 (0.51%) | 14 | 10 | 18.06 mV | 0.460 V |

At ff_hot codes 13 and 14 are held at 0.4602 V both, because the carrier lies between their
centres (0.51% and -0.30%), and the search kept the first. The supply current after done and the
done time did not move (3.27 mA and 1.6252 us at tt).

At the crossings, `make crossings` ran the whole chain with both stages on commit 809e2a0 (merged
extraction, below). The middle column is the chain before either stage, and the next the level
amplifier alone, each from one `signoff sim` run on the configuration that `make crossings`
writes:

| crossing | found code | margin, no stage | margin, level amplifier | margin, both stages | highest held level |
|---|---|---|---|---|---|
| ss, -40 C, 1.7 V, res and cap low | 13 (0.49%) | 16.58 mV | 28.70 mV | 28.16 mV | 0.410 V |
| ff, 85 C, 1.7 V, res and cap low | 13 (0.52%) | 8.50 mV | 14.33 mV | 14.34 mV | 0.365 V |
| ff, 85 C, 1.7 V, res and cap high | 2 (0.51%) | 8.02 mV | 12.78 mV | 12.77 mV | 0.351 V |
| ss, 85 C, 1.7 V, res and cap low | 13 (0.52%) | 12.8 mV | 23.02 mV | 22.71 mV | 0.356 V |

The preamplifier's gain falls to about 3.6 at the low end of the crossings, and the review
estimated about 0.3 V of headroom for its follower current sources at the ss, -40 C crossing
(R39), yet the search
locks the same codes there and every margin stays within 0.6 mV of the level amplifier's
alone. The highest held level, 0.410 V at the ss, -40 C crossing with passives low, is well
under the 0.5 V where the StrongARM's PMOS pair starts to stall at ss_cold.

The held levels carry numerical error from the 20 ps step of the transient. Against a 10 ps run
of the old deck they read up to 0.7 to 0.8 mV off, tilted across the codes, so every margin here
carries about 0.7 mV of it. The smallest margin, 12.77 mV, is 2.0 mV above its 10.8 mV bound, so no
10 ps check was needed.

### Mismatch seeds

The ten fixed seeds of CI's `cal` run at tt, with the code that each locks and the code whose
centre lies nearest the carrier:

| seed | nearest code | before: locked code | before: centre error | after: locked code | after: centre error | merged extraction: locked code | merged extraction: centre error |
|---|---|---|---|---|---|---|---|
| 1 | 7 | 8 | 0.89% | 7 | 0.24% | 7 | 0.24% |
| 2 | 7 | 5 | 2.20% | 7 | 0.23% | 7 | 0.25% |
| 3 | 7 | 6 | 1.17% | 7 | 0.24% | 7 | 0.23% |
| 4 | 7 | 7 | 0.24% | 7 | 0.24% | 7 | 0.23% |
| 5 | 7 | 6 | 1.16% | 7 | 0.23% | 7 | 0.24% |
| 6 | 7 | 7 | 0.24% | 7 | 0.24% | 6 | 1.17% |
| 7 | 7 | 7 | 0.24% | 6 | 1.17% | 7 | 0.23% |
| 8 | 7 | 6 | 1.17% | 7 | 0.24% | 7 | 0.23% |
| 9 | 7 | 7 | 0.24% | 7 | 0.24% | 7 | 0.23% |
| 10 | 7 | 7 | 0.24% | 7 | 0.24% | 7 | 0.24% |

Before is the `cal` bench with the detector feeding the holds directly and no preamplifier
(`signoff sim signoff/rfid_lna.toml cal --corner tt`, transient ended 275 ns after done). After is
CI's run of the merged chain on a fresh clone. Nine seeds then locked the nearest code, and seed 7
locked its neighbour, code 6, 1.17% off, with code 7 held 2.4 mV higher. That is 1.3 sigma of the
threshold, so a neighbour still loses now and then. A far code no longer wins, because its
margin (19.7 mV at the least) is about eleven times the sigma.

The last two columns are CI's run of a77f203, with each transistor's fingers merged into one
device. A merged device takes one mismatch draw for its area where its fingers took one each,
and every draw after it in the netlist moves, so a seed number names another sample than before.
The statistics stay. Nine seeds lock code 7 and seed 6 locks code 6 (1.17%), with code 7 held
2.5 mV higher, and the least margin over a far code is 19.47 mV.

### Failures met in the decision chain

| failure | cause | fix |
|---|---|---|
| level_amp's gain was 0.2 to 0.8 with its tail in triode | at 0.5 um length the PMOS threshold is about 1.0 V at tt and 1.12 V at ss_cold, so the pair's sources sat 1.5 V up | 0.15 um length, where the threshold falls to 0.68 V at tt and 0.90 V at ss_cold |
| a symmetric pair saturated before the tone level at the ss, -40 C crossing | with a 50/50 split the output's ceiling is only twice its no-signal level, and a degeneration resistor that fixed it cut the gain to 1.1 | the vdet side twice as wide, with no degeneration |
| the held level settled to only -100 uV at ss_hot | a 1 pF ripple filter on the 1.4 kohm load behind a 1.6 kohm switch and 1.5 pF hold | 0.5 pF, -75 uV |
| carrier ripple left 0.3 to 0.7 mV of random error per code on the held level | the track closes at a different carrier phase in each code, and vamp carried 6 to 14 mVpp of 920 MHz | the 0.5 pF filter, which leaves about 0.3 mV |
| a held side followed the free side's later steps by 1.4 to 7% | a differential pair on the holds carries tail and drain charge that depends on the other input | source followers with fixed currents at the preamplifier's inputs, so each held node sees its own voltage only |
| the preamplifier's offset was 2.2 mV | the follower current sources and the fold sources ran at low overdrive with small area | a larger ratio of pair current to load current, and larger devices, for 0.98 mV |
| a follower pole at 32 MHz | a 400 um2 NMOS pair on the followers' outputs | a 100 um2 pair and followers at 10 units of current, about 160 MHz |
| the preamplifier's bias never settled in the bench | mirror gates at 8 um length put about 37 pF on the bias node, fed with 6 uA | 4 um units, a 4-unit reference and a start-up pull-down switched by en |

## Stability and start-up

The LNA is the only amplifier in the IP, and it has no designed feedback loop. Its internal
paths (Cgd of M1 and M2, the degeneration Ls, the tank and the bank) are covered by the
`stability` row, Edwards-Sinsky mu of at least 1 from 0.1 to 5 GHz over all 16 codes, which
reads 1.001 to 1.002 at every corner and crossing. The StrongARM uses positive feedback on
purpose, and what matters there is that it resolves (0.21 to 0.48 ns in the samplers bench).
The detector's follower is a single local stage.

No block is self-biased. The mirror is Rref from vdd through the enable PFET into
diode-connected M3, and the detector bias is a divider of rtop, diode-connected xrep and rbot
from vdd. Each is a resistor into a diode, with one operating point and no zero-current state,
so neither needs a start-up circuit. Every `cal` run ramps the supply from 0 V with en high and
calibrates at every corner.

## Crossings

`make crossings` runs each block's shortest bench once at the four crossings that the
specification's ranges allow, with lna_core and tank_bank extracted, and writes
build/crossings/summary.md. It is not part of CI. Rows that hold at every corner are judged
there, while stretch rows and rows bound to named corners (such as the 13.5 mV margin at ss_hot
and the supply current at tt) are printed only. The last run was on commit 809e2a0, the chain
with the level amplifier and the preamplifier and the merged extraction, and took 34
CPU-minutes (14 minutes on 3 jobs).

| crossing | rf | samplers | cal |
|---|---|---|---|
| ss, -40 C, 1.7 V, res and cap low | S11 -13.3 dB, NF 1.42 dB, mu 1.002 | threshold 0.28 mV, decision 0.60 ns | code 13, 0.49%, margin 28.2 mV |
| ff, 85 C, 1.7 V, res and cap low | S11 -13.8 dB, NF 2.06 dB, mu 1.002 | threshold 0.03 mV, decision 0.41 ns | code 13, 0.52%, margin 14.3 mV |
| ff, 85 C, 1.7 V, res and cap high | S11 -13.6 dB, NF 2.70 dB, mu 1.001 | threshold 0.02 mV, decision 0.47 ns | code 2, 0.51%, margin 12.8 mV |
| ss, 85 C, 1.7 V, res and cap low | S11 -13.1 dB, NF 2.35 dB, mu 1.002 | threshold 0.03 mV, decision 0.48 ns | code 13, 0.52%, margin 22.7 mV |

Every row that holds at every corner is met at every crossing, `detector_margin` (10.8 mV)
included. Before the level amplifier and the preamplifier the margin missed its then 8.5 mV
bound at the two ff crossings on 1.7 V (8.50 and 8.02 mV), where a far code lands at 3.01 to
3.04% with its level just below the best. At the cap-low crossings code 14 lies nearest the
carrier and is held 0.1 to 0.3 mV above code 13, inside the threshold's spread, so the search
keeps code 13 (0.49 to 0.52%), and codes 14 and 15 stay spare.

## Differential variant

`rfid_lna_diff` is the same IP for a reader without a balun. Two lna_core_half halves (Half-current
core, below), each matched to 50 ohm by its own board Lg and Ls, take a balanced 100 ohm source, and a tank_bank on each tank
node takes the one code from the one code_mux. `peak_det_diff` has a follower on each half into
one `vdet`, and `level_amp_diff`, the two holds, the preamplifier, the StrongARM and the search
follow as in `rfid_lna`. Its benches are `cal_diff` (the search on a balanced -25 dBm carrier, 50.3
mV of differential EMF, with Ld_n 1% below Ld_p) and `rf_diff` (AC and noise into the mixer loads
at every code, with Ld_n 1% above and below Ld_p). Both run in CI at the five corners.

### Detector on both halves

A balanced carrier leaves each half at -28 dBm. With two followers into one `vdet` the larger of
the two antiphase sines charges `vdet`, so the detector sees one half's amplitude, and the two
followers sharing one bleed act as one follower with half the bleed. We measured that first with
the single-ended `cal` bench on a scratch copy, with 25.15 mV of EMF and the vdet bleed at about
half its current (l=2.1 for l=1, which carried 0.52 to 0.53 of the vref bleed's current):

| corner | code | margin | highest held level |
|---|---|---|---|
| ff_hot | 13 | 12.04 mV | 0.417 V |
| ff, 85 C, 1.7 V, res and cap low | 13 | 9.59 mV | 0.334 V |
| ff, 85 C, 1.7 V, res and cap high | 2 | 8.38 mV | 0.327 V |

That is what the review expected (12.1, 9.6 and 8.6 mV). The first cut of `rfid_lna_diff`, with the
two followers, one bleed and the single-ended `level_amp`, did a little better than this proxy but
missed the 10.8 mV bound at ss_hot, where the detector is deepest in its square-law range:

| corner | first cut: code | first cut: margin |
|---|---|---|
| tt | 7 | 19.21 mV |
| ss_cold | 3 | 20.38 mV |
| ss_hot | 2 | 10.35 mV |
| ff_cold | 14 | 22.76 mV |
| ff_hot | 14 | 15.60 mV |
| ff, 85 C, 1.7 V, res and cap low | 14 | 12.51 mV |
| ff, 85 C, 1.7 V, res and cap high | 2 | 10.71 mV |

Each is one `signoff sim signoff/rfid_lna.toml cal_diff --corner C --samples 0` on commit 0d1f874
(the crossings through a generated configuration, as `make crossings` builds it).

Two changes fixed it. `peak_det_diff` now gives each follower a bleed of its own, and the vref
side has two bleeds and a follower four times the unit, so that each follower runs at the
single-ended density and the no-signal difference vdet less vref stays within 1 mV of
`peak_det`'s (-28.0 mV at tt for both). `level_amp_diff` keeps `level_amp`'s pair and tail, with a
2.6 kohm load for 1.2 kohm and an output sink that takes an eighth of the tail back out, so that
the no-signal output stays within 13 mV of `level_amp`'s at every corner while the gain rises 1.5
to 1.75 times at the levels the search sees:

| corner | no-signal output, level_amp and level_amp_diff | small-signal gain, level_amp and level_amp_diff |
|---|---|---|
| tt | 175 and 170 mV | 1.63 and 2.32 |
| ss_cold | 129 and 126 mV | 1.70 and 2.64 |
| ss_hot | 184 and 187 mV | 1.59 and 2.43 |
| ff_cold | 160 and 147 mV | 1.59 and 2.09 |
| ff_hot | 209 and 202 mV | 1.43 and 1.86 |

These come from DC and AC runs of the detector and the amplifier alone, with signoff's own
`.spiceinit`.

`cal_diff` with both changes, on commit 3bea190, gave the figures below. CI's run of df035e4 gave
the same at the five corners, and the crossings were run outside CI:

| corner | code | worse half's centre error | margin | highest held level | gain | done |
|---|---|---|---|---|---|---|
| tt | 7 | 0.75% | 29.03 mV | 0.431 V | 23.62 dB | 1.6252 us |
| ss_cold | 3 | 0.74% | 34.24 mV | 0.404 V | 23.16 dB | 1.6253 us |
| ss_hot | 2 | 0.90% | 16.10 mV | 0.353 V | 22.55 dB | 1.6253 us |
| ff_cold | 14 | 0.32% | 31.98 mV | 0.488 V | 23.75 dB | 1.6252 us |
| ff_hot | 14 | 0.30% | 22.01 mV | 0.421 V | 23.44 dB | 1.6252 us |
| ff, 85 C, 1.7 V, res and cap low | 14 | 0.28% | 18.08 mV | 0.346 V | 23.30 dB | 1.6252 us |
| ff, 85 C, 1.7 V, res and cap high | 2 | 1.03% | 15.15 mV | 0.323 V | 22.91 dB | 1.6252 us |
| ss, -40 C, 1.7 V, res and cap low | 14 | 0.31% | 30.51 mV | 0.438 V | 23.40 dB | 1.6253 us |

The least margin is 4.3 mV above the bound, so no 10 ps check was needed. At ss_hot and at the
crossing with passives high the search keeps code 2 where code 3 has the nearest differential
centre, because their held levels differ by 0.1 mV. The highest held level plus the
preamplifier's 0.5 mV kick stays at 0.44 V at the ss, -40 C crossing, under the StrongARM's 0.5 V.
The n half, with the smaller Ld, always sits farther from the carrier (926.9 against 922.2 MHz at
tt).

### Recorded cases

`make diff-cases` runs three cases at tt outside CI. On commit d901cbc, the circuit of the last
CI run, the ten mismatch seeds ran `cal_diff` and `rf_diff` at the same seed, so each row of the
table below is one draw of mismatch:

| seed | supply current after done | gain between the halves | phase error |
|---|---|---|---|
| 1 | 3.562 mA | 0.336 dB | 4.22 degrees |
| 2 | 3.733 mA | 0.318 dB | 4.24 degrees |
| 3 | 3.759 mA | 0.383 dB | 4.19 degrees |
| 4 | 3.704 mA | 0.341 dB | 4.20 degrees |
| 5 | 3.530 mA | 0.374 dB | 4.25 degrees |
| 6 | 3.805 mA | 0.367 dB | 4.17 degrees |
| 7 | 3.636 mA | 0.340 dB | 4.28 degrees |
| 8 | 3.793 mA | 0.361 dB | 4.28 degrees |
| 9 | 3.692 mA | 0.342 dB | 4.24 degrees |
| 10 | 3.938 mA | 0.341 dB | 4.17 degrees |

No seed is over the specification's 4.4 mA, and every row of both benches is met at every seed.
The highest, 3.94 mA, is 6.4% over the nominal 3.70 mA. The seeds were checked to be the same draw
in both benches by printing the transistors' mismatch offsets from an operating point of each at
seeds 1 and 2. The other two cases, on the same commit:

- **Ld_n 2% and Lg_n 1% from Ld_p and Lg_p.** `cal_diff_ld2` (both low) still locks code 7, with
  the worse half 1.24% off and a margin of 31.45 mV. `rf_diff_ld2` (both either side) breaks three
  rows, as the review expected: common-mode rejection 16.66 dB (bound 20 dB), imbalance 0.64 dB
  (0.5 dB) and phase error 8.41 degrees (5 degrees). Noise figure (1.89 dB) and Sdd11 (-24.0 dB)
  hold. So the datasheet asks for an Ld pair matched within 1% and an Lg pair within 0.5%.
- **A common-mode carrier 6 dB below each half's share,** in antiphase with the tone on the p
  line (`cal_diff_cm`). The search still locks code 7, with a margin of 44.36 mV and a highest
  held level of 0.537 V.

With two full-current lna_core halves (ccf7775), the ten seeds read 6.22 to 6.99 mA and every seed
locked code 7 with margins of 28.25 to 29.69 mV. The common-mode deck at the ss, -40 C crossing
with passives low and at ff_cold locked code 14 both times, with 0.553 and 0.628 V held, where a
DC sweep of the preamplifier alone shows its gain 7% down at 0.553 V (3.9 against 4.2).

The seeds alone took 42.1 CPU-minutes and 21.8 minutes of wall time, two at a time, on the first
cut of the half (4a42b45, `/usr/bin/time`). One seed costs about 3.5 CPU-minutes of `cal_diff` and
15 CPU-seconds of `rf_diff`.

### rf_diff

`rf_diff` instantiates `rfid_lna_diff` itself, with `cal_bypass` at 1 and the code on `code_in`,
so the code reaches both banks through code_mux as in a reader. With no clock the search's outputs
read zero at the operating point, which leaves the detector off as after done. The post script
checks only that code_mux's outputs spell the code, and leaves each bank's wiring to the phase
row. Every figure is the worse of Ld_n 1% high and 1% low, with Lg_n 0.5% off in the same
direction. CI's figures on the extracted lna_core_half, from its run of d901cbc:

| corner | code | noise figure | Sdd11 | common-mode rejection | imbalance | phase error | mu |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.87 dB | -24.65 dB | 22.71 dB | 0.32 dB | 4.19 degrees | 1.0016 |
| ss_cold | 2 | 1.82 dB | -12.83 dB | 22.69 dB | 0.26 dB | 4.22 degrees | 1.0014 |
| ss_hot | 2 | 2.86 dB | -11.23 dB | 22.66 dB | 0.26 dB | 4.23 degrees | 1.0013 |
| ff_cold | 14 | 1.26 dB | -11.44 dB | 22.74 dB | 0.33 dB | 4.15 degrees | 1.0021 |
| ff_hot | 14 | 1.93 dB | -12.44 dB | 22.79 dB | 0.33 dB | 4.13 degrees | 1.0020 |

With full-current lna_core halves and Ld_n alone off (CI's run of df035e4) the phase error was
3.65 to 3.71 degrees, so Lg_n's 0.5% adds about half a degree.

The noise figure is that of a 100 ohm balanced source. ngspice refers `inoise` to one volt of the
driving source, which here is half the differential EMF, so the script scales it by two before it
removes both source resistors' share and restores it at 290 K. A known-answer case in
`tests/test_balanced.py` (a differential shunt resistor) checks this at 27 and 85 C. Common-mode
rejection is the differential gain over the gain from the mean of the two input voltages to the
differential output, both as voltage ratios, at the code of highest differential gain. It reads
6 dB under the mixed-mode ratio Sdd21 over Sdc21 of the same halves, and the worst over all codes
is printed beside it. Differential mu comes from the four-port with 50 ohm on every port, through
scikit-rf's `se2gmm` with the ports in the order port_p, port_n, rfout_p, rfout_n.

The planted fault `bank_bits_swapped` swaps bits 1 and 2 of bank n in the top netlist.
`rf_diff` at tt runs to the end on it and reads a phase error of 12.6 to 16.4 degrees at every code
where the two bits differ, and an imbalance of 1.22 dB.

### Half-current core

Two lna_core halves at full current drew 6.51 mA after done at tt, over the specification's
4.4 mA. Each half is now `lna_core_half`, which keeps lna_core's M1 (80 um in 40 fingers), M2 and
M3 and runs them at about 0.56 of the current (M3 was later stacked, The reference device under
mismatch, below). Only the reference resistors grow (Rref1 8.6 um and
Rref2 13.6 um of 0.69 um high-po, against 3.95 and 5.5 um), so M1 carries 1.74 mA at tt with a gm
of 17.9 mS, 0.77 of lna_core's. We kept the widths because Ct is mostly Ce's MIM, which the kit
moves by +11.5% and -11.1% at the cap corners while Cgs moves by about 4%. A core scaled down in
width would leave even more of Ct to the MIM, raise the input Q and miss Sdd11 at ss_hot and ff_cold
together.

Ls stays 3.3 nH, so each half's gain and the tone at `ld_p` and `ld_n` stay close to those of
lna_core. Cin shrinks to six MIM squares of 26.8 um (about 8.6 pF), and the board's Lg is sized
from Ct in series with Cin. The two halves join `vbn`, so both M3s and both reference strings set one
gate voltage and the halves differ only by their own M1s. `vbn` sits near 0.86 V instead of
0.93 V, so the four bleeds of `peak_det_diff`, which take `vbn`, are widened from 0.42 to 0.68 um
to keep their currents at tt.

Re(Zin) is gm Ls / Ct, which falls at ss_hot (low gm, more MIM) and rises at ff_cold, while the
MIM's spread turns the loop's reactance either way, so Ce and Lg can only centre the two corners
against each other. `rf_diff` and the half alone (`core_s11_half`) were run at ss_hot and ff_cold
with Ce and Lg edited in a scratch copy (`signoff sim`, one corner a run):

| Ce side | Lg | netlist of the half | Sdd11, ss_hot | Sdd11, ff_cold | noise figure, ss_hot |
|---|---|---|---|---|---|
| 20 um | 29.5 nH | schematic | -23.89 dB | -6.73 dB | 2.45 dB |
| 22 um | 27.5 nH | schematic | -13.28 dB | -9.47 dB | 2.93 dB |
| 23 um | 26 nH | schematic | -11.76 dB | -10.63 dB | 3.18 dB |
| 23 um | 26.5 nH | schematic | -10.94 dB | -11.16 dB | 3.24 dB |
| 23 um | 26 nH | extracted | -7.29 dB | -20.40 dB | 3.86 dB |
| 21.5 um | 26.5 nH | extracted | -10.01 dB | -13.11 dB | 3.19 dB |
| 20 um | 28 nH | extracted | -12.98 dB | -10.23 dB | 2.76 dB |
| 20 um | 29 nH | extracted | -11.23 dB | -11.44 dB | 2.86 dB |
| 20 um | 30 nH | extracted | -9.75 dB | -12.82 dB | 2.98 dB |

The drawn gate wiring of M1's 40 fingers adds about what 3 um of Ce side would, so the sizing
found on the schematic (Ce 23 um, Lg 26.5 nH) put the drawn half at -7 dB at ss_hot. Ce 20 um with
Lg 29 nH is centred on the extraction, and the half alone then reads -11.62 dB at ss_hot and
-11.72 dB at ff_cold against our -11 dB row. On the schematic alone it misses at ff_cold, as the
first line of the table shows, and only the extraction is signed off.

CI's run of d901cbc gives the variant on the extracted half:

| corner | code | worse half's centre error | margin | highest held level | gain | supply current after done |
|---|---|---|---|---|---|---|
| tt | 7 | 0.72% | 28.78 mV | 0.437 V | 23.48 dB | 3.70 mA |
| ss_cold | 2 | 0.85% | 27.74 mV | 0.402 V | 22.72 dB | 2.85 mA |
| ss_hot | 2 | 0.88% | 15.94 mV | 0.360 V | 22.14 dB | 3.01 mA |
| ff_cold | 14 | 0.37% | 31.61 mV | 0.499 V | 23.66 dB | 4.57 mA |
| ff_hot | 14 | 0.34% | 22.07 mV | 0.430 V | 23.32 dB | 4.75 mA |

`d_cosim` draws no current for the search's cells, which `make logic-power` puts at 0.17 mA during
the search and 0.15 mA after done at the typical Liberty with the clock still running, so the chip
would draw about 3.85 mA after done at tt. The two halves' IIP3 on transistors is -0.13 dBm at tt and
-1.08 dBm at ss_hot against the specification's -12 dBm (`make iip3-transistors` on d901cbc, 5.5
CPU-minutes a corner), 2 to 4 dB above the single-ended core's own, because each half carries half
the power.

### The reference device under mismatch

Both halves take their gate bias from one `vbn`, set by the two M3 diodes and their reference
strings, so a threshold offset of M3 moves both M1 currents together, while M1's own offsets average
over the two halves. In this install the kit's `nfet_01v8` draws its mismatch as one `delvto` term,
3.356 mV um over sqrt(l w mult) times (0.008 8/l + 0.992)(0.035 7/w + 0.965)(0.001 56/(w l) + 0.999)
with w the total width (its oxide term is commented out). That is 8.25 mV for the first M3 (3.05 by
0.15 um) and 1.34 mV for M1, so M3 set the spread of the variant's current.

`make -j3 idd-seeds` measures that spread. Each seed is an operating point of `cal_diff`'s own
netlist (benches/cal_diff_netlist.sp, which both decks include), where `d_cosim` holds the search's
outputs at zero, so fast and det_en are low as after done. On 75c428a the operating point reads
3.6417 mA at tt, and a scratch copy of `cal_diff` with no tone reads 3.6423 mA after done, so the
calibration tone alone adds the rest of `cal_diff`'s 3.7007 mA. The bench takes that share (0.059
mA) from a nominal `cal_diff` run and adds it to every seed. It runs 100 batches of two seeds, and
batch S draws the seeds 10000 S + 1 and 10000 S + 2, so `make idd-confirm IDD_BATCH=S` runs
`cal_diff` at exactly the seeds of one batch. Each seed's thresholds come from `show` and are
compared with the nominal run. A stack's threshold is the mean of its devices'. Seeds 1 and 2 read
3.560 and 3.734 mA, where `make diff-cases` had read 3.562 and 3.733 mA from `cal_diff` on d901cbc.

| figure, 200 seeds at tt, extracted half | one M3 of 3.05 um (75c428a) | two of 8.16 um in series (fd851d6) |
|---|---|---|
| supply current after done, nominal | 3.701 mA | 3.693 mA |
| mean and sigma over the seeds | 3.699 and 0.151 mA | 3.692 and 0.073 mA |
| mean plus four sigma | 4.303 mA | 3.982 mA |
| the same with the search's 0.151 mA after done | 4.454 mA | 4.133 mA |
| M3's threshold offset, sigma, halves p and n | 7.97 and 8.20 mV | 3.02 and 3.12 mV (mean of the stack) |
| the kit's sigma for that M3 | 8.25 mV | 4.47 mV a device, 3.16 mV for the mean of two |
| M1's threshold offset, sigma, halves p and n | 1.25 and 1.34 mV | 1.24 and 1.23 mV |
| `vbn` offset, sigma | 4.63 mV | 2.03 mV |
| M1's current, sigma, each half | 0.076 and 0.079 mA | 0.039 mA |
| highest seed | 240001, 4.115 mA | 580002, 3.897 mA |

Both columns are `make -j3 idd-seeds` at the commits named, and a sigma from 200 seeds is uncertain
by about 5%. The search's current is `make logic-power`'s figure after done with the clock running
(typical Liberty). The measured sigmas of M3 and M1 lie 0 to 8% below the kit's. The run took 654 s
of CPU time (user plus system, 216 s of wall time on three cores), of which one nominal `cal_diff`
run is about 205 s, and the first one 740 s (252 s). One batch of two operating points costs about 5
s. `make idd-confirm` costs two `cal_diff` runs, about 7 CPU-minutes (215 s of wall time on two
cores). The highest seeds run as `cal_diff`:

| seed | M3 | this bench | `cal_diff` idd_done_ma | difference |
|---|---|---|---|---|
| 240001 | one of 3.05 um | 4.1148 mA | 4.1079 mA | -0.007 mA |
| 240002 | one of 3.05 um | 3.8427 mA | 3.8401 mA | -0.003 mA |
| 580002 | two of 8.16 um | 3.8972 mA | 3.8937 mA | -0.004 mA |
| 580001 | two of 8.16 um | 3.7598 mA | 3.7586 mA | -0.001 mA |
| 410001 | two of 8.16 um | 3.8523 mA | 3.8497 mA | -0.003 mA |
| 410002 | two of 8.16 um | 3.6212 mA | 3.6225 mA | +0.001 mA |
| 20002 | two of 8.16 um | 3.8423 mA | 3.8398 mA | -0.003 mA |
| 20001 | two of 8.16 um | 3.8231 mA | 3.8209 mA | -0.002 mA |

Each pair is one `make idd-confirm IDD_BATCH=S` after the run of its column (batches 24, 58, 41 and
2), and every seed of the last three batches locked code 7. The tone's share falls by a few
microamperes at the highest currents, so the bench reads a little high there.

The candidates were chosen on the schematic (`make -j3 idd-seeds IDD_SCHEMATIC=1` on scratch copies
of 45e9c88 with M3 edited), each with M3's width set so that `vbn` and M1's current at tt stay where
they were with Rref unchanged. At the first device's W/L the longer devices put M1 at 1.33 mA (6.1
by 0.3 um) and 1.07 mA (9.15 by 0.45 um), because a longer nfet's threshold is 84 to 111 mV lower,
and a stack of two 6.1 um devices put it at 2.11 mA. M1's current at each corner comes from the
nominal operating point of the same bench (`signoff sim benches/idd_seeds.toml idd_nominal --corner
C --schematic`), which gives the same figures as the merged extraction:

| M3 | gate area | kit's sigma | sigma of M3, p and n | M1 at tt | sigma of the current | mean plus four sigma, with the search | M1 at ss_cold, ss_hot, ff_cold, ff_hot |
|---|---|---|---|---|---|---|---|
| one of 3.05 by 0.15 um, nf 2 | 0.46 um2 | 8.25 mV | 8.47 and 8.86 mV | 1.741 mA | 0.173 mA | 4.572 mA | 1.328, 1.416, 2.151, 2.248 mA |
| one of 4.76 by 0.3 um, nf 4 | 1.43 um2 | 3.57 mV | 3.66 and 3.83 mV | 1.749 mA | 0.082 mA | 4.210 mA | 1.123, 1.301, 2.519, 2.387 mA |
| one of 5.88 by 0.45 um, nf 6 | 2.65 um2 | 2.40 mV | 2.46 and 2.58 mV | 1.774 mA | 0.061 mA | 4.171 mA | 1.059, 1.355, 2.451, 2.540 mA |
| two of 8.16 by 0.15 um in series, nf 6 | 2.45 um2 | 3.16 mV | 2.97 and 2.92 mV | 1.736 mA | 0.067 mA | 4.110 mA | 1.333, 1.333, 2.315, 2.265 mA |
| three of 12.68 by 0.15 um in series, nf 8 | 5.71 um2 | 2.02 mV | 1.98 and 1.94 mV | 1.749 mA | 0.053 mA | 4.081 mA | 1.335, 1.333, 2.360, 2.273 mA |

The long single devices do not share M1's short-channel threshold, so M1's current swings from 1.06
to 2.54 mA over the corners where the first M3 gave 1.33 to 2.25 mA. Stacks of M1-length devices
keep ss_cold and ff_hot where they were and lose the first M3's temperature slope, which takes M1 6%
lower at ss_hot and 8% higher at ff_cold. We took the stack of two, which leaves 0.14 mA under 4.25
mA on the schematic at less than half the area of the stack of three. Both devices are 8.16 um in 6
fingers of 1.36 um, drawn side by side beside M1 with the link between them on met2, and the merged
extraction keeps them as two devices in series. The cell grows from 144.7 to 149.5 um in width.
`vbn` at tt is 857.8 mV against 858.1 mV, so the bleeds of `peak_det_diff` keep their currents.

M1's lower current at ss_hot and higher one at ff_cold both moved the match away from 50 ohm, by
about 0.3 dB at each end (`rf_diff`, extracted): -10.93 dB at ss_hot and -11.21 dB at ff_cold with
Lg 29 nH, against -11.23 and -11.44 dB before. Lg then centres the two again:

| Lg | Sdd11, ss_hot | Sdd11, ff_cold | noise figure, ss_hot |
|---|---|---|---|
| 29 nH | -10.93 dB | -11.21 dB | 2.913 dB |
| 28.9 nH | -11.08 dB | -11.09 dB | 2.902 dB |
| 28.8 nH | -11.24 dB | -10.97 dB | 2.892 dB |

With 28.9 nH the half alone (`signoff run signoff/core.toml`, which passes DRC and LVS) reads -11.64
dB at ss_hot, -11.49 dB at ff_cold and -26.38 dB at tt. `rf_diff` at all five corners reads Sdd11
-24.27, -13.04, -11.08, -11.09 and -12.28 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot), a noise figure
of 2.902 dB at ss_hot, common-mode rejection of 22.65 dB or more, an imbalance of 0.331 dB at most,
a phase error of 4.24 degrees at most and mu of 1.0012 or more. `cal_diff` at tt locks code 7 with
the worse half 0.716% off, a margin of 28.79 mV, a gain of 23.48 dB and 3.693 mA after done. At
ss_hot it locks code 2, 0.883% off, with a margin of 15.46 mV (15.94 mV before) and a gain of 22.09
dB. These are `signoff sim signoff/rfid_lna.toml BENCH --corner C` on fd851d6.

lna_core keeps its M3, because CI's ten seeds of the single-ended `cal` read 3.14 to 3.55 mA, far
from 4.4 mA.

### Failures met in the variant

| failure | cause | fix |
|---|---|---|
| margin 10.35 mV at ss_hot and 10.71 mV at the ff, 85 C, 1.7 V crossing with passives high | each half sees 3 dB less tone, and the detector follows one half | `level_amp_diff` at about 1.5 times the gain |
| `vdet` sat about 32 mV above `vref` with no tone | two followers sharing one bleed each ran at half the single-ended density, which behind the new amplifier would lift every held level about 80 mV | a bleed per follower, with the vref side doubled to match |
| the first `level_amp_diff` gave only 1.19 to 1.26 times the gain | a high-po resistor of l=6 is 1.66 kohm, not 1.5 times l=4, and the pair's output device shunts a larger load, most at ff, hot | a load of l=10 and a sink of an eighth of the tail |
| a wider sink lowered the gain and the no-signal level | each step of sink width cost 3 to 5% of gain at a fixed load | a narrow sink at the edge of saturation |
| quick benches of the amplifier gave other figures than signoff | without `set ngbehavior=hsa` ngspice bins a multi-finger device on its total width, and the preamplifier's netlist fails to load | `SPICE_USERINIT_DIR` pointed at a signoff run's `spice/` folder |
| a second `rfid_lna_diff` in one deck stopped ngspice with a segmentation fault | two instances of the search's d_cosim model in one run ("Duplicate value 1 in cm_irreversible()") | `rf_diff` takes its four-port from the same instance, re-terminated by `alter`. It is listed in signoff/pending, and the cause was not investigated |
| negative mu in the first `rf_diff` | the drive sources of the two lines were written the wrong way round | turned round |
| `.noise` in `rf_diff` gave no spectra | `onoise_spectrum` and `inoise_spectrum` were not in `.save` | saved |
| the first cut of lna_core_half (Ce 20 um, Lg 29.5 nH, schematic) read Sdd11 -6.73 dB at ff_cold | Re(Zin) rose to about 69 ohm a half with the MIM low and gm high, and the loop turned capacitive | Ce and Lg centred between ss_hot and ff_cold |
| the schematic's centring (Ce 23 um, Lg 26.5 nH) read -7.3 dB at ss_hot on the drawn half | the gate wiring of M1's 40 fingers adds about what 3 um of Ce side would | Ce 20 um and Lg 29 nH, centred on the extraction |
| M3 as one device of 0.3 or 0.45 um at the first M3's W/L put M1 at 1.33 and 1.07 mA at tt | a longer nfet's threshold is 84 to 111 mV lower than at 0.15 um | width cut to 4.76 and 5.88 um, and both set aside because M1's current then spread from 1.06 to 2.54 mA over the corners |
| M3 as two 6.1 um devices in series put M1 at 2.11 mA at tt | the pair needed 22 mV more gate voltage than one device of the same W/L for the same reference current | 8.16 um a device |
| the stacked M3 moved Sdd11 by about 0.3 dB at ss_hot and ff_cold (-10.93 and -11.21 dB) | M1's current lost the first M3's temperature slope, 6% lower at ss_hot and 8% higher at ff_cold, and Re(Zin) follows gm | Lg 28.9 nH, which centres the two corners at -11.08 and -11.09 dB |

## The calibration tone's window

The search is specified at -25 dBm, while a reader's leaking carrier moves by several dB with its
antenna's match. The decision margin grows with the tone at `ld`, so the tone's window has a low
end, where the margin falls to six sigma of the threshold, and a top end, where the chain runs out
of range. `make tone-window` runs `cal` and `cal_diff` at -25 dBm and at both ends of the window at
the five corners and the four crossings of benches/corners.py, and writes
build/tone_window/summary.md. The two ends of each top are set in one table in
benches/tone_window.py, so the same target runs again when the chain changes.

Each run is judged as follows.

- At the low end every row of the bench must hold at that corner, and the margin must be at least
  10.8 mV. A margin within 1 mV of its bound is run again at a 10 ps step, and that run is judged.
- At the top end the found code must be the one found at -25 dBm with the same drive, the highest
  held level must stay under the ceiling of level_amp (or level_amp_diff) and of the hold, inside
  the preamplifier's input range and 30 mV under its 1 dB compression point, and the margin must be
  at least six times the threshold's sigma at that held level.
- The ceilings come from benches/stage_ranges.py, which sweeps each stage alone at the corner
  (about 20 CPU-seconds a corner). A level amplifier's ceiling is the output where its incremental
  gain has fallen to half its value at the detector's no-signal input, above which the step
  between neighbouring codes is halved. A hold's is the highest level that it still reaches within
  0.1 mV in its 45 ns of tracking. The preamplifier's gain is flat within 1% from 0.1 V to about
  0.4 V of common mode, its compression point is where it has fallen 1 dB from that plateau, and
  its range ends where it has halved. The 30 mV of room is about two sigma of the held level's own
  spread over the variant's 20 mismatch seeds (15 mV), or 0.3 to 0.5 dB of tone.
- The sigma at the top end comes from `make samplers SEEDS=20` with `SHIFT` taking the held levels
  up to the highest level held there: 1.87 mV at 0.720 V for the single-ended chain and 1.89 mV at
  0.608 V for the variant's (against 1.80 mV at the -25 dBm levels), so the top end's bound is
  11.2 and 11.33 mV.
- The variant's samplers bench (`make samplers VARIANT=diff`, benches/samplers_diff.sp) carries
  peak_det_diff, level_amp_diff and both lna_core_half cores for its `vbn`, so its bleeds run at the
  IP's current. Its sigma was measured on 7bd215b with the single M3 and was not run again with the
  stack, which moves `vbn` but not the offsets of the preamplifier and comparator.
- The variant's top end is found with `cal_diff_cm`'s drive, a common-mode carrier of a quarter of
  the differential EMF (6 dB below each half's share), in antiphase with the tone on the p line,
  because that raises the held levels most.

`make tone-window` on commit 5357971, with the stacked M3, gave these ends. All 64 runs and nine
stage sweeps took 232.0 CPU-minutes (13808 s user and 120 s system) and 32 minutes of wall time on
eight jobs.

| top | low end | smallest margin there | top end | what sets the top end |
|---|---|---|---|---|
| rfid_lna | -26 dBm | 10.94 mV at 20 ps, 11.48 mV at 10 ps (ff, 85 C, 1.7 V, res and cap high) | -22 dBm | level_amp's ceiling at the cold crossing (0.513 V held against 0.515 V) |
| rfid_lna_diff, with a common-mode share of 0.25 | -26 dBm | 11.99 mV (ff, 85 C, 1.7 V, res and cap high) | -25.5 dBm | the preamplifier's compression point at the cold crossing (0.528 V held against 0.595 V, and 0.568 V at -25 dBm) |

The low end is set by the fast, hot crossing at 1.7 V with the passives high for both tops, as R53
predicted from its 12.77 mV at -25 dBm, and at every other point the margin at -26 dBm is 12.36 mV
or more (single-ended) and 12.95 mV or more (variant). The single-ended top end at -22 dBm holds
everywhere with margins of 19 to 48 mV, and the found codes are those of -25 dBm.

The variant's window is narrow at the top. With the common-mode carrier, the cold crossing (ss,
-40 C, 1.7 V, res and cap low) holds 0.568 V already at -25 dBm, 27 mV under the preamplifier's
compression point of 0.595 V, which is inside the 30 mV room that the window asks for. The found
code, the margin (45.3 mV) and every row still hold there, so the search itself works at -25 dBm
with that share, and the window of -26 to -25.5 dBm is set by the stated room alone. At ss_cold and
at the fast crossing with the passives high the found code moves from 2 to 3 with the common-mode
carrier (0.77% and 0.62% off), and stays 3 up to -25.5 dBm. A balanced tone without the common-mode
share holds about 0.1 V lower (R55) and was not run to its own top end in this target.

The single-ended top end has about 0.5 dB of room before level_amp's ceiling. A scratch run of
`cal` at -21.5 dBm at the cold crossing, on 4174e85 with the same single-ended chain, held 0.525 V
against the ceiling of 0.515 V with code 13 and a margin of 17.05 mV, so codes near the best would
start to hold alike there. The held levels rise about 37 mV per dB at that crossing, so a small
change of the chain can move this end by 0.5 dB, and the target must run again whenever the chain
changes.

| failure met on the window | cause | fix |
|---|---|---|
| every run of the generated configuration ended in SIGNOFF ERROR | a configuration that includes benches/diff_cases.toml may not set another name | the window's configuration keeps the included name |
| the variant's top-end runs had no row to judge | `cal_diff_cm` has no rows of its own in our configurations | the generated configuration copies the variant's `cal_diff` rows onto it with their bounds |
| the variant's top end at ss_cold found code 3 against code 2 at -25 dBm | the common-mode carrier makes the n half, whose tank sits 0.5% higher, the larger one at the detector, so code 3 wins already at -25 dBm with that drive | the top end's code is compared with a -25 dBm run on the same drive |
| the variant's top end lies below -25 dBm with the common-mode share | the preamplifier's compression point at the cold crossing, less the 30 mV of room | not mended; a detector whose output follows the tone's logarithm, or a preamplifier with more range, would widen the window |

## Model

`model/rfid_lna.va` holds lna_core and tank_bank as their equations: Cin into the gate, Ct from
gate to source and a small shunt from the gate to ground, M1 as i = gm1 v + gm2 v^2 + gm3 v^3
behind a first-order transit lag, a share alpha of that current drawn from `ld` through the
cascode, the tank as (c0 + n cu) in parallel with (g0 + n gu), and Cout with a small parasitic on
`rfout`. Five drain terms in v and in the swing x at `ld` (x, v^2, v x^2, x^2 and x^3) carry what
the swing at `ld` does to M1 through the cascode. x is taken about `ld`'s own DC level through a
10 us lag and limited to 0.25 V with a tanh.

The `model` bench fits it at each corner from one ngspice run of the extracted blocks: AC at all
16 codes driven from the port and from a current at `ld`, with zero-volt sources on every pin, a
DC sweep of M1's gate through the flattened node of a second copy, and a DC sweep of the gate and
`ld` together for the drain terms. The input network and gm1 come from the pin currents at the
best code, the tank from a least-squares fit over all codes, gm2 and gm3 from the gate sweep, and
the drain terms from a two-dimensional fit of the drain current.

`gain_err_db` is the worst difference of the 920 MHz gain over all 16 codes (0.18 to 0.24 dB over
the corners), and `gain_err_best_db` beside it is the difference at the best code, where the input
network was taken and the gains agree almost exactly (0.002 to 0.045 dB). A fit that held at every
code would need the core's full admittance at each code, and was not tried.

At ss_hot the gate's fitted shunt conductance comes out at -14.5 uS. It is no physical element.
With `ls` and `ld` both held at AC ground the gate shows +52.5 uS at ss_hot (+56.7 uS at tt, about
Rb's 20 kohm), and with only `ld` held it reads -206 uS, so the negative value comes from the
source side of the one-code solution, where the source node's own shunt and the drain's modulation
land in Ct and gm1's lag. The swing at `ld` then moves it with the code (+121 to -100 uS over the
codes at tt, negative at every code at ss_hot). The model still holds the shunt passive at 1 uS,
because a negative conductance stops its transient, and the bench prints every parameter that it
clamps (`clamped: gg fitted at -1.449e-05, 1e-06 used` and `clamped_parameters = 1` at ss_hot).

Failures met while fitting:

| failure | cause | fix |
|---|---|---|
| Ct of 1.74 pF, a gate shunt of -0.9 mS and a 1.4 dB gain error | Ct and the gate's shunt cannot be told apart over a narrow band from the input current alone, because the source follows the gate | Ct and gm1 from the source pin's current, the shunt from the rfin current |
| Ct fitted at 0.83 pF | M1's drain current lags v_gs by about 7 degrees at 920 MHz, and a real gm pushed that lag into Ct | a transit lag tau of about 22 ps in the model |
| the model's transient stopped with "timestep too small" | a negative fitted gate capacitance | the shunt is held passive (gg at least 1 uS, Cgp at least 0), and each clamp is printed with its fitted value |
| a fundamental slope of 0.949 under the planted fault | tones at -40 to -30 dBm compressed the slipped circuit | tones at -50, -45 and -40 dBm, where the per-power IIP3 agrees within 0.01 dB down to -60 dBm |
| the bench crashed under the planted fault | a cubic with positive gm3 has no compression point | `p1db_dbm` is printed only when gm3 is negative |
| the model read IIP3 about 1 dB above the transistors | M1's drain sits at 383 mV, near the edge of saturation, so the swing at `ld` reaches it through the cascode. The gate and `ld` swept together give 0.77 mS for v x and 3.4 mS/V for v^2 x at tt, and the v^2 x term adds to IM3 where `ld` is inverted against the gate, which is near the best code | the drain terms, fitted from the joint sweep |
| the compression sweep stopped with "timestep too small" once the drain terms were in | the drain polynomial runs away when a +10 dBm tone swings `ld` by volts | x limited to 0.25 V with a tanh, which leaves IM3 at the test powers unchanged. P1dB now depends in part on that limit, because near compression `ld` swings past the fitted window |

The cause of the IIP3 gap was found with two-tone runs on the transistors at tt with every bank
switch off (code 0) and every switch on (code 15). The bank's own nonlinear current at the IM3
frequencies is at most 4 nA there, against 0.8 uA from the core, and gm2 alone moves the model's
IIP3 by only 0.05 dB. The old model gave -1.24 dBm at both codes, while the transistors read
-1.99 and -1.44 dBm, which pointed at the drain. `make iip3-transistors` runs the transistors'
two tones (tones at -40, -35 and -30 dBm, 2 us records) at the best code at tt and ss_hot, and
the model at the same corner and code:

| run | transistors | slopes | model | model less transistors |
|---|---|---|---|---|
| tt, code 7 (best) | -2.24 dBm | 0.996 and 3.047 | -2.21 dBm | +0.03 dB |
| ss_hot, code 2 (best) | -4.92 dBm | 0.993 and 3.057 | -5.16 dBm | -0.24 dB |
| tt, code 0 (every switch off) | -1.99 dBm | 0.996 and 3.048 | -1.77 dBm | +0.23 dB |
| tt, code 15 (every switch on) | -1.44 dBm | 0.997 and 3.040 | -1.75 dBm | -0.31 dB |

Each transistor run took 9.2 to 9.8 CPU-minutes before the fingers were merged. Both corners of
`make -j2 iip3-transistors` then took 1177 s of user time and 593 s of wall time. On the merged
extraction of d901cbc a corner takes 2.3 to 2.4 CPU-minutes and reads -2.24 dBm at tt and -4.89 dBm
at ss_hot, 0.03 and 0.25 dB from the model. The code rows come from `signoff sim
benches/model_transistors.toml iip3_code0 --corner tt` and `iip3_code15`.

For the planted fault aimed at the model we tried several slips in the bias before settling on
M2 drawn with 2 fingers for 20, which pushes M1 into triode (its drain at 47 mV instead of
382 mV at tt) and took iip3_dbm to -13.4 to -20.4 dBm at the five corners with the cubic model.
With the drain terms it reads -14.72 dBm at tt and -20.48 dBm at ff_cold (the model bench on a
patched copy). The slips tried first, with the cubic model:

| slip | iip3_dbm |
|---|---|
| Rref1 at 39.5 um instead of 3.95 um | -11.2 to -12.6, and -6.5 at ff_cold |
| Rref2 at 55 um | +2.4 at tt (gm3 turns positive near its sweet spot) |
| Rref2 at 0.55 um | -3.2 at tt, -7.5 at ss_hot |
| Rref1 and Rref2 swapped | -3.9 to -7.2 |
| M3 at 30.5 um | -12.3 at tt, -11.9 at ss_hot |

IIP3 is sensitive to the cascode's bias, so a change to M2 or to the `cg` tap of the reference
string should be followed by a `model` run at every corner.

### P1dB from the transistors

`make iip3-transistors` also sweeps one tone into the extracted core and bank at the best code
(`p1db_transistors`), and into the variant's two lna_core_half halves from a balanced 100 ohm
source (`p1db_diff_transistors`), at tt and ss_hot. The tone is the 920 MHz carrier, where the
model's own compression sweep runs, so both P1dB figures come from the same frequency, the same
50 ns of settling and 100 ns record (92 periods) and the same 10 ps step as the two-tone runs. It
rises from -30 to 0 dBm in 1 dB steps. The gain is rfout's tone over half the source EMF, which is
the port-to-mixer gain of a matched port (for the variant, the differential output over half the
differential EMF). P1dB is the available power at which that gain has fallen 1 dB below its value
at -30 dBm, interpolated between levels by `compression_point`. The two lowest levels must agree
within 0.05 dB, and a sweep that never loses 1 dB fails instead of extrapolating. With the settling
or the record stretched to 200 ns, the gain at -13 and -8 dBm at tt moved by 0.0003 dB at most, and
with a 5 ps step by 0.0015 dB (the single-ended deck of commit 719d9ee at code 7, run by hand).

The figures come from `make -j2 iip3-transistors` on commit 719d9ee:

| top | corner, code | small-signal gain | P1dB, transistors | P1dB, model | model less transistors | CPU time of the sweep |
|---|---|---|---|---|---|---|
| rfid_lna | tt, 7 | 23.44 dB | -13.23 dBm | -12.22 dBm | +1.01 dB | 2.0 min |
| rfid_lna | ss_hot, 2 | 21.60 dB | -14.79 dBm | -14.77 dBm | +0.01 dB | 2.0 min |
| rfid_lna_diff, balanced | tt, 7 | 23.52 dB | -9.99 dBm | | | 4.0 min |
| rfid_lna_diff, balanced | ss_hot, 2 | 21.69 dB | -11.21 dBm | | | 3.9 min |

There is no model of lna_core_half, so the variant has no model figure. Each of its halves takes
half the balanced power, so -9.99 dBm at tt is -13 dBm a half, about where lna_core alone loses
1 dB. The CPU times are those the benches print for their ngspice runs. The whole target, with the
two-tone benches, took 27.6 CPU-minutes and 13 min 54 s of wall time on two cores.

The sweeps at selected levels follow, with vgs the amplitude of M1's gate-source voltage at the
tone, and ld and mid the amplitudes at `ld` and at M1's drain (the benches print every level).

| tone | gain tt | vgs tt | ld tt | mid tt | gain ss_hot | vgs ss_hot | ld ss_hot | mid ss_hot |
|---|---|---|---|---|---|---|---|---|
| -30 dBm | 23.437 dB | 0.024 V | 0.156 V | 0.035 V | 21.596 dB | 0.025 V | 0.125 V | 0.032 V |
| -25 dBm | 23.405 dB | 0.044 V | 0.276 V | 0.063 V | 21.538 dB | 0.045 V | 0.221 V | 0.057 V |
| -20 dBm | 23.294 dB | 0.078 V | 0.484 V | 0.110 V | 21.336 dB | 0.081 V | 0.385 V | 0.101 V |
| -17 dBm | 23.103 dB | 0.112 V | 0.669 V | 0.154 V | 21.020 dB | 0.116 V | 0.524 V | 0.139 V |
| -15 dBm | 22.839 dB | 0.145 V | 0.817 V | 0.191 V | 20.649 dB | 0.149 V | 0.632 V | 0.172 V |
| -14 dBm | 22.638 dB | 0.165 V | 0.896 V | 0.212 V | 20.399 dB | 0.169 V | 0.689 V | 0.190 V |
| -13 dBm | 22.377 dB | 0.189 V | 0.976 V | 0.235 V | 20.097 dB | 0.193 V | 0.747 V | 0.210 V |
| -12 dBm | 22.048 dB | 0.217 V | 1.054 V | 0.260 V | 19.740 dB | 0.220 V | 0.804 V | 0.232 V |
| -10 dBm | 21.168 dB | 0.289 V | 1.199 V | 0.314 V | 18.847 dB | 0.288 V | 0.913 V | 0.279 V |
| -8 dBm | 20.004 dB | 0.388 V | 1.320 V | 0.368 V | 17.735 dB | 0.378 V | 1.012 V | 0.327 V |
| -5 dBm | 17.897 dB | 0.601 V | 1.463 V | 0.431 V | 15.808 dB | 0.566 V | 1.145 V | 0.384 V |
| 0 dBm | 14.000 dB | 1.194 V | 1.662 V | 0.537 V | 12.374 dB | 1.085 V | 1.371 V | 0.468 V |

The variant, with the balanced power and each half's swings. The p and n halves agree within
1 mV at every level, so one column stands for both.

| tone | gain tt | vgs tt | ld tt | mid tt | gain ss_hot | vgs ss_hot | ld ss_hot | mid ss_hot |
|---|---|---|---|---|---|---|---|---|
| -30 dBm | 23.515 dB | 0.022 V | 0.111 V | 0.029 V | 21.687 dB | 0.022 V | 0.090 V | 0.027 V |
| -25 dBm | 23.496 dB | 0.039 V | 0.197 V | 0.051 V | 21.664 dB | 0.040 V | 0.159 V | 0.049 V |
| -20 dBm | 23.437 dB | 0.070 V | 0.348 V | 0.092 V | 21.589 dB | 0.071 V | 0.280 V | 0.087 V |
| -15 dBm | 23.251 dB | 0.126 V | 0.606 V | 0.163 V | 21.336 dB | 0.128 V | 0.484 V | 0.153 V |
| -13 dBm | 23.083 dB | 0.161 V | 0.748 V | 0.204 V | 21.084 dB | 0.164 V | 0.592 V | 0.191 V |
| -12 dBm | 22.953 dB | 0.183 V | 0.827 V | 0.228 V | 20.889 dB | 0.186 V | 0.649 V | 0.212 V |
| -11 dBm | 22.772 dB | 0.208 V | 0.909 V | 0.254 V | 20.632 dB | 0.211 V | 0.707 V | 0.234 V |
| -10 dBm | 22.520 dB | 0.238 V | 0.991 V | 0.281 V | 20.308 dB | 0.241 V | 0.764 V | 0.258 V |
| -9 dBm | 22.185 dB | 0.273 V | 1.069 V | 0.309 V | 19.917 dB | 0.275 V | 0.820 V | 0.281 V |
| -8 dBm | 21.767 dB | 0.315 V | 1.144 V | 0.335 V | 19.464 dB | 0.315 V | 0.873 V | 0.303 V |
| -5 dBm | 20.106 dB | 0.491 V | 1.334 V | 0.396 V | 17.820 dB | 0.476 V | 1.021 V | 0.356 V |
| 0 dBm | 16.460 dB | 1.007 V | 1.560 V | 0.491 V | 14.544 dB | 0.931 V | 1.245 V | 0.429 V |

#### Which stage sets P1dB

The benches also print the swings interpolated at P1dB, and M1's and M2's overdrive (vgs less
vth) and drain headroom (vds less vdsat) at the bias:

| core, corner | gate swing | M1 overdrive | M1 drain swing | M1 headroom | ld swing | M2 headroom |
|---|---|---|---|---|---|---|
| lna_core, tt | 0.183 V | 0.186 V | 0.230 V | 0.224 V | 0.957 V | 1.224 V |
| lna_core, ss_hot | 0.153 V | 0.206 V | 0.176 V | 0.147 V | 0.644 V | 1.159 V |
| lna_core_half, tt | 0.238 V | 0.114 V | 0.282 V | 0.346 V | 0.992 V | 1.187 V |
| lna_core_half, ss_hot | 0.206 V | 0.132 V | 0.230 V | 0.267 V | 0.695 V | 1.127 V |

M1 sets P1dB, and it does so at its own drain rather than through `ld`. M1's current swings the
cascode node by 1.2 to 1.5 times the gate swing (about gm1 over gm2), and on every current peak
that node falls while the gate rises. At P1dB the drain swing has used up M1's headroom in
lna_core at both corners (1.03 times it at tt, 1.20 times at ss_hot) and 0.82 to 0.86 of it in
the half, whose gate swings further and raises vdsat with it on the peaks. At ss_hot the 1.7 V
supply and the slow corner leave M1 only 0.147 V of headroom against 0.224 V at tt, so lna_core
loses 1 dB 1.6 dB earlier although its overdrive is higher there. The gate swing alone does not
explain it either, because at ss_hot lna_core loses 1 dB with its gate still 0.05 V above
threshold at the troughs, while the half reaches 1 dB with its gate swinging 1.6 to 2.1 times
its overdrive. `ld` is not the limit. M2's drain-source swing, about ld's less mid's (0.73 V at tt
and 0.47 V at ss_hot in lna_core), stays well inside its 1.22 and 1.16 V of headroom. We therefore
expect a low-gain mode that only lowers the load at `ld` to move P1dB little, and more headroom at
M1's drain (a higher `cg`) or less swing at M1's gate to raise it.

The design review's sweep (A single-tone sweep of the transistors) took the gain over the port's
own voltage, which the benches print as `port_gain_db` beside `gain_db`. It matches that table to
0.03 dB (that sweep ran at 919.5 MHz), and on it the 1 dB falls at -7.7 dBm at tt and -12.0 dBm
at ss_hot. The port's voltage falls as M1 compresses, because the input resistance (about
gm1 Ls / Ct) falls with M1's effective gm, so the port-referred gain hides much of the
compression. At -8 dBm at tt it has lost 0.9 dB where the gain over the available power has lost
3.4 dB. P1dB is a figure of the available power, which the model's compression sweep also uses.
The model therefore agrees with the transistors at ss_hot and reads 1.0 dB high at tt, where the
design review (R61) took it to be 2 to 5 dB low.

Failures met:

| failure | cause | fix |
|---|---|---|
| the transistors' P1dB read -7.7 dBm at tt and -12.0 dBm at ss_hot, 4.5 and 2.8 dB above the model's | the gain was taken over the port's voltage, which falls with the input resistance as M1 compresses | the gain is taken over half the source EMF, as in the model's compression sweep, and the port-referred gain is printed beside it |
| the 0 dBm run wrote its raw file into `one_tone_-0dbm` | the folder name formats the negated power, and -0.0 prints with its sign | the loop adds zero to the negated power before formatting it |

## Logic bench and reset test

The `logic` bench runs `logic/tb_cal_search.sv` in Icarus around `logic/tb_analog_chain.sv`, a
behavioural tank, detector, pair of track-and-holds, comparator with an offset and the code
multiplexer. Each code's level comes from a resonance with a centre, a Q of 6.5, a step of 1.2%
and a 120 mV amplitude. A reference search on the same table gives the expected code, and the
found level must lie within the comparator's offset of the highest level. It runs 69 searches
(every code as the centre, centres between codes and beyond both ends, offsets of 0 and
+-2.5 mV), 38 restarts by en and by cal_bypass at every phase, 11 resets in mid-search and 48
toggles of en, cal_bypass, code_in and cmp after done, 1945 checks in all.

The reset test runs `logic/tb_cal_search_reset.sv` on the netlist from the flow's synthesis,
with the kit's functional cell models. With the state register left out of reset it reports 11
unknown outputs, while the same test on the RTL reports none. The RTL testbench catches that slip
too (728 failed checks), because a reset given after done leaves the search in Done. Fourteen
slips of the RTL, each run once on a copy, were caught by the testbench except one, a best code
not cleared on restart, which behaves exactly as the clean RTL because code 0 always overwrites
it.

## Stock flow

`logic/flow.sh` runs the kit's stock flow on `cal_search` in an 80 by 80 um die, then times the
routed database itself with OpenROAD, one corner at a time, after extraction with the kit's
OpenRCX rules. The search has 209 cells after routing (1856 um2, 52% of the core), 34 of them
flip-flops.

| trap | cause | fix |
|---|---|---|
| the flow stopped at -0.08 ns (RSZ-0062) | `trk_a` and `trk_b` leave the negedge flop, so only half a period is left for them, and a 3 ns output delay used it up | 1 ns of output delay, because every load of the search is on the same die |
| the slow corner is slower cold | at 1.6 V the cold cells are slower on the longest path (setup 1.243 ns cold, 1.537 ns hot) | our own timing also runs ss_n40C_1v60 and takes the smaller figure. The flow itself repairs only ss_100C_1v60 |
| a clean report cannot be told from a missing one | the router's DRC report and the antenna log are empty when clean | the counts come from the route's metrics and the last DRT-0199 and ANT-0002 lines of its log, each of which must be there |
| IFP-0028 and GPL-0302 | the core's corner was off the site grid, and the density too low | the core on the grid and the platform's density |
| reset removal is not repaired | the flow's hold repair does not cover the removal checks from `reset_sync[1]` | they are counted in our hold figure, at 0.42 ns now |

## CPU time

| run | CPU time | how it was measured |
|---|---|---|
| one `cal` run at tt, schematic | 200 s | `time signoff sim signoff/rfid_lna.toml cal --corner tt --samples 0`, user time, before the layout |
| one `cal` run at tt, extracted core and bank | 369 s | the same command on the extracted core, user time |
| whole CI run, before the model, logic and flow benches | 117 CPU-minutes, 17 min 53 s of wall time on 8 cores | `time bash .ci/run` on a fresh clone with an empty HOME, user plus system time |
| one `model` run | 10 to 12 s | `time signoff sim signoff/rfid_lna.toml model --corner C`, user time, at each corner |
| one `flow` run | 111 s on 2 threads | `time signoff sim signoff/rfid_lna.toml flow`, user time (98 s of wall time) |
| one `logic` run | 6 s | `time signoff sim signoff/rfid_lna.toml logic`, user time |
| whole CI run with every row | 127.5 CPU-minutes, 19 min 34 s of wall time on 8 cores | `time bash .ci/run` on a fresh clone of c8ecf87 with an empty HOME, user plus system time |
| the same, after the model's resonance sweep | 134.7 CPU-minutes, 20 min 31 s of wall time on 8 cores | the same command on c53de01 |
| one `cal` run at tt, transient ended 275 ns after done | 261 s | `time signoff sim signoff/rfid_lna.toml cal --corner tt --samples 0`, user time, before the level amplifier and the preamplifier |
| one `cal` run with both stages | 298 to 330 s over tt, ss_cold, ss_hot and ff_hot | `/usr/bin/time` of the same command, user time, four runs side by side |
| one `model` run with the drain sweep | 16 to 23 s | `signoff sim signoff/rfid_lna.toml model --corner C`, user time, at each corner |
| one `make samplers` run at tt | 231 to 247 s | user time, with the preamplifier |
| `make samplers SEEDS=20` | 5000 s of user time, 26 minutes on 4 jobs | with the level amplifier and the preamplifier |
| one corner of `make iip3-transistors` | 9.2 to 9.8 CPU-minutes | user time, tt and ss_hot, before the fingers were merged |
| the same on d901cbc, single-ended and variant | 2.3 to 2.4 and 5.5 CPU-minutes | as the benches print them, tt and ss_hot |
| one corner of the P1dB sweeps on 719d9ee, single-ended and variant | 2.0 and 3.9 to 4.0 CPU-minutes | as the benches print them for their ngspice runs, tt and ss_hot |
| `make -j2 iip3-transistors` on 719d9ee, two-tone and P1dB benches at tt and ss_hot | 27.6 CPU-minutes, 13 min 54 s of wall time on 2 cores | `/usr/bin/time`, user plus system time |
| `make -j3 idd-seeds` on fd851d6, 200 seeds and one nominal `cal_diff` | 654 s, 216 s of wall time on 3 cores | user plus system time (The reference device under mismatch) |
| `make idd-confirm`, one batch of two `cal_diff` seeds | about 7 CPU-minutes, 215 s of wall time on 2 cores | the same |
| `make tone-window TONE_JOBS=8` on 5357971, 64 signoff runs and nine stage sweeps | 232.0 CPU-minutes, 32 min of wall time on 8 jobs | `/usr/bin/time`, user plus system time, on a fresh clone (The calibration tone's window) |
| one `cal_diff` run at tt, lna_core_half on the schematic | 212 s | `/usr/bin/time signoff sim signoff/rfid_lna.toml cal_diff --corner tt`, user plus system time, with other runs beside it |
| whole CI run with the decision chain | 144.3 CPU-minutes, 27 min of wall time on 8 cores | `/usr/bin/time bash .ci/run` on a fresh clone of 955142b with an empty HOME, user plus system time. A `make samplers SEEDS=20` on 4 jobs ran beside it for its first 20 minutes, which stretched the wall time |
| the same, alone on the machine | 140.3 CPU-minutes, 22 min 5 s of wall time on 8 cores | `/usr/bin/time bash .ci/run` on a fresh clone of aeb4e8c with an empty HOME, user plus system time, with the same figures as 955142b |
| one `cal` run at tt, merged extraction, KLU, ended 175 ns after done | 183 s beside 78959cd's 346 s, run at the same time | `/usr/bin/time signoff sim signoff/rfid_lna.toml cal --corner tt --samples 0`, user time (Cheaper calibration runs, below) |
| one `cal_en_late` run at tt, the same | 199 s beside 78959cd's 413 s | the same command |
| whole CI run after the cheaper `cal` runs | 61.7 CPU-minutes, 10 min 0 s of wall time on 8 cores | `/usr/bin/time bash .ci/run` on a fresh clone of a77f203 with an empty HOME, user plus system time |
| the same, with the shared folder beside it | 70.8 CPU-minutes, 10 min 56 s of wall time on 8 cores | the same command on a fresh clone of 3a7e0ce, same figures |
| one `cal_diff` run at tt, first cut of the detector | 191 s, alone on the machine | `/usr/bin/time signoff sim signoff/rfid_lna.toml cal_diff --corner tt --samples 0`, user time |
| one `cal_diff` run, level_amp_diff | 196 to 237 s over the five corners and four crossings | the same command, user time, three runs side by side |
| one `rf_diff` run | 14 to 17 s, and 43 s at ff_cold | the same command for `rf_diff`, user plus system time. At ff_cold every operating point needs gmin stepping |
| `tests/test_rf_diff_fault.py` | 16 s | one `rf_diff` run at tt on the patched copy |
| one `sweep_diff` run | 8.8 s | `signoff sim benches/datasheet.toml sweep_diff --corner tt`, user plus system time |
| `make -k -j3 diff-cases` | 47 CPU-minutes, 11 min of wall time | `/usr/bin/time`, user plus system time, ten seeds four at a time beside the two other cases |
| whole CI run with the differential variant | 88.6 CPU-minutes, 14 min 19 s of wall time on 8 cores | `/usr/bin/time bash .ci/run` on a fresh clone of df035e4 with an empty HOME and a read-only copy of the shared folder beside it, user plus system time |
| the same, after `rf_diff` stopped writing an unread plot and the post scripts shared their code | 73.5 CPU-minutes, 12 min 1 s of wall time on 8 cores | the same command on a fresh clone of fbcaaae, with the same figures to the last digit. The 17% less CPU time than df035e4 is mostly the machine's speed from run to run |
| the same, after the posts called the balanced module and shared the best-code pick | 93.4 CPU-minutes, 16 min 0 s of wall time on 8 cores | the same command on a fresh clone of 1790393, with the same figures to the last digit. The spread of the three runs (73.5 to 93.4 CPU-minutes) is the machine's speed from run to run |

Ending the `cal` transients 275 ns after done saved about a quarter of each run, and the level
amplifier and preamplifier gave some of it back. CI then took 140 CPU-minutes. On another machine
of the same kind a `cal` run took about three times as long per core, and CI failed there on the
20-minute time-outs of seven `cal`-type runs (R40).

### Cheaper calibration runs

A `cal` run is a 2.1 us transient held at a 20 ps step by the carrier, so it is about 110,000
time points at three Newton iterations each, whatever the circuit does. Its cost is set by the
time to evaluate the circuit once and by the transient's length. We tried five leads, each on the
tt deck, and kept three. Held levels are compared code by code, and R38's 0.7 mV is the bar.

| lead | CPU time | figures | kept |
|---|---|---|---|
| merged extraction (The merged extraction, above) | 291 to 193 s | same code, held levels within 0.3 mV, gains within 0.004 dB | yes |
| KLU (`.option klu`) on the merged extraction | transient 180 to 168 s | identical to the last digit | yes, in the `cal` decks only, because it breaks `.noise` |
| run ended 175 ns after done instead of 275 ns (`cal_en_late`: instead of 525 ns) | 5% (`cal`), 12% (`cal_en_late`) | `idd_done_ma` 3.2699 to 3.2736 mA from the shorter window, the rest identical | yes |
| device bypass (`.option bypass=1`) | 168 to 130 s with KLU | held levels moved by up to 2.6 mV, the margin by 0.5 mV | no |
| settle phase of 16 or 24 clocks for 32 | 7% or 3.5% fewer time points | `cal` at ss_cold locks code 3 (0.75%) for code 2 (0.35%), and in `cal_en_late` at ss_cold the held levels read up to 66 mV low (16 clocks) or 23 mV (24) | no |

The settle runs were made at all five corners for `cal`, at tt, ss_cold and ss_hot for
`cal_en_late` and at ss_cold and ss_hot for `cal_ld_high`, with the logic's testbench, reset test
and flow passing on both candidates. The shortfall falls off code by code (-65.8, -46.9 and
-32.9 mV at codes 0 to 2 with 16 clocks), which is M1's gate bias still charging, as the section
on a restart with a discharged bias found. Fitting one exponential to the three settle lengths
gives a time constant of 13 to 14 clocks at ss_cold, so code 0 is still about 7 mV low at 32
clocks in `cal` and about 27 mV in `cal_en_late`. That is an estimate from the fit, not a run,
and it explains why `cal_en_late` at ss_cold keeps code 3 while code 2 lies nearest. A longer
settle phase, or a faster charge of vbn, is where this would be mended.

Side by side, with both at the same time and three more `cal` runs of the settle study beside
them:

| run | before (78959cd) | after (d5dfb7e) | ratio | figures |
|---|---|---|---|---|
| `cal` at tt | 345.8 s | 183.3 s | 0.53 | code 7 both, margin 21.928 and 21.871 mV, largest held-level difference 0.3 mV, gain 23.438 and 23.435 dB, tone gain 23.432 and 23.428 dB, done 1.6252 us both |
| `cal_en_late` at tt | 412.6 s | 199.4 s | 0.48 | code 7 both, margin 21.932 and 21.874 mV, largest held-level difference 0.3 mV, gains as for `cal` |

Both are user time of `/usr/bin/time signoff sim signoff/rfid_lna.toml BENCH --corner tt
--samples 0`. The machine's speed under load varies by about 5% from run to run, which is why
the two were measured together. The earlier deck alone on the machine took 291 s.

### The whole CI run

`.ci/run` on a fresh clone of a77f203 with an empty HOME, alone on the machine, took 61.7
CPU-minutes (3641 s user and 60 s system) and 10 min 0 s of wall time on 8 cores, and ended in
SIGNOFF PASS on both configurations. That clone had no shared folder beside it, so signoff's lock
comparison read N/A there. The same command on a fresh clone of 3a7e0ce, which changes only
documents, with a read-only copy of the shared folder beside it, passed the lock comparison too
and gave the same figures in 70.8 CPU-minutes (4184 s user and 64 s system) and 10 min 56 s. On
two cores of this machine CI would take 31 to 36 minutes, and on two cores three times slower
about 95 to 107 minutes, inside CI's 2 hours.

The differential variant adds five `cal_diff` runs, five `rf_diff` runs, the planted fault's five
`rf_diff` runs and the fault test. `.ci/run` on a fresh clone of df035e4, with a read-only copy of
the shared folder beside it, took 88.6 CPU-minutes (5237 s user and 77 s system) and 14 min 19 s of
wall time on 8 cores. `signoff/core.toml` ended in SIGNOFF PASS, and `signoff/rfid_lna.toml` in
SIGNOFF OPEN, with `diff_idd` the only row missed and listed in signoff/pending. Every planted
fault was caught. CI's runs of fbcaaae and 1790393 gave the same figures in 73.5 and 93.4 CPU-
minutes (12 min 1 s and 16 min 0 s), with the longest `cal_diff` run at 200 and 274 s. On two cores
of this machine CI would take 37 to 47 minutes, and on two cores three times slower 1 hour 50
minutes to 2 hours 20 minutes, at or past CI's 2 hours. The seeds, the 2% case and the common-mode
case already run outside CI, so the next saving must come from the `cal`-type runs themselves.

With the variant on lna_core_half, `.ci/run` on a fresh clone of d901cbc with an empty HOME and a
read-only copy of the shared folder beside it took 93.1 CPU-minutes (5506 s user and 79 s system)
and 15 min 30 s of wall time on 8 cores, and ended in SIGNOFF PASS on both configurations with
every planted fault caught. The half adds its DRC, LVS, extraction and `core_s11_half` row, a few
seconds in all. `make diff-cases` and `make iip3-transistors` ran beside nothing, before it. The
same command on a fresh clone of 5c5c6f6, after the flow's two OpenROAD scripts and the two IIP3
benches shared their code, took 86.7 CPU-minutes (5128 s user and 76 s system) and 14 min 17 s, and
gave the same sign-off tables to the last digit, with the longest `cal_diff` run at 227 s.

With the stacked M3 and Lg 28.9 nH, `.ci/run` on a fresh clone of a7a3e39 with an empty HOME and a
read-only copy of the shared folder beside it took 80.8 CPU-minutes (4786 s user and 63 s system)
and 19 min 33 s of wall time on 8 cores, and ended in SIGNOFF PASS on both configurations with all
four planted faults caught and 136 tests passed. The wall time is long because runs of the tone window and
`make samplers` seeds ran beside it on four cores. The stack adds two devices to each half and
nothing measurable to CI.

The same command on fresh clones of fe4adf7 and 615ed0b, which add the tone window's benches and
documents, gave the same sign-off tables to the last digit with 161 tests passed. The run of
615ed0b took 95.4 CPU-minutes (5642 s user and 81 s system) and 20 min 0 s of wall time, with four
`cal` runs of a tone-window run beside it for its first ten minutes. That of fe4adf7 took 103.3
CPU-minutes and 27 min 13 s with a whole tone-window run on four more jobs beside it, because
the extra load costs user time on these cores too, so only the run of 615ed0b is taken as CI's
figure.

The command on a fresh clone of 7e83542, which changes only the datasheet and the design review,
ended in SIGNOFF PASS with 161 tests passed and four planted faults caught, in 67.1 CPU-minutes
(3964 s user and 62 s system) and 11 min 23 s of wall time on 8 cores with nothing beside it. The
rows read from its values (gain, noise, S11, centre, the ten seeds, current and margins of
rfid_lna, and the variant's rows at tt, ss_hot and ff_cold) match the datasheet's figures. Its
benches are those of 615ed0b, whose run had four `cal` runs beside it for ten minutes.

Each bench's time-out is at least four times the wall time of its longest run in that CI run,
where eight runs shared the eight cores, and 30 minutes for every `cal`-type run:

| bench | longest run in CI of a77f203 | longest run in CI of df035e4 | longest run in CI of d901cbc | longest run in CI of 615ed0b | longest run in CI of 7e83542 | minutes |
|---|---|---|---|---|---|---|
| `cal` (5 corners, 10 seeds) | 175 s | 187 s | 198 s | 426 s | 137 s | 30 |
| `cal_en_late` | 207 s | 214 s | 221 s | 199 s | 153 s | 30 |
| `cal_ld_high` | 174 s | 191 s | 207 s | 172 s | 134 s | 30 |
| `cal_diff` | | 238 s | 262 s | 251 s | 172 s | 30 |
| `rf` | 7 s | 8 s | 7 s | 13 s | 5 s | 10 |
| `rf_diff` | | 49 s | 47 s | 50 s | 35 s | 10 |
| `model` | 11 s | 15 s | 10 s | 21 s | 8 s | 10 |
| `logic` | 6 s | 6 s | 5 s | 6 s | 4 s | 10 |
| `flow` | 105 s | 103 s | 100 s | 117 s | 84 s | 15 |
| `bank_step`, `core_s11` and `core_s11_half` (`signoff/core.toml`) | 3 s | | 3 s | | 2 s | 10 |

The wall times are read from the file times of each run's folder. A machine three times slower
and as busy would take about 14 minutes for the longest `cal_diff` run (274 s in CI's run of
1790393, 262 s in that of d901cbc), inside its 30.
