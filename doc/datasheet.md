# vio-tuned-rfid-lna datasheet

vio-tuned-rfid-lna is a 920 MHz low-noise amplifier for the receive path of a UHF RFID reader, in
SKY130 on one 1.8 V supply. It is an inductively degenerated cascode (M1 and M2) with a MIM
capacitor Ce from gate to source, and it drives an off-chip tank at `ld`. At power-up a search
steps a 4-bit MIM bank on the tank while a peak detector, two track-and-holds and a StrongARM
comparator keep the code that gives the largest 920 MHz level, so the tank ends up centred on the
carrier at every corner. The code then stays put until the next reset.

The differential variant `rfid_lna_diff`, for a reader without a balun, is described in its own
section below. The single-ended IP needs three inductors and the mixer on the board or elsewhere on
the die: Lg from the 50 ohm port to `rfin`, Ls from `ls` to ground, and Ld from `vdd` to `ld`.
Every figure below was simulated with Lg 22 nH (Q 30), Ls 3.3 nH (Q 15), Ld 8 nH (Q 8) and a mixer
input of 2 kohm in parallel with 150 fF on `rfout`.

## Block diagram

```
          Lg (Q 30)                 lna_core                    Ld (Q 8) to vdd
 port --+--LLL-- rfin --Cin--+-- M1 -- M2 (cascode) -- ld --+-------+-- Cout -- rfout -- mixer 2k || 150f
 50 ohm                      Ce  |                          |       |
 source                      +-- ls -- Ls (Q 15) to vss     |   tank_bank <-- code_mux <-- code[3:0] from logic
                                                            |                    ^-------- code_in, cal_bypass
                                                         peak_det (AC-coupled)
                                                            | vdet, vref (no-signal level)
                                                         level_amp
                                                            | vamp
                                              +-------------+-------------+
                                        track_hold a               track_hold b
                                              | vhold_a                   | vhold_b
                                              +-------- preamp -----------+
                                                           | pre_p, pre_n
                                                        strongarm
                                                           | cmp
                                   cal_search (clk, rst_n, en, cal_bypass) --> code[3:0], done

 bias  Rref -- M3 (mirror) -- Rb -- M1 gate, with a switch across Rb while fast is 1
```

| block | contents |
|---|---|
| lna_core | M1 (80 um, 40 fingers), cascode M2, Ce, Cin, Cout, the mirror M3 with Rref and Rb, enable and fast-charge switches |
| tank_bank | fixed MIMs and 15 switched unit MIMs (bits of 1, 2, 4 and 8 units) in a common-centroid array, with their switches and drivers |
| code_mux | passes `code_in` to the bank while `cal_bypass` is 1, otherwise the searched code |
| peak_det | AC-coupled source-follower peak detector on `ld`, with a reset and its no-signal level brought out as `vref` |
| level_amp | amplifies the detector's level against `vref` by 1.3 to 1.9, with its output referred low, ahead of both holds |
| track_hold | two identical track-and-holds that take turns holding the best level |
| preamp | source followers on the holds and a folded-cascode stage with a gain of about 5, ahead of the latch |
| strongarm | StrongARM comparator with an SR latch |
| cal_search | the search, synthesisable SystemVerilog |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfin | input | RF input after the external Lg, DC-blocked on chip |
| ls | inout | source of M1, to the external Ls |
| ld | inout | tank node, to the external Ld |
| rfout | output | to the mixer input, AC-coupled |
| en | input | 1 turns the amplifier on, 0 turns every analog block off |
| rst_n | input | active low, asynchronous assertion, released through a two-flop synchroniser. Starts a new search when released |
| clk | input | calibration clock, 100 MHz nominal, at least 81.3 MHz |
| cal_bypass | input | 1 gives the bank `code_in` instead of the searched code. Held at 1 before done, it keeps the search idle with `fast` on, so the switch across Rb stays closed and the noise figure fails the 3.5 dB row at ff_hot on both tops. Raised after done, it sets the bank from `code_in` with `fast` off |
| code_in[3:0] | input | bank code while `cal_bypass` is 1 |
| code[3:0] | output | the searched code |
| done | output | 1 once the search has ended. The code then holds until `rst_n` is asserted, whatever `en`, `cal_bypass` and `code_in` do |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| carrier during calibration | 920 MHz, -25 dBm available at the port |
| calibration clock | 100 MHz nominal, 81.3 MHz minimum for the 2 us row |
| source | 50 ohm |
| load | 2 kohm in parallel with 150 fF |

