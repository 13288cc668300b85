Design review
=============

The plan was reviewed before any design work, by reading the requirements and the plan and working
concrete cases by hand. No simulation was run for the review itself. Rows R12 to R17 come from a
second reading of the first working circuit, R18 to R26 from the plan for the layout, the model and
the logic's sign-off, R27 to R32 from a review of the signed-off IP, and R33 to R38 from the plan
for the decision chain and the differential variant, with a numerical check of the ``cal`` bench.
R30 to R32 belong to work not built yet and are added with it. R39 and R40 come from a review of
the decision chain that ran a fresh clone's CI on another machine of the same kind, R41 to R45
from a review of the plan for the variant, R46 to R50 from a review of the plan for its
half-current core, R51 to R55 and R59 from a review of the half-current core and of the plan for its
reference device and the calibration tone's window, R61 from a single-tone sweep of the
transistors, and R62 from a noise run with ``cal_bypass`` held from reset. The table keeps each
fault that was found, how the design now avoids it, and the run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The comparator's kickback lands on a 1 pF detector node and a 2 pF hold capacitor, about
       50 mV apart, and the follower only refills upward. At tt the search stops 4.9% off.
     - blocks the centre rows
     - Two identical track-and-holds take turns, one holding the best level and one sampling the
       present code. Both are open at the strobe, so kickback and pedestal are common to the two
       comparator inputs.
     - ``make samplers`` finds the decision threshold including kickback and pedestal (-0.29 mV
       at tt, sigma 2.2 mV over five seeds), and the ``cal`` rows at every corner and ten seeds.
   * - R2
     - ngspice solves a fresh operating point for ``.ac`` with every d_cosim output at zero, so a
       bypass inside the logic would give the bank code 0 and a centre error near 10%.
     - blocks gain and centre in ``cal``
     - The bypass multiplexer ``code_mux`` is made of transistors ahead of the bank drivers. Before
       ``.ac`` the bench sets ``code_in`` to the found code and raises ``cal_bypass`` and
       ``rst_n``.
     - The ``cal`` post script stops unless the bank bits at the AC operating point spell the found
       code. Its pytest cases feed it mismatching codes.
   * - R3
     - A centre taken at the peak of abs(Z) lies 0.8 to 1.2% above the frequency that the search
       aims at, because of the inductor's series loss.
     - blocks centre at ss_hot
     - The centre is the frequency at which the admittance at ``ld`` has no imaginary part. The
       peak of abs(Z) is printed beside it.
     - The meas tests on an RLC tank whose inductor has series loss, and the ``cal`` rows.
   * - R4
     - A follower output near 0.9 V leaves the NMOS sampling switch with no overdrive at ss_cold,
       and a switch wide enough to settle leaks too much at ff_hot.
     - blocks the centre rows at ss_cold
     - The detector is AC-coupled and biased so that vdet rests near 0.3 V (0.29 to 0.40 V with
       the tone at tt and ss_cold). Small NMOS switches with half-size dummies and a PMOS
       comparator pair.
     - ``make samplers`` at tt, ss_cold and ff_hot, and the ``cal`` rows at every corner, and the
       samplers bench at the four crossings of ``make crossings``.
   * - R5
     - With the mirror current 22% low at ss_hot, gm falls and the noise figure reaches about
       3.5 dB before extraction.
     - blocks the nf row
     - M1 runs at 3.0 mA at tt, and the tank with the mixer load is 280 ohm or more.
     - The ``rf`` bench at every corner.
   * - R6
     - Ce is MIM, so Ct moves with the cap corner while gm moves the other way. At ff_cold S11 is
       only 0.1 to 1.9 dB inside the limit.
     - costs margin
     - Re(Zin) is set near 45 ohm at tt to centre the spread, and Cin is 10 pF or more.
     - The ``rf`` bench at ff_cold and ss_hot.
   * - R7
     - en falling for 100 us in mid-search droops the held level, and a later code beats it. A
       bypass raised in mid-search fails the same way.
     - risk
     - en falling or cal_bypass rising before done sends the search back to code 0. After done
       neither pin touches the code.
     - The development testbench of the search (``make logic-check``) drops en in mid-search and
       toggles both pins after done. The self-checking logic bench of the sign-off rows is not
       built yet.
   * - R8
     - Rb on the gate node gives a time constant of 130 to 230 ns, so with rst_n released
       together with en the first codes see a rising overdrive and the search runs late.
     - risk, blocks centre at ss
     - A switch shorts Rb while rst_n is low. The ``cal`` bench ramps the supply with en high and
       releases rst_n 200 ns later.
     - The ``cal`` bench, and one run outside CI with rst_n released together with en (design
       notes).
   * - R9
     - A single hold opens on the edge that starts the detector reset, and a 9 kohm source on
       2 pF acquires only half a step in one clock.
     - costs the pedestal budget
     - The free side tracks from clock 1 and opens on the falling edge of clock 5, two and a half
       clocks before the next reset.
     - The development testbench of the search checks the edge spacing. ``make samplers``
       measures the pedestal.
   * - R10
     - A ``cal`` run of 3 to 6 CPU-minutes, run fifteen times with faults aimed at it, overruns
       the 30 minute aim of CI.
     - risk
     - Only the needed nodes are saved, and faults aim at short benches.
     - The CPU times recorded in the design notes.
   * - R11
     - Raising en after reset release, or a restart in mid-search, begins the search while the
       gate bias is still charging through Rb, because ``fast`` shorted Rb only while rst_n was
       low. At the high-capacitance corners code 2 is sampled with a third of the overdrive
       missing, and a code 5% off wins.
     - blocks centre at ss
     - The search holds ``fast`` and the detector on for 32 clocks before code 0 on every start
       and restart. Done comes 1.625 us after reset release at every corner.
     - The ``centre_en_late`` row of our configuration runs the ``cal`` bench with en raised
       300 ns after reset release at tt, ss_cold and ss_hot. Without the settle phase that bench
       locked a code 7.1% off at ss_cold (design notes).
   * - R12
     - Both hold capacitors start the search at 0 V. At the first track of each side vdet sags
       and recovers only partly by the track close, so codes 0 and 1 are held 10 to 15 mV low
       and a later code wins where the right code is 0 or 1.
     - costs centre accuracy where the right code is 0 or 1
     - Both sides track vdet through the settle phase and close together on the falling edge
       2.5 clocks before code 0's detector reset, the spacing of every code.
     - The ``centre_ld_high`` row of our configuration runs ``cal`` with Ld 5% high (8.4 nH), so
       that code 0 is right at ss_cold and ss_hot. Without the fix the same bench at ss_cold
       locked code 2, 2.15% off, and with it code 0 at 0.21% (schematic core, design notes). The
       development testbench of the search checks the tracking and finds peaks at codes 0 and 1
       from discharged holds.
   * - R13
     - ``rf`` loaded ld with 50 fF in place of the detector, so its centres lay 0.55% below those
       of ``cal`` and its figures missed the next stage.
     - its figures miss the next stage
     - ``rf`` carries peak_det on ld with det_en and det_rst low, as after done.
     - The ``rf`` bench. Code 7 now lies at 925.2 MHz against 924.7 MHz in ``cal`` (schematic
       core), and S11 and the noise figure did not move.
   * - R14
     - Neighbouring codes near the peak differ by a few millivolts at the detector, and the
       nearest code centred more than 3% off was held 13 to 19 mV below the best, against 3
       sigma of the comparator's threshold. The margin was measured nowhere.
     - risk to the centre rows under mismatch
     - The ``cal`` post script prints each code's held level at its strobe, each code's centre
       from an AC run after done, and ``offset_margin_mv``. ``make samplers`` runs 20 seeds and
       the passive corners (sigma 2.82 mV).
     - The ``detector_margin`` row of our configuration at every corner. At 8.5 mV (3 sigma) it
       was met at the five corners and missed at two crossings, which R29 then mended.
   * - R15
     - The noise figure at ss_hot was 3.20 dB on the schematic, 0.3 dB inside the limit before
       any wiring, and the extraction adds gate-node capacitance.
     - risk to the nf row on extraction
     - Ce and Lg were re-centred for the drawn gate node (below). The margin left on extraction
       and with the estimated resistances is over 0.2 dB, so M1's current was not raised.
     - The ``rf`` bench at ss_hot on the extracted core (nf row), and the estimate run of R20.
   * - R16
     - The bank used code 14 of 15 at the cap-low corners, and extraction adds 0.2 to 0.3 pF on
       ``ld``, two or three codes.
     - risk to the centre rows on extraction
     - The fixed part was trimmed again on the extracted core and bank (Cd2 from 21.82 to
       17.69 um, one unit moved into the array as the spare). The search finds code 2 at ss and
       14 at ff and at the cap-low crossings, so at least one code stays spare at each end.
     - ``rf`` prints ``centre_low_mhz`` and ``centre_high_mhz`` at every corner, and
       ``make crossings`` prints them at the crossings.
   * - R17
     - Nothing said which blocks need a stability or start-up proof.
     - the specification asks for them
     - The LNA two-port is the only amplifier and its mu row covers it. The mirror and the
       detector bias are resistor-fed diodes with a single operating point, so no block needs a
       start-up circuit (design notes).
     - The ``stability`` row at every corner, and every ``cal`` run, which ramps the supply from
       0 V with en high.
   * - R18
     - Once a block is drawn, every bench simulates its extraction, so a slip planted in its
       schematic alone changes only the LVS reference and no row moves.
     - the fault check fails
     - A circuit slip in a drawn block is planted in the schematic and the layout script
       together, and the fault's build re-runs the script.
     - The ``ce_half_side`` fault of ``rfid_lna.toml`` (Ce at half its side, caught by the s11
       row), the ``cascode_two_fingers`` fault (M2 with 2 fingers for 20, caught by the iip3 row
       of the model) and the ``bank_strap_mirrored`` fault of ``core.toml`` (caught by LVS).
   * - R19
     - M3 drawn with M1's 2 um fingers fails LVS against 1.525 um, and moving the schematic to
       2 um fingers drops M1's current.
     - LVS or the bias current
     - M3 keeps its 1.525 um fingers. The mirror ratio is set by the drain voltages (M1 at
       0.38 V, M3 at 0.93 V), not by the finger width. Two 2 um fingers needed 30% more
       reference current and tracked the corners no better (M1's ss_hot to tt current ratio
       0.808 against 0.806).
     - LVS of lna_core in ``core.toml``, and the nf and gain rows at every corner.
   * - R20
     - Capacitance-only extraction and the kit's model leave out M1's gate, contact and source
       resistance, about 5 ohm in the input loop.
     - risk to the nf row in silicon
     - The gate is fed from both sides through rows of vias, the source through 126 diffusion
       contacts. An estimate with 5.1 ohm at the gate and 2.0 ohm at the source is recorded in
       the design notes.
     - One ``rf`` run at ss_hot outside CI on the extracted core with those resistors added
       (3.15 dB against 3.01 dB without them).
   * - R21
     - Cin's metal3 bottom plate adds about 0.1 pF on g1, which took S11 at ss_hot past -10 dB.
     - S11 at ss_hot near -10 dB
     - The plates were budgeted at 98 fF from the kit's metal3 area and fringe capacitance, Ce
       was cut from 25.3 to 24.4 um and Lg to 22 nH on the schematic, then Ce to 23.4 um for
       the extracted gate node (60 fF more from g1 to ls).
     - The s11 and nf rows of ``rf`` on the extracted core, and the ``core_s11`` row of
       ``core.toml``.
   * - R22
     - Delete ``state <= Idle`` from the reset branch. In an RTL simulation the unknown state
       falls into the case default, which decodes Idle, so a reset test on the RTL sees no
       unknown output. In silicon the first search after power-up can start from Done.
     - the logic rows pass a broken reset
     - The reset test runs on the gate-level netlist that the flow's synthesis writes, with the
       kit's functional cell models. It holds en, cal_bypass and cmp unknown during reset, drives
       them after it and counts the output bits that are unknown at any clock edge through two
       whole searches.
     - The ``logic`` bench (``reset_x_outputs`` 0) and the ``state_reset_missing`` fault, which
       gives 11 unknown outputs on the netlist and 0 on the RTL. The RTL testbench catches the
       same slip too (728 failed checks), because a reset given after done leaves the search in
       Done.
   * - R23
     - The stock sky130hd platform names only the typical Liberty and has no derate hook, so
       CORNERS = slow fast stops at the first read_liberty.
     - the flow stops
     - ``logic/flow.sh`` sets SLOW_LIB_FILES (ss_100C_1v60) and FAST_LIB_FILES (ff_n40C_1v95)
       from the kit, which are pessimistic for a 1.7 V floor. Its own timing of the routed
       database applies the 5% derate, one corner at a time, and also times ss_n40C_1v60
       because the cold slow cells are slower at 1.6 V.
     - The ``flow`` bench: 0 route violations, 0.623 ns of slack at the slow corner (hold) and
       0.156 ns at the fast corner (hold).
   * - R24
     - The kit's KLayout device generators import gdsfactory, which is not installed.
     - the layout cannot build in CI
     - ``layout/draw_core.py`` draws the MOS, MIM and res_high_po devices as rectangles on the
       kit's layers.
     - ``make devices`` draws one device of each kind and passes DRC and LVS. CI builds the
       blocks from the script before ``signoff run``.
   * - R25
     - The gate swing is 2Q times the port voltage, not Q, which would make IIP3 6 dB
       optimistic. Tones at 919.5 and 920.5 MHz repeat only every 2 us, and a 1 us record leaks
       about -13.5 dBc onto the IM3 bins. A factor of 6 between a polynomial coefficient and a
       third derivative moves IIP3 by 7.8 dB.
     - IIP3 6 dB optimistic, leakage onto IM3
     - The model takes its input network from the extracted core's AC currents rather than from
       a formula in Q, so the gate swing is simulated (2.52 times the port voltage at tt). Two-tone
       records are 2 us, with every tone and product on a bin, and the slopes are checked.
     - ``tests/test_model_fit.py``: gm3 of a known cubic and of tanh read as the third derivative
       over 6, and the IIP3 of a synthetic cubic two-tone record within 0.2 dB. The ``model``
       bench at every corner, and ``make iip3-transistors`` at tt (-2.24 dBm on the transistors
       against -1.19 dBm from the model).
   * - R26
     - In a 4 by 4 array, bit 0 and the spare unit cannot each sit on the centre.
     - the common centroid as written
     - Bit 0 and the spare unit form one pair, symmetric about the array's centre. Bits 1 to 3
       are each symmetric on their own, and a ring of 20 dummy units surrounds the array.
     - LVS of tank_bank in ``core.toml``, and the ``bank_step`` row on the extracted bank.
   * - R27
     - The model's input network is solved at the best code, and the gain error was compared at
       that same code, so it read 0.004 to 0.045 dB by construction. At ss_hot the gate's shunt
       conductance fitted at -14.5 uS and was clamped to 1 uS without a word.
     - the model row cannot fail
     - ``gain_err_db`` is the worst of all 16 codes (0.18 to 0.24 dB), with the best-code figure
       beside it as ``gain_err_best_db``. The negative shunt comes from the source side of the
       one-code solution, not from the gate, and every clamped parameter is printed with its
       fitted value.
     - The ``model`` bench at every corner, and ``tests/test_model_fit.py`` (worst code fed in
       both orders, a missing code, a clamp reported).
   * - R28
     - The model read IIP3 about 1 dB above the transistors at tt, and dropped the gm2 that the
       fit extracts.
     - the iip3 row rests on an untested model
     - gm2 is in the model. Two-tone runs on the transistors at code 0 and code 15 put the cause
       at M1's drain, which sits near the edge of saturation and sees the swing at ``ld``
       through the cascode. Five drain terms fitted from a joint sweep of the gate and ``ld``
       carry it.
     - ``make iip3-transistors``: -2.24 dBm on the transistors against -2.21 dBm from the model
       at tt, and -4.92 against -5.16 dBm at ss_hot. ``tests/test_model_fit.py`` has gm2 and the
       drain terms of known polynomials in both signs.
   * - R29
     - At ss_hot the best code was held 9.05 mV above the highest code centred more than 3% off,
       against 8.44 mV for 3 sigma of the threshold, and five of CI's ten seeds at tt locked a
       code other than the best one (codes 5, 6, 6, 6 and 8 against 7).
     - risk to the centre rows under mismatch
     - ``level_amp`` amplifies the detector's level against its own no-signal level by 1.3 to
       1.9 ahead of both holds, and ``preamp`` divides the latch's offset and kick by about 5.
       ``detector_margin`` rises to 10.8 mV, six times the new sigma of 1.80 mV (the aim of
       1.4 mV is missed and listed as open), and ``detector_margin_ss_hot`` asks for 13.5 mV at
       ss_hot.
     - ``cal`` at every corner in CI (22.8 mV at ss_hot), the crossings' ``cal`` runs (12.8 mV
       or more), and ``make samplers SEEDS=20``.
   * - R33
     - A balanced -25 dBm tone leaves each half at -28 dBm, so a detector on one half sees 3 dB
       less tone, and a single-ended ``cal`` run at ss_hot with a -28 dBm tone kept only 5.82 mV
       of margin. A common-mode carrier can cancel the tone on that half.
     - the variant's centre under mismatch
     - ``peak_det_diff`` has a follower on each half into one ``vdet``, the variant has its own
       ``diff_margin`` row at every corner, and ten seeds and a common-mode tone are recorded
       cases.
     - ``cal_diff`` at every corner in CI, and ``make diff-cases`` (design notes, Differential
       variant).
   * - R34
     - Gain ahead of the holds, or a larger StrongARM pair, would lift the held level plus the
       strobe's 65 mV kick into the PMOS pair's stall near 0.7 V at ss_cold.
     - the centre rows at the cold crossing
     - The amplifier's output is referred low (0.16 V at the ss, -40 C crossing with passives low)
       and its ceiling follows the PMOS threshold. The preamplifier's source followers take the
       strobe's kick off the holds (0.51 mV), and the StrongARM pair is unchanged.
     - ``cal`` prints ``held_max_v``: 0.408 V at the ss, -40 C crossing with passives low, and
       0.392 V at ss_cold, where the search calibrates normally.
   * - R35
     - One code serves both halves, so a mismatch between Ld_p and Ld_n tunes the halves apart.
       The phase between them moves by about Q times the mismatch, and two 2% parts 4% apart
       would give about 15 degrees.
     - the variant's balance, common-mode and centre rows
     - The datasheet requires a pair matched within 1% or one centre-tapped inductor. Every
       variant bench puts Ld_n 1% from Ld_p, ``rf_diff`` in both signs, and one recorded case
       runs at 2%.
     - ``rf_diff`` and ``cal_diff`` at every corner in CI, and ``make diff-cases`` (design notes,
       Differential variant).
   * - R36
     - Twenty ``cal``-type runs took 123 of CI's 134.7 CPU-minutes, and more blocks would push
       CI past its 30 minute aim, or near its 2 hour limit on a slower machine.
     - the 30 minute aim
     - Every ``cal`` transient ends 275 ns after done instead of at 2.7 us, which cut the tt run
       from 369 to 261 CPU-seconds with identical figures. The step stays at 20 ps. Every bench's
       CPU time is kept in the design notes.
     - The whole CI run's CPU time, measured with ``time`` on a fresh clone (design notes, CPU
       time).
   * - R37
     - A bench built like ``rf`` never includes the top, so it cannot see a slip in
       ``rfid_lna_diff``, and in ``cal_diff`` two swapped bits hide wherever the found code sets
       both.
     - the variant's planted fault would not be caught
     - ``rf_diff`` instantiates ``rfid_lna_diff`` with ``cal_bypass`` at 1 and the code on
       ``code_in``, and ``diff_phase`` is the worst of all 16 codes.
     - The ``bank_bits_swapped`` fault in CI, caught by ``diff_phase``.
   * - R38
     - The held levels converge with the square of the time step, and at 20 ps they tilt across
       the codes by 0.7 to 0.8 mV against 10 ps.
     - millivolt margins carry numerical error
     - The step stays at 20 ps, and about 0.7 mV of numerical error is stated beside the margins.
       A margin within 1 mV of its bound would be checked once at 10 ps. The smallest is 2.0 mV
       above its bound.
     - The design notes (Decision chain).
   * - R39
     - The crossing figures came from the chain with the level amplifier alone. With the
       preamplifier, whose gain falls to about 3.6 at the low end of the crossings and whose
       follower current sources keep about 0.3 V of headroom at ss, -40 C, 1.7 V, they had not
       been run.
     - the centre rows at the crossings
     - ``make crossings`` ran on the chain with both stages. Every row that holds at every corner
       is met at the four crossings, and the margins are 12.77 to 28.16 mV against 10.8 mV.
     - ``make crossings`` on 809e2a0 (design notes, Crossings).
   * - R40
     - On a machine about three times slower per core, under load, four of the ten seeds of
       ``cal`` and all three ``cal_en_late`` runs hit their 20-minute time-outs, and CI took
       62 minutes and 378 CPU-minutes with SIGNOFF FAIL.
     - CI does not land on a slower machine
     - lna_core and tank_bank are simulated with each transistor's fingers merged into one device
       with nf, the ``cal`` decks use KLU and end 175 ns after done, and every ``cal``-type run has
       30 minutes. A ``cal`` run at tt costs 0.53 of its earlier CPU time side by side, with the
       same code, held levels within 0.3 mV and gains within 0.004 dB. At the ss and ff corners
       the merged devices take the kit's corner shift of the threshold by their total width, so
       held levels move together by up to 4.4 mV and margins by 0.64 mV at most, with the same
       codes. A shorter settle phase and device bypass were tried and dropped, because they moved
       held levels beyond 0.7 mV.
     - CI on a fresh clone of a77f203: 61.7 CPU-minutes, 10 minutes on 8 cores, and every
       time-out at least four times its longest run (design notes, CPU time).
   * - R41
     - With a balanced tone the larger of the two antiphase sines peaks at one half's amplitude,
       so two followers sharing one bleed act as one follower on one half with half the bleed.
       The single-ended ``cal`` deck with 25.15 mV of EMF and half the bleed gave 12.04 mV at
       ff_hot and 9.59 and 8.38 mV at the two ff, 85 C, 1.7 V crossings, against 10.8 mV.
     - the variant's margin at the fast, hot, low-supply crossings
     - ``peak_det_diff`` gives each follower its own bleed, so that ``vdet`` keeps the
       single-ended no-signal level, and ``level_amp_diff`` has about 1.5 times the gain of
       ``level_amp`` at the same no-signal output. The held level plus the preamplifier's kick
       stays under 0.44 V at the ss, -40 C crossing with passives low.
     - ``cal_diff`` at every corner in CI, and at the three crossings outside CI (15.15 mV or
       more, design notes, Differential variant).
   * - R42
     - Terminating each output in 50 ohm through Cout pulls each tank near 770 MHz with a loaded Q
       near 2, which would show 1% of Ld as 0.7 degrees and the planted swap as about 2 degrees.
     - the balance rows and the fault would read too small
     - Gain, Sdd11, common-mode rejection, balance and noise come from AC runs into the mixer
       loads. The four-port with 50 ohm on every port gives the differential mu alone, through
       scikit-rf's mixed-mode conversion.
     - ``rf_diff`` at every corner in CI, and ``tests/test_rf_diff_fault.py`` (16.4 degrees on the
       swapped netlist).
   * - R43
     - Two halves at the single-ended current draw 6.5 mA after done at tt, over the
       specification's 4.4 mA.
     - the supply-current row of the variant
     - Both halves are now ``lna_core_half`` at about 0.56 of lna_core's current (R46 to R50).
     - ``cal_diff`` at tt in CI (3.70 mA in CI's run of d901cbc).
   * - R44
     - Five ``cal_diff`` runs, five ``rf_diff`` runs and the fault's reruns could push CI past
       2 hours on two slower cores, and a ``cal_diff`` run with a 20-minute time-out could time
       out there.
     - CI on a slower machine
     - One run of each was timed first. ``cal_diff`` costs 200 to 240 CPU-seconds and has 30
       minutes, ``rf_diff`` 14 to 43 CPU-seconds and has 10 minutes. The seeds, the 2% case and
       the common-mode case run outside CI as ``make diff-cases``.
     - CI on a fresh clone of df035e4: 88.6 CPU-minutes, 14 minutes on 8 cores, the longest
       ``cal_diff`` run 238 s and the longest ``rf_diff`` run 49 s (design notes, CPU time).
   * - R45
     - A post script that fails unless both banks' bits spell the code crashes on the swapped
       netlist, so ``diff_phase`` is never printed and the fault counts as not caught.
     - the planted fault
     - ``rf_diff``'s post script reads the code once at ``code_mux``'s outputs and leaves each
       bank's wiring to ``diff_phase``.
     - ``tests/test_rf_diff_fault.py`` runs ``rf_diff`` on the swapped netlist and checks that the
       post script finishes with a phase above 5 degrees.
   * - R46
     - Ct is mostly Ce's MIM, which moves by +11.5% and -11.1% at the cap corners. A core scaled
       down in width raises the input Q 1.7 times, and Sdd11 misses -10 dB at ss_hot and ff_cold
       together (about -9.2 dB at ss_hot).
     - the Sdd11 row of the variant
     - ``lna_core_half`` keeps lna_core's widths and cuts only the current, through longer
       reference resistors. Ce and the board's Lg are centred between ss_hot and ff_cold on the
       extraction (Ce 20 um, Lg 29 nH), because the drawn gate wiring adds about what 3 um of Ce
       side would.
     - ``rf_diff`` at every corner in CI (-11.23 dB at ss_hot and -11.44 dB at ff_cold in CI's run
       of d901cbc), and our ``core_s11_half`` row on the drawn half alone in ``signoff/core.toml``
       (-11.62 dB at ss_hot).
   * - R47
     - 0.6 of 6.51 mA leaves little room for the search's cells, which ``d_cosim`` does not
       draw, and for the mirror's mismatch over the seeds (up to 7.4% over nominal).
     - the supply-current row on silicon
     - The half runs at 0.56 of lna_core's current, 3.70 mA at tt. ``make logic-power`` gives the
       search's current from OpenROAD's power report during the search and after done, and the
       datasheet lists it beside ``diff_idd``. The clock still runs after done, so its gate is still
       to be built.
     - ``cal_diff`` at tt in CI, ``make diff-cases`` (3.53 to 3.94 mA on d901cbc) and ``make
       logic-power``.
   * - R48
     - Two separate mirrors put each half's own M3 and Rref mismatch into its gain, about 0.24 dB
       sigma between the halves on top of the 0.25 to 0.32 dB from 1% of Ld, and no bench measures
       imbalance under mismatch.
     - the imbalance row under mismatch
     - The halves join ``vbn``, so they differ by M1's own mismatch only. ``make diff-cases`` runs
       ``rf_diff`` at the same ten seeds as ``cal_diff``.
     - ``make diff-cases`` (0.32 to 0.38 dB and 4.17 to 4.28 degrees over ten seeds on d901cbc).
   * - R49
     - With a larger Lg, 1% of Lg mismatch turns one half by about 1 degree, and 1% of Ld alone
       already reads 3.7 degrees of the 5 degree bound. Only Ld was varied in ``rf_diff``.
     - the phase row with ordinary board parts
     - ``rf_diff`` sets Lg_n 0.5% off in the same direction as Ld_n's 1%, both signs. The datasheet
       asks for an Lg pair within 0.5% and an Ld pair within 1%.
     - ``rf_diff`` at every corner in CI (at most 4.23 degrees in CI's run of d901cbc).
   * - R50
     - The plan sized Lg + Ls from Ct alone, but Cin is in series with Ct, so a half sized that way
       resonates near 977 MHz and reads about -9.7 dB at 910 MHz at tt.
     - the first cut's match
     - The board's Lg is centred by simulation of the whole input loop, Cin included, and its Q of 30
       is in every bench.
     - ``rf_diff`` and ``core_s11_half`` at every corner in CI.
   * - R51
     - Each half's M3 is one 3.05 by 0.15 um diode on the joined ``vbn``, with a threshold sigma
       of about 9 mV against M1's 1.3 mV, and the 1:20 mirror turns it into M1's current. A seed at
       tt drew 4.25 mA, 4.40 mA with the search's 0.151 mA after done.
     - the supply-current maximum over mismatch
     - M3 is two 8.16 um devices at M1's length in series in each half, 5.4 times the area, with
       ``vbn`` and M1's current at tt kept (857.8 mV, 1.736 mA). Longer single devices at the same
       W/L were tried and dropped, because their lower threshold swings M1 from 1.06 to 2.54 mA
       over the corners. Lg of each half moved to 28.9 nH to keep Sdd11 centred between ss_hot and
       ff_cold. lna_core keeps its M3 (3.14 to 3.55 mA over CI's ten seeds).
     - ``make -j3 idd-seeds`` on fd851d6 (M3 sigma 3.0 mV against the kit's 3.2 mV for the stack),
       and every variant row at every corner in CI's run of a7a3e39 on the extracted half.
   * - R52
     - Twenty ``cal_diff`` seeds give a sigma uncertain by about 16%, about the size of the change
       being designed, at about 70 CPU-minutes.
     - the four-sigma bound
     - ``make idd-seeds`` takes each seed as an operating point of ``cal_diff``'s own netlist with
       the tone's share from one nominal ``cal_diff``, 200 seeds in about 11 CPU-minutes, and
       ``make idd-confirm`` runs ``cal_diff`` at the seeds of one batch. Mean plus four sigma with
       the search is 4.13 mA (4.45 mA with the single M3).
     - ``make -j3 idd-seeds`` on 75c428a and fd851d6, and ``make idd-confirm`` at the highest
       seeds (within 0.007 mA of ``cal_diff``, design notes, The reference device under mismatch).
   * - R53
     - The search was shown only at -25 dBm, and the ff, 85 C, 1.7 V crossing with passives high
       has 12.77 mV of margin there against 18.06 mV at ff_hot, so a window read at the corners
       alone would overstate its low end by about 2 dB.
     - the tone's window in the datasheet
     - ``make tone-window`` runs ``cal`` and ``cal_diff`` at each end at the five corners and the
       four crossings, and a margin within 1 mV of its bound again at a 10 ps step. The low end is
       -26 dBm for both tops, set by that crossing (11.48 mV at 10 ps single-ended, 11.99 mV for
       the variant).
     - ``make tone-window`` on 5357971 (design notes, The calibration tone's window).
   * - R54
     - The margin was read on held levels at zero mismatch, while at the ss, -40 C, 1.7 V
       crossing level_amp's ceiling is 0.56 V and the preamplifier's gain falls, and the
       threshold's sigma grows with the held level.
     - the tone's top end
     - The top end requires the code found at -25 dBm, the highest held level under each stage's
       ceiling from benches/stage_ranges.py and 30 mV under the preamplifier's compression point,
       and a margin of six times the sigma that ``make samplers`` measures at that held level
       (1.87 mV at 0.720 V). The single-ended top end is -22 dBm, set by level_amp's ceiling at
       the cold crossing (0.513 V held against 0.515 V).
     - ``make tone-window`` on 5357971, and ``make samplers SEEDS=20 SHIFT=0.452``.
   * - R55
     - A common-mode carrier 6 dB below each half's share raises the variant's held levels by
       about 0.1 V, so a top end found with a balanced tone sits about 3.5 dB too high.
     - the variant's top end
     - The variant's top end is found with ``cal_diff_cm``'s drive at every corner and crossing,
       and the datasheet states the share. It is -25.5 dBm, set by the preamplifier's compression
       point less its room at the cold crossing, where -25 dBm holds 0.568 V against 0.565 V with
       every row and the code still met. It is listed in the datasheet as a narrow window, not
       mended.
     - ``make tone-window`` on 5357971.
   * - R59
     - The samplers bench sets ``vbn`` with a stand-in of lna_core's string, so a detector with
       bleeds widened for the half's lower ``vbn`` ran there at about 1.6 times its current.
     - the variant's threshold sigma
     - ``make samplers VARIANT=diff`` runs benches/samplers_diff.sp, with peak_det_diff,
       level_amp_diff and both lna_core_half cores on one ``vbn``, and the single-ended deck keeps
       its netlist order and figures. The variant's sigma is 1.89 mV at 0.608 V held over 20 seeds
       at tt, measured with the single M3 and not run again with the stack.
     - ``make samplers VARIANT=diff SEEDS=20 SHIFT=0.200`` on 7bd215b.
   * - R61
     - The datasheet's P1dB came from a single tone into the model alone (-12.2 dBm at tt and
       -14.8 dBm at ss_hot), while a sweep of the extracted core and bank lost 1 dB near -7 dBm at
       tt and -12.5 dBm at ss_hot.
     - the datasheet's P1dB
     - ``make iip3-transistors`` sweeps one tone at 920 MHz from -30 to 0 dBm into both tops'
       transistors, with M1's gate and drain and ``ld`` swings at each level. Referred to the
       available power, as the model's is, the transistors read -13.23 dBm at tt and -14.79 dBm
       at ss_hot, so the model reads 1.0 dB high at tt and agrees at ss_hot. The earlier sweep
       referred the gain to the port's own voltage, which falls as M1 compresses. M1's drain
       headroom at the cascode node sets P1dB at both corners, and ``ld`` does not.
     - ``make iip3-transistors`` on 719d9ee (single-ended) and a7a3e39 (the variant, -9.98 and
       -11.00 dBm balanced), design notes, P1dB from the transistors.
   * - R62
     - ``cal_bypass`` held before done keeps ``fast`` on, closing Rb's switch; the noise figure
       fails at ff_hot.
     - the noise row
     - The pin table says so; rows hold with ``cal_bypass`` at 0 or raised after done.
     - datasheet, Pins; no bench runs it
