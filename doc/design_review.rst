Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. A second reading of the plan later added four cases (R1 to R4). The first cut was then run at the five corners, which gave findings 9 to 11. The third pseudo-resistor (P1 to P5) and the later revision of the OTA cascodes, the CMFB diode and the pseudo-resistor's follower (Q1 onwards) were each given to a reviewer who had only the specification and the changed plan, and who ran the failing cases on block and top-level decks of their own. The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its result. Runs are ``signoff sim signoff/gistel.toml BENCH --corner CORNER`` on this revision, with ``ota`` and ``biasgen`` extracted from their layouts and the other blocks from their schematics, unless stated.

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
     - No junction on the OTA input or inside the stack reaches a rail. The third pseudo-resistor puts every junction of the stack and both reset switches in a well on ``quiet``, which its feed holds at the output's DC level. ``op`` prints ``vicm_error_mv``, held by the project row ``vicm``.
     - ``op`` at every corner: 1.0 to 10.7 mV. Met.
   * - 2
     - A plain ``pfet_01v8`` diode needs 1.28 V at -40 C, which starves the CMFB at ss_cold and 1.62 V.
     - fatal
     - Every PMOS in the blocks is ``pfet_01v8_lvt``.
     - ``op`` at ss_cold: common-mode error 1.3 mV nominal, 13.0 mV worst of 30 mismatch samples. ``headroom --schematic`` at ss_cold: CMFB diode 0.11 V and CMFB pairs 0.47 V above vdsat. Met.
   * - 3
     - A cascode gate at one threshold plus two vdsat leaves the cascoded devices in triode through body effect, and the OTA gain falls to 45 to 58 dB.
     - serious
     - Each cascode diode is sized for about 0.1 V of margin. The NMOS cascode diode stands on a replica of the tail node made by an input device at ``vocm``. The PMOS cascodes were first placed in wells on their sources. They now sit in the loads' well on ``vdd`` (Q1 below), and their ``vcasp`` diode is 6/4 so that it tracks their length, with the body effect taken into the margin.
     - ``headroom --schematic`` at the five corners and the crossing: least vds - vdsat 56.7 mV (OTA loads at ss_cold). ``bias`` in ``signoff run signoff/core.toml``: 56.0 mV at ss_cold. ``ota_open`` there: 70.97 dB at ss_hot and 72.3 to 73.3 dB elsewhere. Met.
   * - 4
     - The NMOS stack runs out of headroom at the hot corners, which sends THD at ff_hot to -45 to -50 dB.
     - serious
     - The input pair runs in moderate inversion (gm/Id near 21 at tt) and the NMOS cascode in weak inversion.
     - ``thd`` at ff_hot: -76.5 dB. ``headroom --schematic``: NMOS cascode 61 mV above vdsat at ss_hot, 67 mV at ff_hot. Met.
   * - 5
     - The pseudo-resistor spreads by four to five decades, so a stack sized at tt puts the high-pass corner above 10 kHz at ff_hot.
     - serious
     - The stack is now four ``pfet_01v8`` sections of 0.42/1 behind a feed and a held node (third attempt, finding 9), sized at ff_hot.
     - ``pseudores`` at ff_hot: 4.87 Gohm. ``ac`` at ff_hot: 19.993 dB. Met.
   * - 6
     - Releasing ``rst`` under signal leaves a 0.4 V offset that decays over seconds.
     - serious
     - The input must be at rest at release, as the README states. ``top`` starts its tone 50 us after release.
     - ``top`` at tt: gain 19.93 dB, start-up 11.9 us. Met.
   * - 7
     - The noise budget understated flicker, load noise and Cp.
     - serious
     - 80 um2 of gate on each input device (two 20/2 units), loads at L = 2 um.
     - ``noise`` at tt: 35.4 uV. At ff_hot: 43.4 uV against 80 uV. Met, the 45 uV stretch at every corner.
   * - 8
     - The PMOS stack is tightest at ss_hot.
     - minor
     - PMOS cascodes 60/4 in the loads' well, loads 20/2, ``vcasp`` diode 6/4 (finding 10).
     - ``thd`` at ss_hot: -73.0 dB. At ff, 125 C, 1.62 V: -67.5 dB (``thd_crossing``). ``headroom --schematic``: PMOS cascode 104 mV and loads 73 mV above vdsat at the crossing. Met.
   * - R1
     - Well leakage of a stack whose wells float on its middle nodes pulls the OTA input down at 125 C.
     - serious
     - The kit's n-well diode is added with the drawn well's area. With wells on the middle nodes the input fell 0.93 to 1.0 V below the output at 125 C in a block run, so every well now sits on the output. ``vicm_error_mv`` has the limit 50 mV.
     - ``op`` at ss_hot: 3.1 mV, ff_hot 3.9 mV. Met. The cost that the output well had is gone with the third pseudo-resistor (finding 9).
   * - R2
     - The master current and the mirror's cascode bias wait for each other, and only leakage starts them.
     - serious
     - The mirror's cascode bias is made from an uncascoded copy of ``iref``, so it never needs the master current.
     - ``top`` at ss_cold (20 us ramp): start-up 13.2 us. ``startup`` at ss_cold (500 us ramp): 322 us. Met. ngspice's GMIN still lets a circuit start, so these runs cannot show the lock-up by themselves.
   * - R3
     - It is undefined whether ``sle`` copies the register before or after that edge's shift.
     - serious
     - ``rtl/trim_reg.sv`` takes the rule: an edge with ``sle`` high copies the five bits already held and does not shift, so a write is five data edges and one load edge. The self-checking bench writes code 16, loads after three data edges and loads with no data edges. The planted fault ``load_edge_shifts`` (a load edge that also shifts) is caught by it.
     - ``logic``: 0 failures in 10556 checks, 0 unknown outputs after reset. ``top`` writes code 12 through the gate-level register, and the project row ``trim_write`` holds the difference between the written and the held code to 0 at every corner. Met.
   * - R4
     - The port table allowed any load up to 1 pF, but the bandwidth needs 1 pF.
     - serious
     - The port table now requires 1 pF on each output, wiring and next stage included, and tells a user with a lighter load to add capacitance.
     - Every bench loads each output with 1 pF.
   * - 9
     - The pseudo-resistor has no well tie that holds at 125 C. Wells on the output cost gain (18.86 dB at ff_hot) and THD (-51.2 dB at ss_hot). Wells on ``vocm`` lose the DC loop (offset sigma 156 mV at ss_hot).
     - serious
     - Third attempt: a T-network of a follower-biased feed, a held node ``quiet`` and four ``pfet_01v8`` sections whose wells sit on ``quiet``. The project row ``offset_sigma`` (at most 7 mV at every corner) fails when the DC loop is lost.
     - ``op`` with 30 samples at every corner: offset sigma 1.08 to 2.22 mV. ``ac`` at ff_hot: 19.993 dB. ``thd`` at ss_hot: -73.0 dB. Met.
   * - 10
     - The PMOS side has no headroom at ff, 125 C, 1.62 V (cascode 7 mV above vdsat, THD -47.0 dB), and the CMFB tails sit 9 mV below vdsat at ss_hot.
     - serious
     - The CMFB diode cascodes were removed and its pairs are LVT 2/2. The PMOS cascodes and their diode were resized (finding 8, Q1). The crossing is kept as the project rows ``gain_crossing`` and ``thd_crossing``.
     - ``headroom --schematic``: every device at least 50 mV above vdsat at the five corners and the crossing (least 56.7 mV). ``ac`` at the crossing 19.995 dB, ``thd`` -67.5 dB. Met.
   * - 11
     - Passives against transistors were not crossed.
     - minor
     - ``op``, ``ac`` and ``thd`` were run once outside CI, on a scratch configuration with four crossed corners.
     - Slow transistors with low res and cap and fast with high, at 125 C and -40 C: gain 19.97 to 19.99 dB, THD -71.8 to -89.4 dB and -68.1 dB for the fast one at 125 C and 1.62 V, input against output common mode at most 10.7 mV. Met.
   * - P1
     - The feed rectifies a full-swing output. Its held node rises above the output's DC level (+66 mV at tt after 20 ms, +132 mV at ss -40 C and still rising, on the block with its input held), and the loop hands the shift to the OTA input common mode (27 to 38 mV at 125 C in closed loop).
     - major
     - At 125 C the follower's body effect made the feed pass more current upward. The follower now sits in a p-well over deep n-well with its body on its source, and its bias is 1 uA. At 27 C and below the feed's own n-well (about 5 fF on the feed node) held the node up. The two feed devices now have wells of their own on their outer ends, the output and ``quiet``. The project row ``quiet_shift`` (magnitude at most 20 mV) holds the case.
     - ``pseudores_swing`` (12 ms): 0.01 mV at tt, -7.6 mV at ss_cold, -8.9 mV at ff_cold, -1.6 mV at ss_hot, -2.4 mV at ff_hot. Met.
   * - P2
     - The held node carries 26 to 81 % of the output swing at 10 kHz at 125 C, because the feed is only 10 to 60 Mohm a device there. With the input held at its balance point, the harmonic currents at fs, 125 C, 1.62 V are 46 and 51 dB below the current of Cf.
     - major
     - None yet. Once the loop re-centres, after a few milliseconds, the harmonics fall to -72 dB. The ``thd`` window (200 to 600 us after the tone starts) comes before that re-centring at 125 C, so the amplifier's THD rows are judged in the unsettled case. The fs and sf crossings are not CI corners and were run only on the reviewer's decks.
     - ``thd`` at ss_hot: -73.0 dB, at the crossing -67.5 dB. The block-level miss was measured only on the reviewer's decks, not on a project bench.
   * - P3
     - About 0.1 pA at the input moves the balance by 50 mV at 27 C and below.
     - minor
     - No change. Nothing in the block injects current there, and the OTA layout keeps every diffusion off ``xp`` and ``xn``: its LVS netlist shows only gates on the OTA inputs.
     - ``signoff run signoff/core.toml``: LVS match of ``ota``. ``vicm`` at most 10.7 mV at every corner.
   * - P4
     - GMIN (1e-12 S) sets the simulated stack and feed at 27 C and below, and a transient can start on a wrong root with ``quiet`` at 0.6 V.
     - minor
     - ``pseudores_swing`` sets ``.ic`` on the block's inner nodes. The amplifier benches start from an operating point in which the loop sets those nodes, and ``vicm`` at every corner shows that the right root was found. Cold figures of ``vicm`` and ``pseudores`` are GMIN-limited, and silicon will differ.
     - ``pseudores`` at ss_cold: dc error 6.9 mV. ``top`` at ss_cold: start-up 14.0 us. Met.
   * - P5
     - The release of ``rst`` steps ``quiet`` by 4.9 mV at ff -40 C, 1.98 V, close to a 5 mV settling criterion.
     - minor
     - None. The step is common mode to first order, and ``top`` measures start-up to within 50 mV.
     - ``top`` at ff_cold: start-up 10.8 us. Met.
   * - Q1
     - The CMFB pairs (LVT 2/2) keep 12 to 42 % of their gm at 0.2 V of input, so at the peaks of a full-swing output the common-mode loop is out of action and the output common mode drifts down (mean 0.937 V at ss_cold in the reviewer's tone run).
     - major
     - None. Longer, narrower LVT pairs (1/4 and 0.5/4, on copies) widened the range but put the CMFB tails into triode, and the static common-mode error at ss_cold grew to 68 and 197 mV. Pairs degenerated between split tails (third attempt, on a copy) kept the tails but cut the gain ahead of the diodes, and the static error grew to 43 to 89 mV, 78.7 mV over 30 mismatch samples at the least degeneration. The trade is set by the diode-loaded CMFB, so the case is listed as out of reach in this topology. ``thd`` prints the common-mode shift under the tone.
     - ``thd``: common-mode shift -20.3 mV at tt and -44.0 mV at ss_cold (-2.6 mV at ff_hot), inside the specification's 50 mV. Out of reach, listed.
   * - Q2
     - With only the follower moved into its own well, the feed still rectified a full-swing output (feed node +35 to +61 mV, ``quiet`` +24 mV at ff, 125 C, 1.62 V and +48 mV at ss_cold after 4 ms).
     - major
     - After this review the two feed devices were given wells on their outer ends (P1). That change was checked by the project's runs only, not by a further reviewer.
     - ``pseudores_swing`` (12 ms): at most 8.9 mV at the five corners (ff_cold). Met.
   * - Q3
     - With the PMOS cascode wells on ``vdd`` their \|Vth\| rises by 40 to 67 mV, which the ``vcasp`` diode on ``vdd`` does not copy. The loads keep 53 to 72 mV above vdsat, and the OTA gain at full swing is 64.9 dB at ff, 125 C, 1.62 V.
     - major
     - None in this revision. A ``vcasp`` diode standing on a load replica needs ``vcmfb`` in ``biasgen``, a port and layout change left for the next revision. Every device keeps 50 mV, and the full-swing gain is a stretch row of the core configuration.
     - ``headroom --schematic``: loads at least 56.7 mV (ss_cold). ``ota_open`` in ``signoff run signoff/core.toml``: 70.97 dB at rest and 63.0 dB at full swing at ss_hot (stretch, missed).
   * - Q4
     - With mismatch the output common-mode error reaches -31.5 mV at ss_cold (six seeds), above the plan's 20 mV budget, because the CMFB's loop gain fell with its third diode unit.
     - minor
     - None. The specification's 50 mV holds.
     - ``op`` at ss_cold: 30.0 mV without mismatch. ``vocm_typ`` at tt: 25.5 mV worst of 30 samples. Met against the specification.
   * - Q5
     - Started with ``rst`` low and the OTA inputs low, the outputs sit at ``vdd`` for over 1 ms at ss_cold, because the input pair is off and only the pseudo-resistors can raise the inputs.
     - minor
     - None in the circuit. The chip's power-on reset holds ``rst`` through the supply ramp, and an overload is cleared by a ``rst`` pulse with the input at rest. The ``overload`` bench pulls both inputs toward ground (the OTA inputs fall to about 0.35 V and the outputs rise to ``vdd``) and then gives a 10 us pulse. The project row ``overload_recovery`` holds the time from the start of the pulse until both common modes and the differential output stay within 50 mV of their final values to 1 ms.
     - ``overload``: 0.15 us at tt, 0.70 us at ss_cold. Met.
   * - Q6
     - The follower's p-well and deep n-well junctions were missing from the netlist.
     - minor
     - ``pseudores`` now holds the kit's p-well to deep n-well diode (12 um2, on the follower's source) and deep n-well to substrate diode (42 um2, on ``vdd``).
     - ``pseudores`` at ff_hot: 4.87 Gohm, dc error 4.1 mV. ``pseudores_swing`` at ff_cold: 8.9 mV. Met.
   * - Q7
     - GMIN shows a false -5 mV input common-mode error at ss_cold, which falls to 5 uV with GMIN at 1e-15 S.
     - minor
     - None. The cold figures of ``vicm`` are read as GMIN-limited (P4).
     - ``op`` at ss_cold: ``vicm_error_mv`` 7.1 mV. Met.
