# vio-tuned-rfid-lna

A 920 MHz low-noise amplifier for the receive path of a UHF RFID reader, in SKY130 on one 1.8 V
supply. It is an inductively degenerated cascode with a gate-source MIM capacitor Ce, and it drives
an off-chip tank that centres itself on the carrier at power-up. A SystemVerilog search steps a
4-bit MIM bank on the tank, while a peak detector, a level amplifier, two track-and-holds, a
preamplifier and a StrongARM comparator keep the code with the largest 920 MHz level, and the code
is then frozen until the next reset. A second top, `rfid_lna_diff`, takes a balanced input for a
reader without a balun, with two amplifier halves and one search (Differential variant, below).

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

## Results

lna_core, lna_core_half and tank_bank are drawn by `layout/draw_core.py` and pass DRC and LVS
(`signoff run signoff/core.toml`). Every bench of `signoff run signoff/rfid_lna.toml` simulates
their capacitance-only extraction, with each transistor's fingers merged into one device by `make
extracted`, while the detector, the level amplifier, the samplers, the
preamplifier, the comparator, the multiplexer and the search stay schematic (transistors with
junction areas and estimated wire loads). The figures below come from that run, in `.ci/run` on a
fresh clone of commit a77f203, on the five corners of the specification and ten fixed mismatch
seeds at tt. That run ended in SIGNOFF PASS and took 61.7 CPU-minutes (10 minutes on 8 cores).
CI's run of commit df035e4, which adds the differential variant, gave the same figures for these
rows and took 88.6 CPU-minutes (14 minutes on 8 cores), that of d901cbc, with the variant on
its half-current core, gave them again in 93.1 CPU-minutes (15.5 minutes on 8 cores), and that of
a7a3e39, with the variant's stacked reference device, in 80.8 CPU-minutes, and that of 615ed0b in
95.4 CPU-minutes (20 minutes on 8 cores). The datasheet gives every figure at each
corner, with its source. The corner column names where each is worst.
"extracted core" in the source column means lna_core and tank_bank extracted and the other blocks
on the schematic, which signoff's own table calls "met on the schematic" because not every block is
drawn.

| row | specification | worst | corner | at tt | source |
|---|---|---|---|---|---|
| gain, port to mixer input at 920 MHz after calibration | 13 dB or more | 22.37 dB | ss_hot | 23.44 dB | extracted core |
| noise figure, 50 ohm source (`.noise`) | 3.5 dB or less (stretch 2.5 dB at tt) | 3.00 dB | ss_hot | 1.92 dB | extracted core |
| S11 from 910 to 930 MHz, all 16 codes | -10 dB or less | -11.98 dB | ss_hot | -23.28 dB | extracted core |
| tank centre after calibration | within 3% | 0.51% | ff_hot | 0.23% (code 7) | extracted core |
| tank centre, ten mismatch seeds | within 3% | 1.17% | tt, sample 6 | | extracted core |
| tank centre, enable raised after reset release | within 3% (own row) | 0.75% | ss_cold | 0.23% | extracted core |
| tank centre, board inductor 5% high | within 3% (own row, ss only) | 0.88% | ss_cold | | extracted core |
| detector margin over six sigma of the decision threshold | 10.8 mV or more (own row) | 17.96 mV | ff_hot | 21.87 mV | extracted core |
| detector margin at ss_hot | 13.5 mV or more (own row) | 22.96 mV | ss_hot | | extracted core |
| calibration done after reset release | 2 us or less | 1.625 us | every corner | 1.625 us | extracted core |
| supply current after done | 4.4 mA or less at tt | | | 3.27 mA | extracted core |
| tone gain of the whole circuit after done | 13 dB or more | 22.31 dB | ss_hot | 23.43 dB | extracted core |
| Edwards-Sinsky mu, 0.1 to 5 GHz, all codes | 1 or more | 1.001 | ss_cold and ss_hot | 1.002 | extracted core |
| IIP3 at 920 MHz | -12 dBm or more (stretch -8 dBm) | -5.14 dBm | ss_hot | -2.21 dBm | model |
| model against transistors, 920 MHz gain, worst of all 16 codes | 0.5 dB or less | 0.242 dB | ss_cold | 0.210 dB | model and extracted core |
| failed checks of the search's testbench | none | 0 of 1945 | | | RTL in Icarus |
| outputs unknown after reset | none | 0 | | | synthesised netlist in Icarus |
| routed search: DRC and antenna violations | none | 0 | | | stock OpenROAD flow |
| routed search: worst slack with a 5% derate, slow and fast corners | 0 ns or more | 0.623 and 0.156 ns | hold | | stock OpenROAD flow |

`signoff/core.toml` adds one row on each drawn block alone (CI's run of a7a3e39):

| row | bound | worst | corner | at tt |
|---|---|---|---|---|
| S11 of lna_core with one fixed MIM as its tank | -11 dB or less | -12.29 dB | ss_hot | -24.80 dB |
| S11 of lna_core_half with one fixed MIM as its tank, Lg 28.9 nH | -11 dB or less | -11.49 dB | ff_cold | -26.38 dB |
| largest step of tank_bank on an 8 nH inductor | 1.5% or less | 1.37% | ss_cold | 1.33% |

The tank centre is where the admittance at `ld` has no imaginary part, which is the frequency a
search for the largest level finds. The peak of abs(Z) lies about 0.9% higher (930.8 MHz at tt).
The noise figure leaves out M1's gate and source resistance, which the extraction does not see.
With an estimated 5.1 ohm at the gate and 2.0 ohm at the source it reads 3.15 dB at ss_hot
(one `rf` run outside CI, see the design notes).

The search compares held levels, so its margin sets how far a mismatch draw can pull it off the
best code. `level_amp` amplifies the detector's level against the detector's own no-signal level
by 1.3 to 1.9 ahead of both holds, and `preamp` (source followers on the holds and a gain of about
5) sits ahead of the StrongARM, so the strobe no longer kicks the holds. Nine of CI's ten seeds at
tt now lock the code nearest the carrier and the tenth its neighbour, where five of them missed it
before. `make crossings` on the chain with both stages (commit 809e2a0) meets every row that holds
at every corner at the four crossings of the specification's ranges, with detector margins of
12.77 to 28.16 mV. The model's IIP3 lies within 0.03 dB of the transistors' own two-tone runs at
tt and 0.25 dB at ss_hot (`make iip3-transistors` on commit d901cbc).

A `cal` run at tt costs about 3 CPU-minutes (183 s against 346 s before, measured side by side)
with the same figures. At the ss and ff corners the held levels moved together by up to 4.4 mV
and the margins by 0.64 mV at most, with the same codes, because the kit scales its corner shift
of the threshold by the instance's width (design notes, The merged extraction). Magic's extraction holds every finger as a transistor of its own, so `make
extracted` merges each transistor's fingers into one device with nf, which keeps one mismatch
draw for its whole area. The `cal` decks also use KLU and end 175 ns after done. Every `cal`-type
run has a 30-minute time-out, about ten times its wall time in CI on this machine, so that a
machine three times slower and busy still finishes.

Five planted faults, each a patch in tests/faults/ that signoff applies to a copy, show that the
checks catch a designer's slip:

| fault | slip | caught by |
|---|---|---|
| `ce_half_side` | Ce drawn at half its side, in the schematic and the layout script together | the s11 row of `rf` |
| `cascode_two_fingers` | M2 drawn with 2 fingers for 20, in the schematic and the layout script together | the iip3 row of `model` |
| `state_reset_missing` | the search's state register left out of reset | the logic_reset row of `logic` (reset test on the synthesised netlist) |
| `bank_strap_mirrored` | each bank switch strapped to the mirrored bit's units, in the layout script alone | LVS of tank_bank in `core.toml` |
| `bank_bits_swapped` | bits 1 and 2 of the n half's bank swapped in `rfid_lna_diff` | the diff_phase row of `rf_diff` |

The layouts, made from the GDS by `make plots`:

![tank_bank](doc/tank_bank.png)

![lna_core](doc/lna_core.png)

![lna_core_half](doc/lna_core_half.png)

## Differential variant

`rfid_lna_diff` is built from the same leaf cells for a reader without a balun. Each half is
`lna_core_half`, lna_core's transistors at about 0.56 of its current with a smaller Ce and Cin,
drawn by the same layout script. Both halves share one bias reference. Each is matched to 50 ohm
by its own board Lg (28.9 nH) and Ls (3.3 nH), so the balanced input is 100 ohm, and both banks take
the one code from the one code_mux. `peak_det_diff` has a follower on each half into one `vdet`,
and `level_amp_diff` gives about 1.5 times `level_amp`'s gain at the same no-signal output,
because a balanced -25 dBm carrier leaves each half 3 dB below the single-ended IP.

```
 port_p --Lg_p-- rfin_p -- lna_core_half p -- ld_p --Ld_p-- vdd     tank_bank p on ld_p
 port_n --Lg_n-- rfin_n -- lna_core_half n -- ld_n --Ld_n-- vdd     tank_bank n on ld_n
          ls_p --Ls_p-- vss    ls_n --Ls_n-- vss                    both banks driven by one code_mux
 rfout_p, rfout_n -> mixer input, 2 kohm || 150 fF on each side to vss
 ld_p, ld_n -> peak_det_diff -> level_amp_diff -> two track_holds -> preamp -> strongarm -> search
