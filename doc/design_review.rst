Design review
=============

The plan was reviewed before any design work, by reading the requirements and the plan and
working concrete cases by hand. No simulation was run for the review itself. The table keeps each
fault that was found, how the plan now avoids it, and the run or test that shows it. Where that
run belongs to the corner and mismatch work that is not done yet, the table says so.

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
     - ``make samplers`` at tt, ss_cold and ff_hot, and the ``cal`` rows at every corner. The
       crossing runs belong to the corner work.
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