The five corners of every table are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V,
85 C), ff_cold (1.9 V, -40 C) and ff_hot (1.9 V, 85 C). The slow corners take the kit's high
resistor and capacitor corners, the fast ones the low.

## Performance

| figure | specification | tt | worst | at | source | run |
|---|---|---|---|---|---|---|
| gain, port to mixer input, 920 MHz, after calibration | at least 13 dB | 23.44 dB | 22.37 dB | ss_hot | extraction | CI, `cal` |
| tone gain of the whole circuit after done | at least 13 dB | 23.43 dB | 22.31 dB | ss_hot | extraction | CI, `cal` |
| noise figure, 50 ohm source | at most 3.5 dB (stretch 2.5 dB at tt) | 1.92 dB | 3.00 dB | ss_hot | extraction | CI, `rf` |
| S11, 910 to 930 MHz, all 16 codes | at most -10 dB | -23.28 dB | -11.98 dB | ss_hot | extraction | CI, `rf` |
| Edwards-Sinsky mu, 0.1 to 5 GHz, all 16 codes | at least 1 | 1.002 | 1.001 | ss_cold | extraction | CI, `rf` |
| tank centre after calibration | within 3% | 0.23% (code 7) | 0.51% | ff_hot | extraction | CI, `cal` |
| tank centre, ten fixed mismatch seeds, offsets untrimmed | within 3% | | 1.17% | tt, seed 6 | extraction | CI, `cal` |
| calibration done after reset release, 100 MHz clock | at most 2 us | 1.6252 us | 1.6253 us | ss_cold | extraction | CI, `cal` |
| supply current after done | at most 4.4 mA at tt | 3.27 mA | | | extraction | CI, `cal` |
| IIP3 | at least -12 dBm (stretch -8 dBm) | -2.21 dBm | -5.14 dBm | ss_hot | model | CI, `model` |
| model against transistors, 920 MHz gain, worst of all 16 codes | at most 0.5 dB | 0.210 dB | 0.242 dB | ss_cold | model and extraction | CI, `model` |
| input P1dB, 920 MHz, best code (tt and ss_hot only) | | -13.23 dBm | -14.79 dBm | ss_hot | extraction (model -12.22 and -14.77 dBm) | `make iip3-transistors` on 719d9ee |
| tank centre, en raised 300 ns after reset release (own row) | within 3% | 0.23% | 0.75% | ss_cold | extraction | CI, `cal_en_late` |
| tank centre, Ld 5% high (own row, ss corners) | within 3% | | 0.88% | ss_cold | extraction | CI, `cal_ld_high` |
| detector margin over six sigma of the decision threshold (own row) | at least 10.8 mV | 21.87 mV | 17.96 mV | ff_hot | extraction | CI, `cal` |
| detector margin at ss_hot (own row) | at least 13.5 mV | | 22.96 mV | ss_hot | extraction | CI, `cal` |

Every row here and in the variant's performance table is met at each of its corners with
`cal_bypass` at 0, or raised after done. "Own row" marks a row that the project added to the
specification's list to guard a case found in the design review.

