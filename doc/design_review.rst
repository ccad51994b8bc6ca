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
     - ``benches/noise.sp`` at every corner in ``signoff run``; ``benches/noise_shares.sp``
       (``make margins``) prints the share of each main device in the output noise at 10.6 GHz
       on the schematic.
   * - N2
     - A
     - The gain chain was first budgeted at 6 GHz. At 10.6 GHz the port transconductance, the CG
       input impedance, the pk capacitance and the Cc divider give about 9 dB at tt and 6 dB at
       ss_hot.
     - The chain is sized from sp runs scored at both band edges and at four corners (note *S21
       at ss_hot*). The schematic reads 9.07 dB at ss_hot (``make results``), and R3
       gives the extracted core.
     - ``benches/sp.sp`` at every corner (rows s21_tt, s21, s21_mismatch), with the branch currents
       printed beside S21.
   * - N3
     - A
     - With a capacitive gate model the input cannot be matched at both band edges with Lg alone.
     - The input was sized first from S11 at 3.1, 6 and 10.6 GHz. Since R1 the gain takes
       priority, and S11 reads -1.13 dB at 3.1 GHz at tt on the schematic. The trade against
       S21 is recorded in the note *S21 against S11 at the low band edge*.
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
     - Rgb 5 kOhm, with MSW shorting it during the fast-charge pulse (R5). Mi is sized for its
       headroom (R2), and the follower source reads 0.34 V at ss_hot on the schematic.
     - ``benches/wake.sp`` at every corner in ``signoff run``, with gb saved; ``make margins``
       prints v_follower and Mi's margin.
   * - N8
     - B
     - M1's replica is a diode while M1 sits at vdd - RL1 I1, so I1 moves from -10 % to +13 %
       over corners; a narrow RL1 exceeds the rppd current density.
     - RL1 is 16 um wide (two 8 um halves), 0.64 mA/um at ff_hot, within both the body's
       1.2 mA/um and the head's 0.88 mA/um (V4). The spread of I1 is carried into the gain,
       because every sizing is scored at tt, ss_hot, ss_hot_bcs and tt_lowv_hot together.
     - ``benches/sp.sp`` and ``benches/supply.sp`` print the M1 branch current at every corner.
   * - N9
     - B
     - Without decoupling the 5:1 pmos copy puts 25 times one mirror device's noise on M1's gate.
     - bias_cs is decoupled by 2 pF (CCS) at the replica.
     - ``benches/noise_shares.sp`` (``make margins``) prints the shares of the M1 replica and its
       pmos copy.
   * - N10
     - C
     - A noisy load makes .noise read high, and the .sp port's own noise is undocumented.
     - The noise deck uses a plain source behind a plain 50 Ohm resistor and a load with
       noisy=0, and F = 1 + (S_vin - 4kT Rs)/(4k T0 Rs).
     - ``tests/test_noise.py``: a matched pad of L dB reads L dB at 290 K and
       1 + (L - 1) T/T0 at T. Only the 85 C case is a file written by ngspice (R11).
   * - N11
     - B
     - M1 and M2 both see the full vdd when off and leak about 5 uA together at ff_hot.
     - M1 is 144 um in release 0.2. The power-down current reads 1.26 uA at ff_hot on the
       schematic, with the sb pull-down (``signoff sim signoff/kitwell.toml supply --corner
       ff_hot``).
     - ``benches/supply.sp`` at ff_hot (row pd_current).

Review of release 0.1 and of plan revision 3
--------------------------------------------

