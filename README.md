# vio-tuned-rfid-lna

A 920 MHz low-noise amplifier for the receive path of a UHF RFID reader, in SKY130 on one 1.8 V
supply. It is an inductively degenerated cascode with a gate-source MIM capacitor Ce, and it drives
an off-chip tank that centres itself on the carrier at power-up. A SystemVerilog search steps a
4-bit MIM bank on the tank, a peak detector and a StrongARM comparator keep the code with the
largest 920 MHz level, and the code is then frozen until the next reset.

```
          Lg (Q 30)                 lna_core                    Ld (Q 8) to vdd
 port --+--LLL-- rfin --Cin--+-- M1 -- M2 (cascode) -- ld --+-------+-- Cout -- rfout -- mixer 2k || 150f
 50 ohm                      Ce  |                          |       |
 source                      +-- ls -- Ls (Q 15) to vss     |   tank_bank <-- code_mux <-- code[3:0] from logic
                                                            |                    ^-------- code_in, cal_bypass
                                                         peak_det (AC-coupled)
                                                            | vdet
                                              +-------------+-------------+
                                        track_hold a               track_hold b
                                              | vhold_a                   | vhold_b
                                              +------- strongarm ---------+
                                                           | cmp
                                   cal_search (clk, rst_n, en, cal_bypass) --> code[3:0], done

 bias  Rref -- M3 (mirror) -- Rb -- M1 gate, with a switch across Rb while fast is 1
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads, no layout yet), simulated by `signoff run signoff/rfid_lna.toml` over the five corners of
the specification and ten fixed mismatch seeds at tt. The column names the corner where the
figure is worst.

| row | specification | worst | corner | at tt |
|---|---|---|---|---|
| gain, port to mixer input at 920 MHz after calibration | 13 dB or more | 21.6 dB | ss_hot | 22.8 dB |
| noise figure, 50 ohm source (`.noise`) | 3.5 dB or less (stretch 2.5 dB at tt) | 3.20 dB | ss_hot | 2.00 dB |
| S11 from 910 to 930 MHz, all 16 codes | -10 dB or less | -11.5 dB | ff_cold | -25.3 dB |
| tank centre after calibration | within 3% | 0.51% | tt | 0.51% (code 7) |
| tank centre, ten mismatch seeds | within 3% | 0.63% | tt, seed 4 | |
| tank centre, enable raised after reset release | within 3% (own row) | 0.78% | ss_cold | 0.51% |
| calibration done after reset release | 2 us or less | 1.625 us | every corner | 1.625 us |
| supply current after done | 4.4 mA or less at tt | | | 3.27 mA |
| tone gain of the whole circuit after done | 13 dB or more | 21.6 dB | ss_hot | 22.8 dB |
| Edwards-Sinsky mu, 0.1 to 5 GHz, all codes | 1 or more | 1.002 | every corner | 1.002 |
| IIP3 from the model | -12 dBm or more | not measured | | |

The tank centre is where the admittance at `ld` has no imaginary part, which is the frequency a
search for the largest level finds. The peak of abs(Z) lies about 1% higher (933.6 MHz at tt).

## Use

| command | what it does |
|---|---|
| `make` | builds the search for d_cosim and runs the whole circuit (`cal` bench) at tt, printing the found code, done time, centre error, gain and supply current |
| `make test` | everything that CI runs: the pytest tests of the measurements, the development testbench of the search in Icarus, and `signoff run signoff/rfid_lna.toml` |
| `make rf` | the core and bank over all 16 codes at tt (S11, noise figure, mu, tank centres) |
| `make samplers` | the two track-and-holds and the comparator: decision threshold with kickback and pedestal at tt |

Both `make` and `make test` install the Python packages that they import (requirements.txt).

## Tools

The project needs ngspice 45 (with d_cosim and `ngspice vlnggen`), Verilator 5, Icarus Verilog,
g++ and make, Python 3.11 with numpy, spicelib and pytest, and the sky130A PDK under `$PDK_ROOT`.
Sign-off is the machine's `signoff` command. Its last line is the verdict, and only SIGNOFF PASS
is signed off.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not
built yet, each with its reason. At present the Verilog-A model, the logic's sign-off bench and
flow, the layout of lna_core and tank_bank with its extraction, the planted faults and the
datasheet are still to come, so `signoff run` ends in SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top `rfid_lna` and the board parts |
| logic/ | `cal_search.sv`, its d_cosim wrapper, a development testbench and their Makefile |
| benches/ | the ngspice decks and their post scripts |
| meas/ | Python measurements on ngspice raw files (S-parameters, noise figure, tank centre, worst-code pick) |
| signoff/ | the configuration, the copy of the locked limits and the list of open items |
| tests/ | pytest tests, and `cases/` with the decks that they run |
| doc/ | design review and design notes |
