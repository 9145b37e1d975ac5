Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. A second reading of the plan later added four cases (R1 to R4). The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its result. Runs are ``signoff sim signoff/gistel.toml BENCH --corner CORNER`` on the schematic of this revision unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - GMIN and junction leakage set the OTA input DC through the pseudo-resistor, so the input pair is off in every bench that starts from an operating point.
     - fatal
     - No junction on the OTA input or inside the stack reaches a rail. The reset switch is a ``pfet_01v8_lvt`` in the output's well. ``op`` prints ``vicm_error_mv``, held by the project row ``vicm``.
     - ``op`` at ss_hot: 0.005 mV. At ff_hot: 0.106 mV. Met.
   * - 2
     - A plain ``pfet_01v8`` diode needs 1.28 V at -40 C, which starves the CMFB at ss_cold and 1.62 V.
     - fatal
     - Every PMOS in the blocks is ``pfet_01v8_lvt``.
     - ``op`` at ss_cold: common-mode error 1.3 mV nominal, 13.0 mV worst of 30 mismatch samples. ``headroom --schematic`` at ss_cold: CMFB diode 0.11 V and CMFB pairs 0.47 V above vdsat. Met.
   * - 3
     - A cascode gate at one threshold plus two vdsat leaves the cascoded devices in triode through body effect, and the OTA gain falls to 45 to 58 dB.
     - serious
     - Each cascode diode is sized for about 0.1 V of margin. The NMOS cascode diode stands on a replica of the tail node made by an input device at ``vocm``. The PMOS cascodes sit in wells tied to their sources, so they have no body effect. The NMOS diodes keep their substrate bulk, and the margin covers their 20 to 30 mV of body effect.
     - ``headroom --schematic``, least vds - vdsat over a full-swing tone: input pair 0.073 to 0.092 V and loads 0.11 to 0.15 V over the five corners, trim units 0.08 to 0.13 V. ``ac`` gain at ss_cold 19.94 dB, ss_hot 19.92 dB, ff_cold 19.93 dB. Met at those corners.
   * - 4
     - The NMOS stack runs out of headroom at the hot corners, which sends THD at ff_hot to -45 to -50 dB.
     - serious
     - The input pair runs in moderate inversion (gm/Id near 21 at tt) and the NMOS cascode in weak inversion.
     - ``thd`` at ff_hot: -58.9 dB. ``headroom --schematic``: NMOS cascode 0.12 V above vdsat at ss_hot and ff_hot. Met.
   * - 5
     - The pseudo-resistor spreads by four to five decades, so a stack sized at tt puts the high-pass corner above 10 kHz at ff_hot.
     - serious
     - Eight sections of 0.42/10 are sized for about 1 Gohm at ff_hot. Their wells now sit on the output (R1), whose capacitance couples the stack to the output at 10 kHz when the stack is at its lowest.
     - ``pseudores`` at ff_hot: 1.13 Gohm. ``ac`` at ff_hot: high-pass corner 746 Hz, gain 18.86 dB. Missed, listed in ``signoff/pending``.
   * - 6
     - Releasing ``rst`` under signal leaves a 0.4 V offset that decays over seconds.
     - serious
     - The input must be at rest at release, as the README states. ``top`` starts its tone 50 us after release.
     - ``top`` at tt: gain 19.93 dB, start-up 11.9 us. Met.
   * - 7
     - The noise budget understated flicker, load noise and Cp.
     - serious
     - 80 um2 of gate on each input device (two 20/2 units), loads at L = 2 um.
     - ``noise`` at tt: 35.5 uV. At ff_hot: 50.6 uV against 80 uV. Met, the 45 uV stretch only at tt and the cold corners.
   * - 8
     - The PMOS stack is tightest at ss_hot.
     - minor
     - Loads and cascodes sized for vdsat near 0.11 V, cascodes without body effect.
     - ``thd`` at ss_hot: -51.2 dB, and -59.7 dB with the pseudo-resistor's wells moved off the output on a copy, so the pseudo-resistor (R1) costs most of it. ``headroom --schematic``: PMOS cascode 0.035 V above vdsat at ss_hot, 0.007 V at ff, 125 C, 1.62 V, where ``thd`` gives -47.0 dB. Missed, and listed.
   * - R1
     - Well leakage of a stack whose wells float on its middle nodes pulls the OTA input down at 125 C.
     - serious
     - The kit's n-well diode is added with the drawn well's area. With wells on the middle nodes the input fell 0.93 to 1.0 V below the output at 125 C in a block run, so every well now sits on the output. ``vicm_error_mv`` has the limit 50 mV.
     - ``op`` at ss_hot: 0.005 mV. Met. The cost is listed under 5 and 8.
   * - R2
     - The master current and the mirror's cascode bias wait for each other, and only leakage starts them.
     - serious
     - The mirror's cascode bias is made from an uncascoded copy of ``iref``, so it never needs the master current.
     - ``top`` at ss_cold (20 us ramp): start-up 13.2 us. ``startup`` at ss_cold (500 us ramp): 322 us. Met. ngspice's GMIN still lets a circuit start, so these runs cannot show the lock-up by themselves.
   * - R3
     - It is undefined whether ``sle`` copies the register before or after that edge's shift.
     - serious
     - The rule is written into the open item for ``trim_reg``: an edge with ``sle`` high copies the five bits already held and does not shift.
     - Not built yet, listed.
   * - R4
     - The port table allowed any load up to 1 pF, but the bandwidth needs 1 pF.
     - serious
     - The port table now requires 1 pF on each output, wiring and next stage included, and tells a user with a lighter load to add capacitance.
     - Every bench loads each output with 1 pF.