Release 0.1 was reviewed by running its benches at the five corners and at seven crossings of
the specified ranges, and revision 3 of the plan by one reviewer who saw only the specification,
the plan and those findings. The rows below give each finding with the fix as built in release
0.2 and what covers it. Schematic figures come from ``signoff sim signoff/kitwell.toml BENCH
--corner CORNER --samples 0`` with the schematic view; extracted figures come from CI's ``signoff
run signoff/kitwell.toml`` on the drawn core, capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - A
     - S11 is -3.24 dB at tt and -2.60 dB at ss_hot at 3.1 GHz, and every sizing that reaches
       -6 dB gives up 3 dB or more of S21.
     - S21 takes priority. The S11 trade was searched eleven times on the RF transistor model and
       kept as a Pareto of S21 min against S11 max (note *S21 against S11 at the low band edge*).
       The kept sizing reads -0.64 dB at ss_hot on the redrawn extracted core (``signoff run
       signoff/kitwell.toml``). The row is out of reach for this input stage (R32) and is listed
       in signoff/pending with its best figure.
     - ``benches/sp.sp`` at every corner (rows s11, s11_stretch); the Pareto note with its runs.
   * - R2
     - A
     - The follower's sink Mi is in triode at every 1.08 V point, and S21 misses at ss_hot and at
       four crossings.
     - Mi is 68 um at the current density of its replica MRSK (one 4 um finger at 0.3 mA), Mb four RF
       devices of 4 x 4 um, and every pmos copy is 40u/0.3u per 0.1 mA (note *Headroom at
       1.08 V*). Mi keeps 65 mV at ss_cold on the schematic.
     - ``make margins`` (generated table doc/margins.md) at tt, ss_hot, ss_cold, tt_lowv_hot and
       ss_hot_bcs; ``make crossings``.
   * - R3
     - A
     - S21 reaches at most 8.49 dB at ss_hot in the 0.1 searches.
     - Ten numbered attempts (note *S21 at ss_hot*) moved current into M1 and M2, used 4 um fingers
       on M1 and Mb, and re-tuned C01, RL1, RL2, Cout and all four coils. The schematic reads
       9.07 dB at ss_hot (``make results``). On the extracted core seventeen more attempts
       (note *Gain of the extracted core*) cut Cin and Cc against their plate capacitance, moved M2
       and Mi to 4 um fingers, re-tuned Lc, and on the redrawn core took the follower's current
       off the channel and halved the switch junctions on g1. It reads 9.36 dB at tt, 6.38 dB at
       ss_hot and 8.69 dB at ss_cold, so the row stands in signoff/pending with those figures.
     - ``benches/sp.sp`` at every corner in CI on the extracted core (rows s21_tt, s21,
       s21_mismatch); ``make crossings``.
   * - R4
     - B
     - NF is 5.83 dB at ss_hot and 6.11 dB at ss_hot_bcs.
     - NF at ss_hot was part of every sizing score. The kept sizing reads 4.89 dB at ss_hot on
       the redrawn extracted core (``signoff run signoff/kitwell.toml``).
     - ``benches/noise.sp`` at every corner in CI (row nf); ``make crossings`` runs it at every
       crossing.
   * - R5
     - B
     - Wake-up is 37.4 ns at ss_cold, set by Rb1 with Cin and by Rgb with Cc.
     - A fast-charge pulse after enable: MPB feeds g1 while MNB holds it at the replica voltage,
       and MSW shorts Rgb (note *Fast charge of M1's and Mb's gates*). Wake-up reads 20.06 ns at
       ss_cold on the redrawn extracted core (``signoff run signoff/kitwell.toml``).
     - ``benches/wake.sp`` at every corner in CI (row wake), with g1, gb, the pulse and the bias
       lines saved; ``make crossings``.
   * - R6
     - B
     - Mb's source floats in power-down, and the wake bench started from the operating point.
     - MSB pulls sb to vss while en is low. The wake bench runs 20 ns active, 200 ns down, then
       the enable edge, and its reference run holds en high for the same time.
     - ``benches/wake.sp``; ``benches/supply.sp`` at ff_hot (row pd_current), which includes the
       pull-down's leakage.
   * - R7
     - B
     - Mb's body on its source needs an isolated p-well that the schematic does not hold.
     - Mb keeps its body on sb in an isolated p-well in the drawn core, with the isolbox left out
       of the schematic so that LVS matches. The junction's cost was checked once with the kit's
       isolbox model: 0.3 to 0.4 dB of S21 for a compact well (note *Isolation junction at the
       follower source*). Extraction does not carry that junction.
     - None in CI for the junction: LVS matches the connection, and the extracted netlist does
       not carry the junction. Its cost comes from one run with the kit's isolbox model,
       recorded in the note.
   * - R8
     - B
     - MPCG has 3 mV and MFD2 -33 mV of margin at ss_hot.
     - The pmos mirror is 40u/0.3u per 0.1 mA and the feeder switch MFDSW is 96 um. MPCG keeps
       99 mV and MFD2 82 mV at ss_hot on the schematic.
     - ``make margins``.
   * - R9
     - C
     - The wake reduction measures only against the reference, returns 0 for a run that settles
       before the edge, and types the edge in four places.
     - ``kitwell wake`` reports the later of the settling times against the run's own final
       amplitude and against the reference, fails when the output is within 1 dB before the
       edge, and reads the edge from the saved v(en) in wake_en.txt.
     - ``tests/test_wake.py``: a run ending 0.29 dB high with a 10 ns time constant reads 22.2 ns,
       a run settled before the edge fails, edges read back from en traces, a real power-down.
   * - R10
     - C
     - nf_6g_db is read at 6.1 GHz.
     - The noise bench steps 0.1 GHz, and a spot figure with no sweep point within 1e-6 of its
       frequency fails.
     - ``tests/test_noise.py``: a 16-point sweep fails, a floating-point 6 GHz point reads.
   * - R11
     - C
     - The table named coverage that the tree lacks, and the power-down current's sign was not
       checked.
     - The supply reduction fails on a negative mean power-down current beyond 1 pA. The wake
       bench now saves the bias lines (N5, N7). Still not in the tree: N6's deck with en held
       low, the input-stage runs of N2 and N3, and an ngspice case at 290 K for N10 (only the
       85 C pad runs in ngspice).
     - ``tests/test_supply.py``; this table.
   * - R12
     - C
     - scikit-rf was imported by the tests alone, and the reader refused the Touchstone defaults.
     - The sp figures come from a scikit-rf Network built from the data our reader checked, the
       S12·S21 = 0 guard stays, the noise constants come from scipy.constants, and an option line
       of ``# GHz`` alone reads as S MA R 50. The README says why the reader is our own.
     - ``tests/test_sp.py`` and ``tests/test_touchstone.py``, including a defaulted option line.
   * - R13
     - A
     - With Mb's body on vss the follower loses 0.7 to 1.4 dB at every corner.
     - Body on sb in an isolated p-well is the baseline, as in R7. Body on vss was measured at
       about 0.75 dB of S21 on the kept sizes and was not taken.
     - As R7.
   * - R14
     - A
     - The fast charge of M1's gate is limited by the replica's current, and the pulse must
       outlast M2's turn-on.
     - The pulse is timed by CT (0.43 pF cap_cmim) charged by MPT, a 1/16 copy of the master, so
       it tracks the master over corners. The boost current (MPB, 0.275 mA) adds to MPCS during
       the pulse, which lasts 20.23 ns at ss_cold and 14.12 ns at ff_hot on the redrawn extracted
       core (wake_pulse_ns in ``signoff run signoff/kitwell.toml``).
     - ``benches/wake.sp`` prints wake_pulse_ns at every corner.
   * - R15
     - B
     - An nmos switch stops conducting near 0.45 V at ss_cold.
     - MSW across Rgb is a pmos. Across Rb1 a small transmission gate (MTGP in its own n-well)
       evens out g1 near the end of the pulse, and the charge itself comes from MPB, because the
       gate pair is 43 kOhm at 0.5 V at ss_cold.
     - None in the tree for the sweep itself: the DC sweep of each switch at ss_cold was a
       scratch run whose figures are in the note *Fast charge of M1's and Mb's gates*. The wake
       bench at ss_cold in CI (row wake) shows the switches doing their job.
   * - R16
     - B
     - A pulse made from en and a delayed copy does not re-arm after 15 ns of power-down.
     - MTD empties the timer from en_n, below 0.1 V 0.79 ns after en falls.
     - The row wake_short (``benches/wake_short.sp``, 15 ns down, then enable) at ss_cold and
       ff_hot in ``signoff run signoff/kitwell.toml``: 20.06 ns at ss_cold and 14.23 ns at ff_hot.
   * - R17
     - B
     - The lumped RF model as one 112-finger instance gives 41 ohm of gate resistance.
     - M1, M2 and Mb are sg13_lv_rf_nmos as repeated instances of four fingers (M1 nine of them),
       5.6 ohm for M1 at 10.6 GHz; the extracted core is simulated finger by finger (note *RF
       model of the signal transistors*).
     - ``benches/sp.sp`` and ``benches/noise.sp`` on the extracted core at every corner in CI.