```

Its rows are our own and take the specification's bounds. `cal_diff` calibrates on the balanced
carrier with Ld_n 1% and Lg_n 0.5% below Ld_p and Lg_p, and `rf_diff` runs every code into the
mixer loads with Ld_n 1% and Lg_n 0.5% above and below and reports the worse. The figures come from
`.ci/run` on a fresh clone of commit a7a3e39, with lna_core_half and tank_bank extracted, at the
five corners:

| row | bound | worst | corner | at tt | bench |
|---|---|---|---|---|---|
| differential gain at 920 MHz after calibration | 13 dB or more | 22.09 dB | ss_hot | 23.48 dB | `cal_diff` |
| noise figure, balanced 100 ohm source | 3.5 dB or less | 2.90 dB | ss_hot | 1.87 dB | `rf_diff` |
| Sdd11 from 910 to 930 MHz, all 16 codes | -10 dB or less | -11.08 dB | ss_hot | -24.27 dB | `rf_diff` |
| tank centre after calibration, worse half | within 3% | 0.88% | ss_hot | 0.72% (code 7) | `cal_diff` |
| detector margin | 10.8 mV or more | 15.46 mV | ss_hot | 28.79 mV | `cal_diff` |
| calibration done after reset release | 2 us or less | 1.6253 us | ss_cold and ss_hot | 1.6252 us | `cal_diff` |
| supply current after done | 4.4 mA or less at tt | | | 3.69 mA | `cal_diff` |
| common-mode rejection | 20 dB or more | 22.65 dB | ss_hot | 22.71 dB | `rf_diff` |
| gain between the halves, all codes | 0.5 dB or less | 0.33 dB | ff_cold | 0.32 dB | `rf_diff` |
| phase between the halves from 180 degrees, all codes | 5 degrees or less | 4.24 degrees | ss_hot | 4.19 degrees | `rf_diff` |
| mu of the differential two-port, 0.1 to 5 GHz | 1 or more | 1.0012 | ss_hot | 1.0016 | `rf_diff` |

The supply current leaves out the search's cells, which `d_cosim` does not draw. OpenROAD's power
report puts them at 0.17 mA during the search and 0.15 mA after done with the clock still running
(`make logic-power` on commit d901cbc, typical Liberty), so the chip draws about 3.84 mA at tt.
The reference diode M3 that both halves share is two M1-length devices in series, so that a
mismatch draw moves the halves' current about half as far as the single device did. Over 200 fixed
mismatch seeds at tt the current after done has a mean of 3.69 mA and a sigma of 0.073 mA, and
mean plus four sigma with the search's 0.151 mA is 4.13 mA, against 4.45 mA with the single device
(`make -j3 idd-seeds` on commits fd851d6 and 75c428a). The
two inductors Ld_p and Ld_n must match within 1% (or be one centre-tapped inductor), because one
code serves both tanks, and Lg_p and Lg_n within 0.5%. At twice those the common-mode, balance and
phase rows are missed (`make diff-cases`). At ten mismatch seeds of `cal_diff` and `rf_diff` at
tt the supply current after done read 3.53 to 3.94 mA, the gain between the halves 0.32 to
0.38 dB and the phase error 4.17 to 4.28 degrees, and a common-mode carrier 6 dB below each half's
share left the search on the same code (`make diff-cases` on commit d901cbc, with the single M3,
not run again). The two halves' IIP3 on transistors is -0.93 dBm at ss_hot and their input P1dB
-11.00 dBm, balanced (`make iip3-transistors` on a7a3e39). One `cal_diff`
run took 226 to 262 seconds of wall time in CI's run of d901cbc, where eight runs shared eight
cores, and one `rf_diff` run 12 to 47 (design notes, CPU time).

## Use

| command | what it does |
|---|---|
| `make` | builds the search for d_cosim and the layout, then runs the whole circuit (`cal` bench) at tt, printing the found code, done time, centre error, gain, supply current and each code's held level |
| `make test` | everything that CI runs: the pytest tests of the measurements, the search's testbench in Icarus, `signoff run signoff/core.toml` and `signoff run signoff/rfid_lna.toml` |
| `make layout` | draws lna_core, lna_core_half and tank_bank into build/gds |
| `make extracted` | extracts the three (`signoff extract`) and merges each transistor's fingers into one device, into build/extracted/merged, for every bench of `signoff/rfid_lna.toml` |
| `make devices` | draws one device of each kind with the same script and runs DRC and LVS on them |
| `make plots` | renders the layouts into doc/ |
| `make rf` | the core and bank over all 16 codes at tt (S11, noise figure, mu, tank centres) |
| `make cal-diff` | the differential variant calibrating at tt (`cal_diff` bench) |
| `make rf-diff` | the differential variant at every code at tt (`rf_diff` bench: noise figure, Sdd11, common-mode rejection, balance, mu) |
| `make -k -j3 diff-cases` | the variant's recorded cases at tt, outside CI: `cal_diff` and `rf_diff` at ten mismatch seeds (`DIFF_SAMPLES=2` for fewer), Ld 2% apart, and a common-mode carrier, into build/diff_cases. build/diff_cases/seeds.md holds each seed's supply current after done, gain imbalance and phase error, and names the seeds over 4.4 mA |
| `make -j3 idd-seeds` | the variant's supply current after done at tt over 200 fixed mismatch seeds (100 batches of two), from operating points of `cal_diff`'s netlist plus the tone's share from one nominal `cal_diff`, with M3's and M1's threshold offsets and the highest seeds, into build/idd_seeds/summary.md (`IDD_SCHEMATIC=1` for the schematic, about 11 CPU-minutes) |
| `make idd-confirm IDD_BATCH=N` | `cal_diff` at both seeds of batch N of the last `idd-seeds` run, set beside the bench's estimate in the summary |
| `make samplers` | the detector, level amplifier, two track-and-holds, preamplifier and comparator at a corner (`CORNER=ss_cold`), one mismatch seed (`SEED=3`) or a sweep (`SEEDS=20`), with the held levels moved by `SHIFT` volts, and `VARIANT=diff` for the variant's chain on lna_core_half's own reference |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI, into build/crossings/summary.md |
| `make tone-window` | `cal` and `cal_diff` at -25 dBm and at both ends of the calibration tone's window at the five corners and the four crossings, with each stage's ceiling from benches/stage_ranges.py, judged run by run, into build/tone_window/summary.md (`TONE_JOBS` sets the jobs; 232 CPU-minutes, 32 minutes on 8 jobs on 5357971) |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model |
| `make -j2 iip3-transistors` | the transistors' own two-tone IIP3 beside the model's, that of the variant's two halves against -12 dBm, and one tone from -30 to 0 dBm into both tops with the gain and M1's gate, drain and `ld` swings at each level, the input P1dB and, for the single-ended top, the model's P1dB and the difference, at tt and ss_hot or at `CORNER`, outside CI (on 719d9ee the benches printed 2.3, 5.3, 2.0 and 4.0 CPU-minutes a corner, 27.6 CPU-minutes in all) |
| `make cosim-two` | two d_cosim instances of the search in one deck, once from the same library and once from a renamed copy, beside a single instance, with how each ngspice run ended. The first two crash, and only a failed single instance fails the target |
| `make logic-bench` | the search's testbench and its gate-level reset test, as the `logic` bench runs them |
| `make flow` | the stock OpenROAD flow on the search into build/flow, with its own timing at the slow and fast corners |
| `make logic-power` | the routed search's supply current from OpenROAD's `report_power` at the slow, typical and fast Liberty, during the search and after done with the clock running, with the activities named, into build/logic_power/summary.md |
| `make -j4 datasheet` | the datasheet's own runs (standby at every corner, no tone, no clock, a wide sweep of each top) and its plots, from those and from the last `signoff run` |

Both `make` and `make test` install the Python packages that they import (requirements.txt).

## Tools

The project needs ngspice 45 (with d_cosim and `ngspice vlnggen`), OpenVAF, Verilator 5, Icarus
Verilog, g++ and make, Python 3.11 with numpy, spicelib, pytest, matplotlib and scikit-rf, KLayout with its
Python module (named by `$PYTHON_EXE`), Magic and Netgen, Yosys and OpenROAD with the stock
OpenROAD flow under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`.
Sign-off is the machine's `signoff` command. Its last line is the verdict, and only SIGNOFF PASS
is signed off.