The source column says where each figure comes from. "Extraction" means that lna_core and
tank_bank are simulated as their capacitance-only extraction from the layout, with each
transistor's fingers merged into one device of nf fingers, while code_mux,
peak_det, level_amp, the track-and-holds, preamp and the comparator are transistor schematics with
junction areas and estimated wire loads, and the search runs in ngspice through d_cosim. "Model" means the
Verilog-A model of lna_core and tank_bank, fitted at that corner to the extracted blocks by the
same bench. Every figure marked CI comes from `signoff run signoff/rfid_lna.toml` in `.ci/run` on
a fresh clone of commit a77f203, which took 10 min of wall time on 8 cores (61.7 CPU-minutes).

A deck that simulates the IP may hold only one instance of `rfid_lna` or `rfid_lna_diff`, because
ngspice 45 stops with a segmentation fault when it loads a second d_cosim instance of the search,
even from a renamed copy of its library (`make cosim-two`).

The noise figure leaves out M1's gate, contact and source resistance, which a capacitance-only
extraction does not see. With an estimated 5.1 ohm at the gate and 2.0 ohm at the source it reads
3.15 dB at ss_hot (one `rf` run outside CI, kept in the design notes).

![Gain and S11 against frequency at every code](gain_s11.png)

![Gain and noise figure at the five corners](corners.png)

## Model and linearity

IIP3 comes from the model, because a two-tone record of 2 us on the transistors at every corner is
too long for CI. The model bench fits the model at each corner from AC runs of the extracted
blocks at all 16 codes and a DC sweep of M1's gate, checks its 920 MHz gain against the
transistors, and then runs two tones at 919.5 and 920.5 MHz at -50, -45 and -40 dBm each. The
record is 2 us, the tones' common period, and the slopes of the fundamental and of IM3 must lie
within 1 +- 0.05 and 3 +- 0.15.

| corner | best code | largest gain error, all codes (at code) | error at best code | IIP3 | P1dB | clamped parameters |
|---|---|---|---|---|---|---|
| tt | 7 | 0.210 dB (12) | 0.003 dB | -2.21 dBm | -12.2 dBm | none |
| ss_cold | 2 | 0.242 dB (8) | 0.004 dB | -3.09 dBm | -13.1 dBm | none |
| ss_hot | 2 | 0.185 dB (8) | 0.038 dB | -5.14 dBm | -14.8 dBm | gate shunt fitted at -11.7 uS, 1 uS used |
| ff_cold | 14 | 0.202 dB (0) | 0.002 dB | 0.10 dBm | -10.4 dBm | none |
| ff_hot | 13 | 0.196 dB (0) | 0.002 dB | -1.63 dBm | -11.8 dBm | none |

The gain errors compare the `model` bench's small-signal AC at 920 MHz without the detector on
`ld`, so its best code can differ from the `cal` run's. P1dB in this table comes from one tone at
920 MHz into the model. The transistors' own sweep (`make iip3-transistors` on commit 719d9ee, one
tone at 920 MHz from -30 to 0 dBm in 1 dB steps into the extracted core and bank at the best code,
gain referred to the available power) reads:

| corner | transistors | model | model less transistors |
|---|---|---|---|
| tt, code 7 | -13.23 dBm | -12.22 dBm | +1.01 dB |
| ss_hot, code 2 | -14.79 dBm | -14.77 dBm | +0.01 dB |

M1 sets P1dB at both corners, when the swing of its drain at the cascode node uses up its headroom
above saturation, while `ld` still swings well inside M2's (design notes, P1dB from the
transistors). Referred to the port's own voltage, which falls as M1 compresses, the same sweep
loses 1 dB only near -7.7 dBm at tt and -12.0 dBm at ss_hot.
The gate swing at tt is 2.52 times the port voltage, against 2Q = 2.71 from the fitted Ct alone
(`gate_swing` of `signoff sim signoff/rfid_lna.toml model --corner tt`).