Review of the model plan
------------------------

The plan of the behavioural model and its bench was reviewed by one reviewer who saw only the
specification and that plan, with the first model bench figures. The rows below give each finding
with the fix as built and what covers it. Model figures come from ``signoff sim
signoff/kitwell.toml model --corner CORNER --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix as built
     - Covered by
   * - M1
     - A
     - S11 is -0.8 dB at 3.1 GHz at tt, so the row fails and the model is fitted to an input
       that is not matched.
     - None in the model. The match is the trade of finding R1 and stays unmet with its attempts.
       The model's input network follows the transistors' input impedance, so it shows the same
       reflection.
     - ``benches/sp.sp`` in ``signoff run``; the row kitwell:spec:s11 in ``signoff/pending``.
   * - M2
     - A
     - The planted M2 replica fault is refitted into the model, so s21_error_db stays near
       0.2 dB and no model row fails.
     - Kept. The model follows the circuit by design, so no circuit slip can fail model_s21. The
       fault, which draws the replica with two 4 um fingers, moves the model's figures
       (gain_second from 5.11 to 4.49, s21_model_db from 13.75 to 13.09 dB at tt, from ``signoff
       sim signoff/kitwell.toml model --corner tt`` on the tree and on a patched copy) and the
       transistor row s21_tt catches it (8.21 dB, the sp bench on the patched copy).
     - The [[fault]] cg_replica_fingers in ``signoff run``.
   * - M3
     - A
     - "Within 10.9% of the enabled value" is true at the falling edge, so tau_off reads zero;
       read as 1 dB of the final value, leakage sets a 27 ns tau_off and the model draws 94 uA
       145 ns after en falls.
     - The off time runs until the gain proxy (the product of the stage currents over their
       enabled values) falls below 10.9%, and the model's supply current never drops below
       i_down. tau_off reads 0.27 to 0.67 ns.
     - ``test_settle_times_*`` in ``tests/test_model.py``; the bias run at every corner.
   * - M4
     - B
     - Taking the first entry into the band gives 1 ns, because the fast-charge pulse overshoots
       and then drops back.
     - The on time is the last time the proxy is outside the band. The model's 1 dB wake-up is
       then 1.7 to 3.6 ns longer than the wake bench's at every corner (19.1 ns against 16.9 ns
       at tt, 24.7 ns against 21.1 ns at ss_cold, on the release 0.3 core; not taken again on
       the redrawn core).
     - ``test_settle_times_*``; the wake-up figures in the datasheet.
   * - M5
     - B
     - M1's cubic is the only nonlinearity, so IIP3 reads +7.1 dBm at tt, which would put each
       tone at +20.8 dBm at the output of a 1.2 V amplifier.
     - The follower's third-order term from its own DC sweep with a 50 ohm load at DC, and the
       common-gate stage's compression from a 6 GHz test current at two levels. IIP3 reads -7.79
       dBm at tt on the redrawn core (model bench in ``signoff run``), and the transistors -8.40
       dBm (``make tones``).
     - ``make tones`` on the extracted transistors at tt (note *IIP3 of the model*).
   * - M6
     - B
     - The cubic is measured on M1's gate voltage but applied across the fitted c_in, which is
       1.19 times larger for an assumed 0.4 pF gate.
     - M1's gate is brought out as a port, and the cubic is scaled by the square of
       v(g1) over the voltage across c_in at 6 GHz.
     - The input run at every corner.
   * - M7
     - B
     - An input impedance shaped like a shunt RC gives a negative l_in and a right-half-plane
       pole, which the two-tone run turns into a blow-up.
     - The fit fails the bench on a non-positive R, L or C, and its columns are scaled so that
       lstsq does not drop 1/C. No residual is printed; the agreement row bounds the fits at 6
       GHz.
     - ``test_input_network_*`` in ``tests/test_model.py``.
   * - M8
     - B
     - At -30 dBm the products are 74 to 86 dB down, close to ngspice's tolerance.
     - The model's tone deck runs at reltol 1e-6. Two levels (-25 and -20 dBm, those of
       ``make tones``) must show a slope of 2.7 to 3.3, and the stronger of the two products is
       used.
     - ``test_third_order_slope_*`` and ``test_a_floor_instead_of_products_fails``.
   * - M9
     - C
     - A 50 ohm output measured in parallel with the 50 ohm load reads 25 ohm.
     - r_out is taken from 1/(1/Z - 1/50); the row is the difference of the dB magnitudes.
     - ``test_output_*`` in ``tests/test_model.py``.
   * - M10
     - C
     - Powered down, the model keeps its input network and output resistance, and its iref pin
       holds its operating voltage.
     - Documented: the model's S-parameters hold only while enabled (datasheet, Behavioural
       model). The benches feed iref from their own supply.
     - Not simulated; the datasheet says so.
   * - M11
     - C
     - The model's noise is white and fitted at 6 GHz, so its NF is flat over the band.
     - Documented in the datasheet. The bench fails when the noise is below the source's own.
     - ``test_input_noise_below_the_source_fails``.