## Open items

`signoff/pending` lists what is still open, each with its reason. `signoff run signoff/core.toml`
and `signoff run signoff/rfid_lna.toml` both end in SIGNOFF PASS, and every row of both tops is met.
The decision threshold's sigma over 20 mismatch seeds of `make samplers` is 1.80 mV with the level
amplifier in the bench, against an aim of 1.4 mV, and stays listed. Our `detector_margin` row is set
at six times that sigma (10.8 mV) and is met at every corner and crossing. A deck cannot hold two
instances of `rfid_lna_diff`, because ngspice stops with a segmentation fault when it loads two of
the search's d_cosim models. This is a limit of the simulator, shown by the smallest decks of `make
cosim-two`, and it is listed too.

The calibration tone may lie between -26 and -22 dBm for `rfid_lna`, and between -26 and -25.5 dBm
for `rfid_lna_diff` when the reader's carrier leaks in with a common-mode share of 6 dB below each
half's (`make tone-window` on commit 5357971). The variant's top end is the preamplifier's
compression point, less 30 mV of room, at the ss, -40 C, 1.7 V crossing, so the specification's
-25 dBm lies 3 mV inside that room with the common-mode carrier, though the search still keeps the
right code there with a 45 mV margin. A wider window needs a detector or preamplifier with more
range, and is left for a later revision.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the tops `rfid_lna` and `rfid_lna_diff`, and the board parts |
| logic/ | `cal_search.sv`, its d_cosim wrapper, its testbench with a behavioural analog chain, the gate-level reset test, the flow script and its configuration |
| benches/ | the ngspice decks and their post scripts |
| meas/ | Python measurements on ngspice raw files (S-parameters, noise figure, tank centre, worst-code pick, the balanced figures, the model's fit and two-tone intercept) |
| model/ | the Verilog-A model of lna_core and tank_bank |
| layout/ | `draw_core.py`, which draws lna_core and tank_bank, the device test cells, `merge_fingers.py` for the merged extraction, and the plot script |
| signoff/ | the configurations (`rfid_lna.toml` for every row, `core.toml` for the drawn blocks), the copy of the locked limits and the list of open items |
| tests/ | pytest tests, `cases/` with the decks that they and `make cosim-two` run, and `faults/` with the planted faults |
| doc/ | the datasheet, design review, design notes, the plots and their script |
