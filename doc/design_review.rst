Kitwell design review
=====================

The plan (revision 2 of the architecture) was reviewed before design work by reviewers who saw only
the specification and the plan. Each finding below keeps its failing case and its severity
(A blocks a binding row, B costs margin, C makes a bench report a wrong figure), the fix as it is
built in this tree, and the test or run that covers it. Runs named ``signoff sim`` are single
benches at one corner; ``signoff run`` is the whole configuration at every corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix as built
     - Covered by
   * - N1
     - A
     - A current sink in the common-gate source holds 3 mA with 0.15 V across it, and its noise
       raises F - 1 by about 1.2 at 10.6 GHz.
     - The CG source returns to vss through the choke Lc (``lna/kitwell_lna.spice``); the CG current
       is set by its gate from a replica on ``bias_cg``.
     - ``benches/noise.sp`` at every corner in ``signoff run``; it prints the share of each main
       device in the output noise at 10.6 GHz (``noise_pct_*``).
   * - N2
     - A
     - The gain chain was first budgeted at 6 GHz. At 10.6 GHz the port transconductance, the CG
       input impedance, the pk capacitance and the Cc divider give about 9 dB at tt and 6 dB at
       ss_hot.
     - The chain was sized from sp sweeps scored at both band edges (note *S21 against S11 at the low band edge*).
       S21 reads 10.0 dB at tt and 7.4 dB at ss_hot on the schematic, which stays unmet
       (note *S21 at ss_hot*).
     - ``benches/sp.sp`` at every corner (rows s21_tt, s21, s21_mismatch), with the branch currents
       printed beside S21.
   * - N3
     - A
     - With a capacitive gate model the input cannot be matched at both band edges with Lg alone.
     - The input was sized first from S11 at 3.1, 6 and 10.6 GHz. S11 is -6 dB or better from 5 to
       10.6 GHz but only -3.2 dB at 3.1 GHz at tt, and the trade against S21 is recorded in
       the note *S21 against S11 at the low band edge*.
     - ``benches/sp.sp`` at every corner (rows s11, s11_stretch), which prints where the worst S11
       occurs.
   * - N4
     - A
     - In power-down the nmos feeder of the pmos master still sinks 100 uA from vdd through the
       pull-up.
     - A series nmos switch (MFDSW) in the feeder drain opens in power-down, and the pmos gates are
       pulled to vdd. Only the iref diode conducts, from the bench.
     - ``benches/supply.sp`` at every corner (row pd_current at ff_hot), which prints the bench
       reference current and the M1 and M2 branches in power-down.
   * - N5
     - A
     - At ss_cold the pmos master gate, bias_cs through Rb1 and the sink lines together take 38 to
       42 ns.
     - Feeder 4:1 (0.4 mA), Rb1 1.2 kOhm, replica feeds of 0.3 mA and more, a 1 kOhm sink filter.
     - ``benches/wake.sp`` at every corner (row wake).
   * - N6
     - C
     - Taking the final amplitude from the end of the same run lets an amplifier that never wakes
       read about 0 ns.
     - The reference amplitude comes from a second run in the same deck with en held high, and the
       reduction fails when the last 20 ns are more than 0.3 dB from it.
     - ``tests/test_wake.py``: a trace that never rises, one still rising at the end, a zero
       reference and swapped files all fail.
   * - N7
     - B
     - At ss_cold the follower source sits about 0.24 V above vss, and the Cc step when the CG
       current arrives turns the follower off until Rgb recharges Cc.
     - Rgb 5 kOhm. Mi is not yet sized for its headroom: the follower source reads 0.30 V at
       ss_hot, which costs S21 there (note *S21 at ss_hot*).
     - ``benches/wake.sp`` at ss_cold in ``signoff run``, and ``benches/sp.sp``, which prints the
       follower source voltage (``v_follower``) at every corner. Mi's Vdsat is not printed yet.
   * - N8
     - B
     - M1's replica is a diode while M1 sits at vdd - RL1 I1, so I1 moves from -10 % to +13 %
       over corners; a narrow RL1 exceeds the rppd current density.
     - RL1 is 8 um wide for 7.8 mA at tt and 8.8 mA at ff_hot, under 1.2 mA/um. The spread of
       I1 is not yet carried into the gain at ss_hot.
     - ``benches/sp.sp`` and ``benches/supply.sp`` print the M1 branch current at every corner.
   * - N9
     - B
     - Without decoupling the 5:1 pmos copy puts 25 times one mirror device's noise on M1's gate.
     - bias_cs is decoupled by 2 pF (CCS) at the replica.
     - ``benches/noise.sp`` prints the shares of the M1 replica and its pmos copy.
   * - N10
     - C
     - A noisy load makes .noise read high, and the .sp port's own noise is undocumented.
     - The noise deck uses a plain source behind a plain 50 Ohm resistor and a load with
       noisy=0, and F = 1 + (S_vin - 4kT Rs)/(4k T0 Rs).
     - ``tests/test_noise.py``: a matched pad of L dB reads L dB at 290 K and
       1 + (L - 1) T/T0 at T, on a file written by ngspice.
   * - N11
     - B
     - M1 and M2 both see the full vdd when off and leak about 5 uA together at ff_hot.
     - M1 came out at 224 um, wider than the 160 um of the plan, because the input match needs its
       capacitance. The power-down current still reads 0.79 uA at ff_hot on the schematic
       (``signoff sim signoff/kitwell.toml supply --corner ff_hot``).
     - ``benches/supply.sp`` at ff_hot (row pd_current).