Review of release 0.3
---------------------

Release 0.3 (every part of the specification built, the core drawn, the model and the datasheet)
was reviewed by four reviewers side by side on the circuit and layout, the model against the
transistors, the measurement code against cases it had never seen, and the benches, configuration
and records, followed by a probe of an npn13G2 input stage. The failing cases below are theirs.
Figures on the redrawn core come from ``signoff run signoff/wiring.toml`` and
``signoff run signoff/kitwell.toml`` on this tree (extracted), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix as built
     - Covered by
   * - R18
     - A
     - vdd and vss ran about 440 um on 2 um Metal3 from pins at one edge: 33.8 Ohm from the vdd
       pin to RL1 and 30.4 Ohm from the vss pin to Mi, so d1 fell from 0.525 to 0.119 V and S21
       to -2.13 dB at tt with the supply resistance kept. Straps and vias carried 4 to 20 times
       their rated current.
     - vdd and vss rails on TopMetal1 and TopMetal2 over the channel, labelled beside each stage;
       every supply tap rises on Via3, Via4, Metal5 and TopVia1 arrays over its own strap; each
       decap beside its stage; RL1 16 um wide because its head's single contact row sets the
       drop. The worst drop is 10.3 mV (ff_hot) and the worst rise 7.1 mV (ff_hot).
     - The rows vdd_drop and vss_rise (at most 12 mV) at every corner in ``signoff run
       signoff/wiring.toml``; its [[fault]] rl1_narrow_column (18.7 mV at tt with the fault, from ``signoff sim`` on a patched copy); the current
       table in doc/layout.md (by hand).
   * - R19
     - A
     - M1's source path was 6.5 Ohm from the s1 pin and its drain path 22.8 Ohm; with those alone
       M1 fell from 9.20 to 6.78 mA.
     - The s1 pad sits over M1's source straps with Via3 to TopVia2 arrays under it; RL1 is drawn
       as two 8 um halves on either side of M1, joined to its drain straps by Metal3 and Metal4
       bars; M1's replica MRCS has its source on M1's source strap (Kelvin), so the strap, the
       pad and Ls are shared. M1's source offset against its replica is at most 0.73 mV (ss_hot) and the d1
       drop at most 11.5 mV (ff_hot).
     - The rows m1_source (at most 1 mV) and d1_drop (at most 27 mV) at every corner in
       ``signoff run signoff/wiring.toml``, which also prints M1's, M2's and the follower's
       currents.
   * - R20
     - B
     - The n-wells of MTGP (body bias_cs) and MPBS (body vdd) were 1.03 um apart against 1.80 um
       (SG13G2 Layout Rules, Rev. 0.4, NW.b1), and the kit's deck reported nothing.
     - A 1 um gap puts them 2.03 um apart. The kit's deck joins every transistor's source and
       drain through Activ under the gate, so all wells read as one net; the row nwell-deck in
       ``signoff/pending`` says so, and an own check stands in.
     - ``make nwell-check`` (``layout/nwell_spacing.py``) in CI; ``tests/test_nwell.py``.
   * - R21
     - B
     - Active power is 23.77 mW at tt and 5 of CI's 20 mismatch samples exceed 24 mW.
     - A row of the project's own, power_mismatch, judges the supply bench over 20 samples at tt.
       The bias was not re-centred (note *Active power over the mismatch samples*): the samples read 22.84 to 24.66 mW, and 6 of 20 exceed 24 mW.
     - The row power_mismatch in ``signoff run signoff/kitwell.toml``; it stands in
       ``signoff/pending``.
   * - R22
     - B
     - The fault cg_replica_fingers drew a 16 um replica, because the layout script's w is per
       finger; the slip it describes passed LVS and read 8.71 dB at tt.
     - The patch draws ``w 4 ... nf 2`` in the layout and ``w=8u ng=2`` in the schematic, as
       its first lines say. Measured again: M2 falls from 4.2 to 2.57 mA and S21 to 8.21 dB at tt, from the sp bench on a patched copy.
     - The [[fault]] cg_replica_fingers in ``signoff run signoff/kitwell.toml``.
   * - R23
     - B
     - The table named coverage that was not in the tree (R7, R13, R15, R16) and six of its
       figures disagreed with the runs.
     - The short power-down case is the bench ``benches/wake_short.sp`` (15 ns down, then enable)
       with a row of the project's own, wake_short, at ss_cold and ff_hot: 20.06 ns at ss_cold and 14.23 ns at ff_hot. Rows R7,
       R13, R15 and R16 name what exists, and the figures above were taken again from named runs.
     - The row wake_short in ``signoff run signoff/kitwell.toml``; this table.
   * - R24
     - C
     - signoff/pending held device-probes, a documented behaviour with --schematic as its route,
       and stretch-misses, though stretch rows gate nothing; the noise figure ran at one crossing
       of seven.
     - Both rows are dropped, and ``make crossings`` runs the noise bench at every crossing.
     - ``tools/crossings.py``, ``tests/test_crossings.py`` and doc/crossings.md.
   * - R25
     - C
     - The README's set-up listed only make targets, and a blank line split its table.
     - The README opens its commands with the pip line that CI uses and ``make setup``, and the
       table is whole.
     - The README.
   * - R26
     - B
     - The wake reduction passed an amplifier that never turns off when the tone starts at or
       after the enable edge (0.067 ns and 1.07 ns with exit 0).
     - The reference run must be within 1 dB of its own final amplitude over the last 10 ns
       before the edge.
     - ``test_tone_arriving_at_or_after_the_edge_fails`` in ``tests/test_wake.py``, which
       failed on the old code.
   * - R27
     - B
     - The sp reduction accepted a sweep that missed the band edges and a file with the 10.6 GHz
       line deleted.
     - Both band edges and both ends of the stability band must be sweep points, and the step
       must be even.
     - ``test_coarse_sweep_that_misses_the_band_edges_fails``, ``test_band_edge_off_the_sweep_fails``
       and ``test_deleted_line_fails`` in ``tests/test_sp.py``, which failed on the old code.
   * - R28
     - B
     - The noise and supply reductions accepted deleted lines, and 1_29000000e-06 read as 129 mA.
     - The noise and supply files must have even steps (one check, shared with the wake reader),
       and the strict readers refuse any number that is not plain decimal.
     - ``test_missing_line_fails`` and ``test_garbled_file_fails`` in ``tests/test_noise.py``,
       ``test_missing_rows_fail`` in ``tests/test_supply.py``, the underscore cases in
       ``tests/test_touchstone.py`` and ``tests/test_wake.py``.
   * - R29
     - C
     - The tests missed five one-line slips.
     - A test for each: both orders of the later-of-two wake pick, a pad at -40 C, a power-down
       mean of -0.5 uA, en rising twice and k of exactly 1.
     - ``test_wake_is_the_later_of_the_two_settling_times``, ``test_wake_from_the_last_of_two_enable_edges``,
       ``test_pad_at_minus_40_c``, ``test_small_negative_power_down_current_fails`` and
       ``test_k_of_exactly_one_flags_unstable``; each fails on its slip applied to a copy.
   * - R30
     - A
     - The model's compression folded back and then diverged (+33.7 dBm out at 0 dBm in).
     - Each stage follows its fitted cubic up to the cubic's peak and holds the peak beyond it,
       so it is odd, bounded and has the same third-order term. A tanh was tried and not kept,
       because its fifth-order term broke the bench's third-order slope check at ss_cold.
     - ``test_output_power_rises_and_stays_within_the_supply`` in ``tests/test_model.py``, which
       drives the compiled model from -30 to +5 dBm at 6 GHz and failed on the old model.
   * - R31
     - B
     - The IIP3 stretch row read met at tt on the model at -30 dBm, but the transistors give
       -8.29 and -8.61 dBm at make tones' own levels.
     - The model's tones run at make tones' levels (-25 and -20 dBm, one constant); the records
       say that the transistors miss -8 dBm at tt; make tones writes doc/tones.csv, which make
       results reads beside the model's row. On the redrawn core make tones gives -8.40 and -8.71 dBm
       at tt against the model's -7.79 dBm.
     - ``make tones`` (outside CI) and the tests of the reader in ``tests/test_results.py``.
   * - R32
     - B
     - The records described a Miller match that the kept sizing no longer has.
     - The notes, the README and the datasheet say that the kept sizing is in effect a series-L
       match (C01 and Lc resonate at 2.42 GHz) and why s11 is out of reach; the row s11 carries
       its record in the locked limits.
     - Note *S21 against S11 at the low band edge*; the locked limits.
   * - R33
     - (probe)
     - An npn13G2 input stage on a scratch copy of the schematic met S21 and S11 at tt and
       ss_hot.
     - The variant kitwell_hbt is planned for the next release; its locked limits are copied.
     - None yet; the row kitwell-hbt in ``signoff/pending``.
   * - R34
     - C
     - The model's wake-up is one exponential, 35 dB too loud 2 ns after the edge.
     - None in this release. The datasheet gives the model's 1 dB time beside the bench's.
     - None.
   * - R35
     - C
     - The model's noise figure and S22 are flat over the band.
     - None in this release. The datasheet says that the model's noise is white and fitted at
       6 GHz.
     - None.