The model's own AC from 700 MHz to 1.2 GHz gives its resonance against code. At tt its gain peaks
at 987.5, 925.0 and 870.0 MHz at codes 0, 7 and 15 (on a 2.5 MHz grid), against 984, 923 and
870 MHz in the transistors' `sweep` run, which also carries the detector on `ld`.

![Model against the extracted core and bank at tt](model.png)

The model is fitted at the best code, so its gain there agrees almost exactly, and the row is
judged on the worst of all 16 codes. M1's drain sits near the edge of saturation, so the swing at
`ld` reaches it through the cascode. The model carries that as drain terms fitted from a joint
sweep of the gate and `ld`, beside gm2 and gm3. The transistors' own two-tone runs (`make
iip3-transistors` on commit d901cbc, tones at -40, -35 and -30 dBm, 2 us records, at the best
code) agree with the model:

| corner | transistors | model | model less transistors |
|---|---|---|---|
| tt, code 7 | -2.24 dBm | -2.21 dBm | +0.03 dB |
| ss_hot, code 2 | -4.89 dBm | -5.14 dBm | -0.25 dB |

## Calibration

After `rst_n` is released, the search waits two clocks in the synchroniser, holds `fast` and the
detector on for 32 clocks while both holds track the detector, and then spends 8 clocks on each of
the 16 codes. Done therefore comes 162.5 clocks after release, which is 1.625 us at 100 MHz. The
2 us row needs a clock of 81.3 MHz or more.

![Calibration on a -25 dBm carrier at tt](calibration.png)

The search keeps the code with the largest detector level, which is the code whose tank centre
lies nearest the carrier. We define the tank centre as the frequency where the admittance at `ld`
has no imaginary part. The peak of abs(Z) at `ld` lies a little higher, as it does in any tank
whose loss sits in series with its inductor or capacitors rather than across it:

| corner | found code | tank centre | peak of abs(Z) | centre error | detector margin | highest held level |
|---|---|---|---|---|---|---|
| tt | 7 | 922.16 MHz | 930.81 MHz | 0.23% | 21.87 mV | 0.450 V |
| ss_cold | 2 | 923.25 MHz | 932.08 MHz | 0.35% | 25.42 mV | 0.396 V |
| ss_hot | 2 | 923.49 MHz | 932.36 MHz | 0.38% | 22.96 mV | 0.358 V |
| ff_cold | 13 | 924.48 MHz | 933.04 MHz | 0.49% | 40.32 mV | 0.530 V |
| ff_hot | 13 | 924.68 MHz | 933.19 MHz | 0.51% | 17.96 mV | 0.459 V |

These come from CI's `cal` runs. The peak of abs(Z) lies 0.92 to 0.96% above the centre. At the ff
corners codes 13 and 14 are held within 0.1 mV of each other, because the carrier lies between
their centres, and the search keeps the first.

The detector margin is the held level of the found code over the highest level of any code centred
more than 3% from the carrier. It must exceed six times the sigma of the decision threshold
(1.80 mV over 20 mismatch seeds of `make samplers` at tt), so 10.8 mV, so that an untrimmed offset
cannot pick a far code. The held levels carry about 0.7 mV of numerical error from the
transient's 20 ps step. At the four crossings of the specification's ranges the margin is 12.77 to
28.16 mV, and the highest held level at the ss, -40 C, 1.7 V crossing with passives low is 0.410 V
(`make crossings` on commit 809e2a0, one `cal` run at each). The level amplifier and preamplifier
run only during the search (0.93 and 0.39 mA at tt) and are off after done.

Each corner keeps at least one spare code at both ends of the range:

| corner | lowest centre (code 15) | highest centre (code 0) | largest step |
|---|---|---|---|
| tt | 858.5 MHz | 995.3 MHz | 1.25% |
| ss_cold | 811.0 MHz | 946.6 MHz | 1.29% |
| ss_hot | 811.2 MHz | 946.9 MHz | 1.29% |
| ff_cold | 911.0 MHz | 1048.4 MHz | 1.20% |
| ff_hot | 911.2 MHz | 1048.8 MHz | 1.20% |

These come from CI's `rf` runs, with the bank code set by pins. At the ff corners the search finds
code 14 and code 15 is the spare below the carrier.

### Tone window

The calibration tone from the bench or the reader's own carrier may differ from -25 dBm, because a
leaking carrier moves with the antenna's match. The search holds over this window of tone at the
port:

| top | lowest tone | highest tone | set at the low end by | set at the top end by |
|---|---|---|---|---|
| `rfid_lna` | -26 dBm | -22 dBm | the decision margin, 11.48 mV against 10.8 mV (ff, 85 C, 1.7 V, passives high, 10 ps step) | level_amp's ceiling, 0.513 V held against 0.515 V (ss, -40 C, 1.7 V, passives low) |
| `rfid_lna_diff`, balanced, with a common-mode carrier 6 dB below each half's share | -26 dBm | -25.5 dBm | the decision margin, 11.99 mV against 10.8 mV (ff, 85 C, 1.7 V, passives high) | the preamplifier's compression point less 30 mV of room, 0.528 V held against 0.565 V (ss, -40 C, 1.7 V, passives low) |

Within the window every `cal` or `cal_diff` row holds at the five corners and the four crossings of
the specification's ranges, the margin is at least six times the threshold's sigma at the level
held (1.80 mV at the -25 dBm levels, 1.87 and 1.89 mV at the top ends), and the found code at the
top end is the one found at -25 dBm with the same drive. The figures come from `make tone-window`
on commit 5357971 (design notes, The calibration tone's window). The variant's top end is found
with a common-mode carrier of a quarter of the differential EMF, in antiphase with the tone on the
p line. With that share the cold crossing holds 0.568 V already at -25 dBm, 27 mV under the
preamplifier's compression point, so -25 dBm itself lies 3 mV inside the stated room, while the
found code, the margin (45.3 mV) and every row still hold there. A wider window is a goal for a
later revision.

## Power

| condition | supply current | source and run |
|---|---|---|
| after done, tt | 3.27 mA | extraction, CI (`cal`) |
| after done, ss_cold and ss_hot | 2.54 and 2.63 mA | extraction, CI (`cal`) |
| after done, ff_cold and ff_hot | 4.07 and 4.16 mA | extraction, CI (`cal`) |
| en low, tt | 0.69 uA | extraction, `make datasheet` (`standby`) |
| en low, ss_cold and ss_hot | 0.61 and 0.68 uA | extraction, `make datasheet` (`standby`) |
| en low, ff_cold | 0.68 uA | extraction, `make datasheet` (`standby`) |
| en low, ff_hot | 3.75 uA | extraction, `make datasheet` (`standby`) |

During the search the level amplifier and the preamplifier add about 0.93 and 0.39 mA at tt
(design notes). The standby figures were run before those two stages were added, and were not run
again. The standby figures are the mean supply current over the last 500 ns of a 1.5 us transient with
`en` low, the clock running and the carrier present. The port-to-mixer tone gain is then -34 to
-37 dB. At ff_hot the current is five times that of the other corners, as leakage would be,
though which devices carry it was not measured.

Neither the standby figures nor those after done include the search's standard cells, because
d_cosim draws no supply current. The flow's power report for the routed search, with its default
switching activity, gives 0.25 mW with the slow Liberty and 0.37 mW with the fast one, mostly in
the clock tree and the flip-flops (CI's `flow` run). The cells draw this whenever the clock runs,
so stopping the clock after done saves about 0.15 to 0.2 mA.

## Without a tone or a clock

With no carrier the search still ends on time (done after 1.6252 us at tt), but the code it keeps
is set by offsets and is of no use (code 15 at tt). Give the carrier before releasing `rst_n`, or
release `rst_n` again once it is there.

With no clock the search never starts. The synchroniser keeps the logic in reset, so `done` stays
low, the bank holds code 0 and `fast` stays on, which keeps the switch across Rb closed. The
amplifier still runs (3.30 mA and 20.2 dB of tone gain at tt, with the tank off-centre at code 0).

These figures come from `make datasheet` (benches `cal_no_tone` and `cal_no_clock` at tt).

## Calibration logic

| figure | value | limit | run |
|---|---|---|---|
| failed checks of the logic testbench | 0 of 1945 | 0 | CI (`logic`) |
| outputs unknown after reset, gate-level netlist | 0 | 0 | CI (`logic`) |
| violations after routing (DRC and antenna) | 0 | 0 | CI (`flow`) |
| worst slack, slow corner, 5% derate | 0.623 ns (hold) | at least 0 | CI (`flow`) |
| worst slack, fast corner, 5% derate | 0.156 ns (hold) | at least 0 | CI (`flow`) |
| cells after routing | 209 (1856 um2) | | CI (`flow`) |

The slow corner uses the kit's ss_100C_1v60 and ss_n40C_1v60 Liberty, and the fast one
ff_n40C_1v95. Both are pessimistic for the 1.7 to 1.9 V supply of the IP.

## Differential variant

`rfid_lna_diff` serves a reader without a balun, fed from a balanced source such as a dipole's feed
or a differential coupler. It contains two `lna_core_half` cores on one bias reference, a tank_bank
on each tank node, one code_mux driving both banks, a detector on both halves (`peak_det_diff`), its
own level amplifier (`level_amp_diff`, about 1.5 times the gain of `level_amp` at the same no-signal
output), and the same track-and-holds, preamplifier, comparator and search as `rfid_lna`.
`lna_core_half` is lna_core with the same transistors at about 0.56 of the current and a smaller Ce
and Cin. Each half is matched to 50 ohm by its own Lg and Ls, so the differential input is 100 ohm.
The search and its timing are those of the single-ended IP.

```
 port_p --Lg_p-- rfin_p -- lna_core_half p -- ld_p --Ld_p-- vdd     tank_bank p on ld_p
 port_n --Lg_n-- rfin_n -- lna_core_half n -- ld_n --Ld_n-- vdd     tank_bank n on ld_n
          ls_p --Ls_p-- vss    ls_n --Ls_n-- vss                    both banks driven by one code_mux
 rfout_p, rfout_n -> mixer input, 2 kohm || 150 fF on each side to vss
 ld_p, ld_n -> peak_det_diff -> level_amp_diff -> two track_holds -> preamp -> strongarm -> search