Review of plan revision 4
-------------------------

Revision 4 of the architecture was reviewed by one reviewer who saw only the specification and the
plan, by hand calculation on the kit's models, process specification and layout rules. V2 and V3
concern the npn13G2 variant, built in release 0.5.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix as built
     - Covered by
   * - V1
     - A
     - A source path of 0.5 Ohm moves M1's current and costs about 0.2 dB of S21, and the HBT's
       emitter path has no resistance in signoff's extraction.
     - For M1, at most 0.1 Ohm (1 mV at 9 mA) of source path that its replica does not share:
       MRCS is Kelvin-connected to M1's source strap, and the wiring bench judges the offset
       between M1's source terminals and the replica's. In the variant QR's two emitters sit on
       Q1's emitter strap (Kelvin), so the strap, the e1 pad and Le are shared, and the emitter
       path that QR does not share is tabulated by hand against 0.05 Ohm.
     - The row m1_source in ``signoff run signoff/wiring.toml`` (at most 0.73 mV (ss_hot)) for
       M1. For Q1 the hand table in doc/layout.md (at most about 1.3 mOhm that QR does not share,
       against 0.05 Ohm), because the extraction gives the npn13G2's own wires no resistance.
       The row m1_source_hbt of the wiring configuration stands open with a ``tool:`` reason in
       signoff/pending.
   * - V4
     - B
     - An rppd head has one contact row and carries at most 0.88 mA per um of width, so RL1 at
       11.3 mA needed at least 12.9 um and RL2 4.4 um.
     - RL1 is 16 um (two 8 um halves, 5.14 mA each at ff_hot) and RL2 5.5 um for its 4.8 mA.
     - The current table in doc/layout.md (by hand; no tool checks current ratings).
   * - V2
     - B
     - The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx, so with the
       probe's 23.7 mW, 7 to 8 of 20 mismatch samples would exceed 24 mW.
     - Q1 is 30 single-emitter instances and its replica QR two, so I1 spreads by 7.3 %, and the
       mean is centred at 22.2 mW (Q1 at 7.7 mA). S21 and S11 were taken again at that current
       (note *Input match of the npn13G2 variant*).
     - The row power_mismatch of ``signoff run signoff/kitwell_hbt.toml``: 21.09 to 23.29 mW
       over the 20 samples at tt, mean 22.21 mW.
   * - V3
     - B
     - While the fast-charge switch shorts Rb1, Q1's base sits above the replica's by Ib times Rb1,
       so Q1 saturates for the whole pulse and the wake-up reaches about 33 ns at ss_cold.
     - MRBP shorts the replica's base resistor Rbr during the same pulse, so Q1's Vbe equals the
       replica's in both phases. The boost path at the base was left out, because it lifted b1
       above the replica's base at the end of the pulse (note *Boost current at Q1's base*).
     - The rows wake and wake_short of ``signoff run signoff/kitwell_hbt.toml`` at ss_cold and
       ff_hot (24.2 and 15.6 ns, and 22.4 and 15.6 ns after 15 ns of power-down), and Q1's
       lowest Vce after the enable edge in ``make margins-hbt`` (at least 420 mV at every
       1.08 V point, doc/margins_hbt.md).