```

### Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfin_p, rfin_n | input | RF inputs after the external Lg of each half, DC-blocked on chip |
| ls_p, ls_n | inout | sources of each half's M1, to its external Ls |
| ld_p, ld_n | inout | tank nodes, to the external Ld pair |
| rfout_p, rfout_n | output | to the differential mixer input, AC-coupled |
| en, rst_n, clk, cal_bypass, code_in[3:0], code[3:0], done | | as in `rfid_lna` |

### Board parts

Each half takes Lg 28.9 nH (Q 30), Ls 3.3 nH (Q 15) and Ld 8 nH (Q 8). The single-ended IP keeps its
Lg of 22 nH. The mixer input is 2 kohm in parallel with 150 fF on each side to vss. One code serves
both halves, so Ld_p and Ld_n must be a pair matched within 1%, or one centre-tapped differential
inductor, and Lg_p and Lg_n a pair matched within 0.5%. With Ld_n 1% and Lg_n 0.5% off in the same
direction, the phase between the halves is at most 4.24 degrees (CI's `rf_diff` runs of a7a3e39).
With Ld_n 2% and Lg_n 1% off, the common-mode rejection, balance and phase rows are missed (16.7 dB,
0.64 dB and 8.4 degrees at tt, `make diff-cases` on commit d901cbc).

### Performance

| figure | bound (own row) | tt | worst | at | bench |
|---|---|---|---|---|---|
| differential gain, port to mixer input, 920 MHz, after calibration | at least 13 dB | 23.48 dB | 22.09 dB | ss_hot | `cal_diff` |
| tone gain of the whole circuit after done | | 23.48 dB | 22.05 dB | ss_hot | `cal_diff` |
| noise figure, balanced 100 ohm source | at most 3.5 dB | 1.87 dB | 2.90 dB | ss_hot | `rf_diff` |
| Sdd11, 910 to 930 MHz, all 16 codes | at most -10 dB | -24.27 dB | -11.08 dB | ss_hot | `rf_diff` |
| tank centre after calibration, worse half | within 3% | 0.72% (code 7) | 0.88% | ss_hot | `cal_diff` |
| detector margin | at least 10.8 mV | 28.79 mV | 15.46 mV | ss_hot | `cal_diff` |
| calibration done after reset release | at most 2 us | 1.6252 us | 1.6253 us | ss_cold | `cal_diff` |
| supply current after done | at most 4.4 mA at tt | 3.69 mA | | | `cal_diff` |
| common-mode rejection at 920 MHz | at least 20 dB | 22.71 dB | 22.65 dB | ss_hot | `rf_diff` |
| gain between the halves, all codes | at most 0.5 dB | 0.32 dB | 0.33 dB | ff_cold | `rf_diff` |
| phase between the halves from 180 degrees, all codes | at most 5 degrees | 4.19 degrees | 4.24 degrees | ss_hot | `rf_diff` |
| mu of the differential two-port, 0.1 to 5 GHz, all codes | at least 1 | 1.0016 | 1.0012 | ss_hot | `rf_diff` |
| IIP3 of the two halves on transistors, balanced | at least -12 dBm | -0.13 dBm | -0.93 dBm | ss_hot | `make iip3-transistors` |
| input P1dB of the two halves on transistors, balanced | | -9.98 dBm | -11.00 dBm | ss_hot | `make iip3-transistors` |

Every figure but the IIP3 and P1dB comes from `signoff run signoff/rfid_lna.toml` in `.ci/run` on
a fresh clone of commit a7a3e39, with lna_core_half and tank_bank extracted and the other blocks on
the schematic, as for the single-ended IP. The IIP3 and P1dB come from `make iip3-transistors` on
the same commit, outside CI, at the code of highest gain with equal halves, one tone at 920 MHz for
P1dB. There is no model of lna_core_half, so no model figure stands beside them. The supply current
after done is 2.86 mA at ss_cold, 2.85 mA at ss_hot, 4.89 mA at ff_cold and 4.79 mA at ff_hot.

| corner | found code | centre, p half | centre, n half | margin | highest held level |
|---|---|---|---|---|---|
| tt | 7 | 921.86 MHz | 926.59 MHz | 28.79 mV | 0.437 V |
| ss_cold | 2 | 923.08 MHz | 927.82 MHz | 27.77 mV | 0.403 V |
| ss_hot | 2 | 923.38 MHz | 928.12 MHz | 15.46 mV | 0.355 V |
| ff_cold | 14 | 916.58 MHz | 921.27 MHz | 32.08 mV | 0.505 V |
| ff_hot | 14 | 916.85 MHz | 921.54 MHz | 22.13 mV | 0.431 V |

Every figure is the worse of Ld_n 1% above and 1% below Ld_p, with Lg_n 0.5% off in the same
direction (`rf_diff`), or comes with Ld_n 1% below Ld_p and Lg_n 0.5% below Lg_p (`cal_diff`). The
balanced source is two 50 ohm resistors driven in antiphase, with -25 dBm available in all (50.3 mV
of differential EMF), so each half sees -28 dBm. Common-mode rejection is the differential gain over
the gain from the mean of the two input voltages to the differential output. It reads 6 dB below the
mixed-mode ratio Sdd21 over Sdc21. mu is that of the differential two-port, from the four-port with
50 ohm on every port through scikit-rf's mixed-mode conversion.

The supply current is that of the analog blocks, because `d_cosim` draws no current for the
search's cells. OpenROAD's power report on the routed search gives them (`make logic-power` on
commit d901cbc, typical Liberty at 1.8 V, 10 ns clock, activities in transitions a clock):

| state | activity | search current |
|---|---|---|
| during the search | each flop at the toggle rate of its state in the search (count bit 0 once a cycle, halving per bit) | 0.174 mA |
| after done, clock running | data static, only the clock tree and the flops' clock pins | 0.151 mA |

So the chip draws about 3.84 mA after done at tt, inside the specification's 4.4 mA. The clock is
not yet stopped after done, so the second line still counts the whole clock tree.

Both halves take their bias from one reference, whose diode M3 is two M1-length devices in series,
so a mismatch draw moves both currents together. Over 200 fixed mismatch seeds at tt the analog
current after done spreads as follows (`make -j3 idd-seeds` on commit fd851d6, extracted
lna_core_half, each seed an operating point of `cal_diff`'s netlist with the tone's share added):

| supply current after done, tt | analog blocks | with the search's 0.151 mA |
|---|---|---|
| nominal | 3.69 mA | 3.84 mA |
| mean over 200 seeds | 3.69 mA | 3.84 mA |
| sigma over 200 seeds | 0.073 mA | |
| mean plus four sigma | 3.98 mA | 4.13 mA |
| highest seed (580002), confirmed by `cal_diff` | 3.89 mA | 4.04 mA |

A sigma from 200 seeds is uncertain by about 5%. Use 4.13 mA as the maximum at tt over mismatch.

The search keeps the code nearest the carrier at every corner. At ten fixed mismatch seeds at tt
the supply current after done read 3.53 to 3.94 mA, the gain between the halves 0.32 to 0.38 dB
and the phase error 4.17 to 4.28 degrees, and a common-mode carrier 6 dB below each half's share,
in antiphase with the tone on the p line, left the found code at 7 with a margin of 44.4 mV at tt.
These come from `make diff-cases` on commit d901cbc, with the earlier single M3, and were not run
again with the stacked M3.

![Differential gain and Sdd11 at every code](diff_gain_sdd11.png)

The plot comes from the datasheet's own `sweep_diff` run at tt on commit d901cbc, with equal
halves (`make datasheet`).

## Layout

lna_core, lna_core_half and tank_bank are drawn by one script and pass DRC (the kit's KLayout deck and Magic's full
rules) and LVS in `signoff run signoff/core.toml`.

| block | area | extracted wiring capacitance |
|---|---|---|
| lna_core | 14430 um2 | 1211 fF |
| lna_core_half | 13766 um2 | 1095 fF |
| tank_bank | 9104 um2 | 475 fF |
| cal_search (stock flow) | 6400 um2 (80 by 80 um die) | |

The areas and wiring come from CI's `signoff run signoff/core.toml` on commit a7a3e39, which also
judges three rows of our own on the drawn blocks alone: S11 of lna_core and of lna_core_half with
one fixed MIM as the tank (-12.29 dB at ss_hot and -11.49 dB at ff_cold, bound -11 dB) and the
largest step of tank_bank on an 8 nH inductor (1.37%, bound 1.5%).

![tank_bank](tank_bank.png)

![lna_core](lna_core.png)

![lna_core_half](lna_core_half.png)

The plots of this datasheet are made by `doc/plots.py` (`make datasheet`), the sweep from the
datasheet's own `sweep` run and the corner, calibration and model plots from CI's run of commit
c53de01, before the level amplifier, the preamplifier and the model's drain terms. They were not
made again.
The layouts are rendered by `layout/plot_layout.py` (`make plots`).
