Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. A second reading of the plan later added four cases (R1 to R4). The first cut was then run at the five corners, which gave findings 9 to 11. The third pseudo-resistor (P1 to P5) and the later revision of the OTA cascodes, the CMFB diode and the pseudo-resistor's follower (Q1 onwards) were each given to a reviewer who had only the specification and the changed plan, and who ran the failing cases on block and top-level decks of their own. A review of the whole specification (findings 12 to 15) and of the second release's plan (S1 to S5) followed, and the new bias of the pseudo-resistor's feed (``feedbias``) was given to a further reviewer who had only the specification and the changed plan of the block (F1 onwards). The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its result. Runs are ``signoff sim signoff/gistel.toml BENCH --corner CORNER``, with ``ota`` and ``biasgen`` extracted from their layouts and the other blocks from their schematics, unless stated. A review of the 26 dB setting gave findings 16 to 19. The on-chip trim search was first sketched with its sizes, timing and sequence and given to a reviewer who had only the specification and the sketch, and who ran short decks on the kit's devices (S6 to S16). The plan's findings on the search (S1, S3 to S5) are listed with the design that answers them. The results of findings 1 to Q7 were run on the first release (before ``feedbias`` and the split feedback capacitors), those of 12 to F4 on the release that added the 26 dB setting, whose gain network had units of two sizes, and those of 16 to 19, and the runs marked as this revision, on the present design with one unit size. ``make skew`` runs ``feed``, ``op`` (30 mismatch samples), ``pseudores_swing``, ``ac`` and ``thd`` (both settings, and code 31 in the 26 dB setting) at the kit's ``sf`` and ``fs`` libraries, -40 and 125 C, 1.62 V, then ``top`` in both settings at 1.62 and 1.98 V, and writes ``doc/skew.csv``.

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
     - ``rtl/trim_reg.sv`` takes the rule: an edge with ``sle`` high copies the bits already held and does not shift, so a write is one data edge a bit (six since the gain bit) and one load edge. The self-checking bench writes code 16, loads after three data edges and loads with no data edges. The planted fault ``load_edge_shifts`` (a load edge that also shifts) is caught by it.
     - ``logic``: 0 failures in 11133 checks, 0 unknown outputs after reset. ``top`` writes code 19 and the gain bit through the gate-level register (finding 13), and the project row ``trim_write`` holds the difference between the written and the held word to 0 at every corner. Met.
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
     - ``thd`` at ss_hot: -73.0 dB, at the crossing -67.5 dB. The block-level harmonic currents of the failing case have no bench of the project and were not run again.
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
     - The CMFB pairs (LVT 2/2) keep 12 to 42 % of their gm at 0.2 V of input, so at the peaks of a full-swing output the common-mode loop is out of action and the output common mode drifts down (by 44 mV at ss_cold, ``cm_shift_mv`` of ``thd``).
     - major
     - None. Longer, narrower LVT pairs (1/4 and 0.5/4, on copies) widened the range but put the CMFB tails into triode, and the static common-mode error at ss_cold grew to 68 and 197 mV. Pairs degenerated between split tails (third attempt, on a copy) kept the tails but cut the gain ahead of the diodes, and the static error grew to 43 to 89 mV, 78.7 mV over 30 mismatch samples at the least degeneration. The trade is set by the diode-loaded CMFB, so the case is listed as out of reach in this topology. ``thd`` prints the common-mode shift under the tone.
     - ``thd`` (this revision) prints the shift from rest (``cm_shift_mv``) and the error against ``vocm`` under the tone (``cm_error_mv``): shift -20.3 mV and error -38.0 mV at tt, inside the specification's 50 mV, but error -74.5 mV at ss_cold, -48.5 mV at ff_cold with 1.62 V, and -84.8 mV at ``sf`` -40 C 1.62 V (``make skew``, -68.6 mV there at code 31 in the 26 dB setting). No row judges the error under a tone. Out of reach, listed.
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
   * - 12
     - Process skew moves the feed off its bias. At ``sf``, -40 C, 1.62 V the feed conducts picoamperes, and GMIN on ``quiet`` puts the OTA inputs 127 mV below the outputs, with an offset sigma of 22.7 mV over 30 samples. At ``fs``, 125 C, 1.62 V the feed is near 22 Mohm and THD is -56.9 dB.
     - serious
     - The follower's current is set by a replica loop in the new leaf ``feedbias``: eight copies of a feed device must carry a reference current at a Vsg equal to a copy follower's Vgs, and each pseudo-resistor's follower and sink are twins of the copy. The feed pair is then about 2 Ut over an eighth of the reference in every library.
     - ``make skew``: ``vicm_error_mv`` at most 0.96 mV at ``sf`` -40 C and 16.2 mV at ``sf`` 125 C, offset sigma 0.77 to 2.07 mV, feed pair 160 to 319 Mohm, THD at ``fs`` 125 C -64.6 dB (20 dB) and -58.5 dB (26 dB). ``feed`` (``signoff sim`` on a scratch configuration of tt, ss, ff, sf and fs at -40 and 125 C, 1.62 V): 142 to 340 Mohm. ``feed_loop`` (project row ``feed_loop_pm``): the replica loop's phase margin is 96.8 to 99.8 deg at the five corners. ``op`` at ``sf`` and ``fs``, -40 C, 1.62 V, with GMIN at its default 1e-12 S and at 1e-15 S (a scratch configuration whose ``[spice]`` options set ``gmin``, this revision): the OTA input common mode moves by at most 0.56 mV. Met.
   * - 13
     - ``top`` wrote the reset code 12, so a register whose serial port did nothing passed ``trim_write``.
     - serious
     - ``top`` writes code 19, which differs from 12 in every bit, with the gain bit of the setting under test, and ``trim_write`` compares the whole 6-bit word.
     - ``top``: held word 19 at 20 dB and 51 at 26 dB, ``code_error`` 0 at the five corners in both settings (``trim_write`` judges the 20 dB runs). Met.
   * - 14
     - The model's THD at 0.8 Vpp was 6 to 11 dB better than the transistors', because its only nonlinearity was a symmetric soft clip.
     - moderate
     - The model's incremental gain against output swing is fitted from the bench's swing sweep, and the project row ``model_thd`` holds the model's THD within 3 dB of the transistors' at tt and ss_hot.
     - ``model``: THD gap 0.01 dB at tt and 1.79 dB at ss_hot (``model_thd``, 20 dB). In the 26 dB setting the model bench gave 1.62 and 1.94 dB on the revision before F1's fix. Met.
   * - 15
     - Most of the supply current is bias overhead (the input pair carries 14 % at code 31).
     - minor
     - None in this release. The replica loop and the three followers draw about 1.3 uA at tt (``feed`` deck), less than the two 1 uA followers before. The ``idd`` row is met.
     - ``op`` at tt: 70.6 uA at code 31. Met.
   * - S1
     - At Vs = 100 mV a static error at the decision moves the threshold by 1.44 % of bandwidth per mV, and a search that stops on the last code on one side of the threshold loses up to a whole code. The plan's 5 mV example ends at 0.905 MHz, and zeroing the comparator on its own inputs leaves the amplifier's untrimmed output offset.
     - serious
     - The comparator is zeroed against the settled output with the plates on the ladder's midpoint before every decision, so its stored level holds the amplifier's output offset and its own. Half a code step is folded into the clock (``gistel/search.py``), so the search rounds to the nearest code. Vs is 200 mV (S12), which halves the sensitivity.
     - ``signoff run signoff/gistel.toml`` in ``.ci/run`` on a clean clone of this revision (gate-level logic, extracted core): code 14 and 1.0066 MHz at tt, code 14 and 0.9985 MHz on ss and code 14 and 1.0092 MHz on ff at 27 C and 1.8 V, each the production procedure's code, and 0.9866 (ss_hot) to 1.0244 MHz (ff_cold) at the five corners. ``search_offset``: mean +- 3 sigma within -1.70 and +1.70 mV at ff_hot, the worst corner. Over 30 mismatch samples at tt one search missed (``make search-mismatch``, finding S4). Open, listed.
   * - S2
     - At 26 dB the pseudo-resistor's nonlinear current is 6 dB larger against the fixed 100 fF unit and the loop gain is halved, so THD at ``fs``, 125 C, 1.62 V would reach about -50.9 dB.
     - serious
     - The replica-biased feed (finding 12) keeps the pseudo-resistor's share small. One run at that crossing on a copy with the feed's reference current halved (feed resistance doubled) moved THD at 26 dB by 0.7 dB only, so the remaining distortion there comes from the OTA's output stage, mostly third order (-56.1 dB of third harmonic against -80.9 dB of second, before F1's fix).
     - ``make skew``: THD at ``fs`` 125 C -64.6 dB at 20 dB and -58.5 dB at 26 dB, at ``sf`` 125 C -63.0 and -57.2 dB. ``thd_26db``: -64.6 dB at ss_hot, the worst CI corner. Met.
   * - S3
     - At ss_hot the held code gives about 0.8 MHz, so a search picks a code in the twenties, where the PMOS cascode has less room at the positive output peak, and no bench ran ``thd`` away from code 12.
     - serious
     - The output stacks are budgeted at code 31, and the project row ``thd_code31`` holds THD at code 31 at every corner.
     - ``thd_code31``: -88.9 dB at tt, -65.6 dB at ss_hot, -68.8 dB at ff_hot, -86.3 and -89.9 dB cold. The search picks code 23 at ss_hot and 21 at ff_hot. Met.
   * - S4
     - One whole-circuit search costs about 10 CPU-minutes, so 30 mismatch samples do not fit CI.
     - serious
     - CI runs one gate-level search at each corner, and at 27 C and 1.8 V on the tt, ss and ff processes. The residual decision offset over 30 samples comes from the block bench ``comparator`` (row ``search_offset``). The search over 30 samples at tt and the 26 dB search are ``make search-mismatch``, recorded in ``doc/search_runs.csv``.
     - ``search_offset`` in CI, 30 samples at each of the five corners. ``make search-mismatch`` on this revision: 29 of 30 samples at tt within 0.92 to 1.08 MHz (0.984 to 1.017 MHz), 27 on the production code and two one off, and sample 14 on code 6 at 0.805 MHz, whose cause has not been found. Open, listed.
   * - S5
     - The 50 % delay holds a fixed part (second pole, the zero, plate switches, logic) of about 5 % at 20 dB and 2 % at 26 dB, so one delay product makes the 26 dB clock about 3 % slow.
     - minor
     - Each setting has its own product, fitted on the calibration path itself at tt, 27 C, 1.8 V and code 16 from the strobe delay at which the decision turns (``make search-clock``, ``gistel/search.json``).
     - ``make search-clock`` on this revision, with the plates at -Vs for 8 periods of the clock: product 0.1172 (flip at 110.45 ns, 1.061 MHz at code 16) and clock 8.653 MHz at 20 dB, product 0.1147 (198.9 ns, 0.577 MHz) and 4.428 MHz at 26 dB. In ``make search-mismatch`` the 26 dB search ended on code 9 (0.4715 MHz) on ss at 27 C, 1.8 V, where the production procedure picks 11, and on code 6 at ss_cold (0.4913 MHz) and ff_cold (0.4986 MHz). The runs at tt, ss_hot, ff_hot and on ff at 27 C, 1.8 V were stopped before ``cal_done`` and have no figures. Open, listed.
   * - F1
     - A full-swing 20 kHz tone at ``fs``, 125 C, 1.62 V pumps ``quiet`` up by 53.8 mV (``pseudores_swing``), past the 20 mV of ``quiet_shift``, and the loop hands the shift on to the OTA input common mode. The LVT reset switch from ``quiet`` to the output leaks on each positive output peak, where its gate is only 0.42 V above its source. Removing it on a copy brought the shift to -5.6 mV.
     - serious
     - That switch is now a regular ``pfet_01v8`` of 0.42/0.5, which still resets ``quiet`` within the 10 us pulse. ``make skew`` runs ``pseudores_swing`` at the skew crossings.
     - ``pseudores_swing``: 8.8 mV at ``fs`` 125 C and 10.7 mV at ``sf`` 125 C (``make skew``). ``overload`` at ss_cold: 4.8 us. Met.
   * - F2
     - Below about 85 C the stack from ``quiet`` to the OTA input is above 1e12 Ohm (500 Gohm at the default GMIN, 5e5 Gohm at 1e-15 S). A 100 mV common-mode step at the input leaves the OTA input common mode about 85 mV off the output's for milliseconds, and a power-up without ``rst`` is the same case.
     - serious
     - None in this release. The chip's power-on reset holds ``rst`` through the ramp, and the datasheet asks for a ``rst`` pulse after an input common-mode step of more than 50 mV. A stack biased to stay under 1e12 Ohm when cold is left for a later release, and the case is on the open list.
     - ``cmstep`` (this revision, finding 19): 85.0 mV after 2 ms at tt, 84.6 mV at tt and -40 C, 49.8 mV at ss_hot. A power-up without ``rst`` has no bench of the project. Open, listed.
   * - F3
     - The follower's sink leaves saturation at the negative output peak at ``sf``, -40 C, 1.62 V (``headroom --schematic``: -11 mV), where the feed's gate node dips to 0.118 V.
     - minor
     - Both sinks (``pseudores`` and the replica in ``feedbias``) are now 8/2 instead of 4/2. No effect on distortion had been seen (THD at ``sf`` -40 C, 26 dB, -81.8 dB).
     - ``make skew``: THD at ``sf`` -40 C -83.0 dB (20 dB) and -81.8 dB (26 dB). Met.
   * - F4
     - A standalone deck on the ``ss`` library stops with "Pclm is not positive" for the reference device of ``feedbias``, unless the deck takes the sign-off tool's ngspice settings.
     - minor
     - The reference device is 0.42/16, whose bin passes the model check in every library at -40, 27 and 125 C (a failure of the first cut, see the failures list).
     - ``thd`` at ss_hot: -70.5 dB (20 dB) and -64.6 dB (26 dB). Met.
   * - 16
     - ``top`` on the kit's ``fs`` library at -40 C and 1.98 V held word 0 after a write of 19 and of 51, so the amplifier stayed at 20 dB when 26 dB was written, and on ``sf`` at -40 C and 1.62 V it held 31 and 63. The register alone took the word, and so did the whole deck under ``.option method=gear`` or ``reltol=1e-4``.
     - serious
     - The cause is the simulator's step across a clock edge: at the default ``reltol`` of 1e-3 one trapezoidal step of 0.28 ns carried the master latch of a flip-flop past its trip point, where the kit's cell netlist, which has no junction areas, leaves a node between two off devices to share its charge with it (failures list). ``top`` and ``gain_change`` set ``reltol`` to 1e-4 and keep trapezoidal integration, because gear at the default tolerance lost the ``gain`` bit instead. The note on the gain bit into the switch gates was the same artefact, and the buffer in ``gain_switch`` stays for a reason of its own. ``make skew`` runs ``top`` in both settings at 1.62 and 1.98 V.
     - ``top``: held word 19 and 51 at the five corners (``trim_write`` 0), and at the four skew crossings at 1.62 and 1.98 V in both settings (``make skew``). A copy of ``top`` without the option still holds 0 and 0 at ``fs`` -40 C 1.98 V and 31 and 63 at ``sf`` -40 C 1.62 V. ``gain_change`` with the first, unbuffered switch (a copy of the netlist) misses the bit at tt without the option and takes it at the five corners with it. Met.
   * - 17
     - Cin was ten 10 um squares and each Cf two 7 um squares. Their ratio rested on the capacitor model's area and edge terms, an edge shift moves two unit sizes apart, and a drawn array of two unit sizes cannot be common-centroid unit for unit.
     - moderate
     - Every capacitor of the gain network is one 7 um unit, twenty a side for Cin and two for Cf, so the gain is 20/2 or 20/1. The kit's model in the sign-off runs had put the old ratio at 10.07 (failures list). The calibration capacitor of the trim search is planned as one more unit of the same size, its step set by its ladder.
     - ``ac`` at tt: 19.965 dB and 25.951 dB (20.031 and 26.016 dB before). ``gistel/rtbw.json`` refitted (0.34926 at 20 dB, 0.34924 at 26 dB). In ``signoff run signoff/gistel.toml`` the gain is 19.962 to 19.984 dB and 25.945 to 25.987 dB at the five corners, and the trimmed codes stay 12, 13 and 12 (tt, ss, ff) at 20 dB and 10 at 26 dB. The planted fault on the input array is now a unit whose bottom plate is typed on ``inn``, because one unit left out moves the gain by 0.22 dB only, inside the specification's 0.3 dB. Met.
   * - 18
     - The table used R1 to R4 for the second reading of the plan and again for the review of ``feedbias``, the open list cited "review finding R2", and that row pointed at decks in a build folder that were not committed.
     - minor
     - The ``feedbias`` findings are F1 to F4, and the open list cites F2. The input common-mode step is the committed bench ``cmstep``, and rows no longer point at decks that were not kept.
     - ``cmstep`` at the five corners (finding 19).
   * - 19
     - With ``rst`` low, a 100 mV step of both inputs leaves the OTA input common mode about 85 mV off the output's after 2 ms at tt, at 27 C and at -40 C. It decays only at 125 C.
     - serious
     - None in this release. The case stays on the open list as ``stack_cold_common_mode``. A stack whose resistance is set by a reference, like the feed, would hold the corner over temperature and is planned for the next release.
     - ``cmstep``, OTA input against output common mode 0.1, 1 and 2 ms after the step: tt 85.1, 85.1 and 85.0 mV, tt at -40 C 84.8, 84.7 and 84.6 mV, ss_cold 86.0, 86.0 and 85.9 mV, ff_cold 83.4, 83.3 and 83.2 mV, ss_hot 69.3, 58.9 and 49.8 mV, ff_hot 75.8, 62.1 and 51.0 mV. Open, listed.
   * - 20
     - Releasing ``rst`` before ``iref`` or ``vocm`` leaves no gain or far-off common modes until ``rst`` is pulsed again.
     - serious
     - None in the circuit; the datasheet requires ``rst`` until 20 us after supply, ``iref`` and ``vocm``.
     - No bench; not run.
   * - S6
     - The sketched NMOS zero switches at a 0.9 V reference do not settle the latch inputs at ss, -40 C, 1.62 V: after a bit that ended at +Vs they leave -160 mV after 32 cycles, the comparator then compares against about +60 mV at the output, every bit is kept and the search ends on code 31.
     - fatal
     - The reset level is the ladder's ``lo`` tap, where an NMOS switch has enough drive at ss_cold. Transmission gates at a higher level leaked the stored swing at ff_hot (failures list). The block bench ``comparator`` replays a bit's history (+Vs, zero at mid, -Vs) before it measures.
     - ``comparator`` at ss_cold, 30 samples: mean 0.06 mV, sigma 0.31 mV. Met.
   * - S7
     - One preamplifier stage with 40 kOhm loads gives a gain of 3.1 to 3.8, so the latch's own offset (6.3 mV sigma for the sketched pair) leaves 6 to 7.4 mV at 3 sigma at the output, against 2.5 mV.
     - serious
     - Two resistor-loaded preamplifier stages ahead of the output offset storage and a larger StrongARM pair.
     - ``comparator``: preamplifier gain 15.2 (ff_hot) to 30.2 (ss_cold) at the latch inputs, residual offset mean +- 3 sigma -1.74 to +1.74 mV at ff_hot, the worst corner (``search_offset``, 2.5 mV). Met.
   * - S8
     - The sketched toggle that chose between the search's result and the serial word gave code 0 after ``rst_n``, brought back an old result on a second serial load, and lost the searched code on a gain change.
     - serious
     - No select. The search loads its result into the word and the shift register on the edge that ends it, through one gated ``cal_clk`` pulse into the register's clock multiplexer (failures list). ``rst_n`` gives the reset word, every serial load after a search takes effect, and ``sdo`` reads the searched code back, so a gain change is a read-modify-write.
     - ``logic`` bench: serial loads after a search, ``rst_n``, ``rst`` and ``cal`` in mid-search, ``cal`` high at power-up and a stopped ``cal_clk``, against a reference model of both modules, 0 failures. Met.
   * - S9
     - A search bench with gate-level cells at ``reltol`` 1e-4 ran at about 26 CPU-seconds per microsecond of search, so a corner would take about two CPU-hours.
     - serious
     - The sequence is 127 cycles (first zero 24, zero 10, plates at -Vs for 8), from step responses of the closed loop at ss_hot and ss_cold, codes 0 to 31, in both settings: at code 24 at ss_hot the output is within 0.3 % of a plate step after 8 periods and 0.05 % after 10, and at the fast corners it settles sooner. The deck uses KLU without device bypass, which left the amplifier deaf to the plate steps (failures list), and ``cal`` rises 50 us after ``rst`` falls. The production code that ``search_code`` compares is taken from the step responses of the codes round the searched one. The logic stays on the kit's cell netlists as the specification of the search asks.
     - Search bench: about 14 CPU-minutes a run on this revision (14.0 at tt and 14.1 on ff at 27 C, 1.8 V, ``signoff sim`` on a loaded machine). Its rows are in CI with seven runs, and the 10 CPU-minutes aimed at stand on the open list (``search_cpu``). Open.
   * - S10
     - The plates were zeroed on ``vocm`` but reversed about the ladder's midpoint, so the mismatch of the two calibration units times that common-mode step (0.19 V at 1.62 V) leaves about 0.55 mV sigma at the output.
     - moderate
     - The plates rest on the ladder's midpoint for the whole search, zeroing included, and move to ``vocm`` only outside it.
     - ``comparator`` replays the plates' history about the midpoint: offset sigma 0.31 to 0.58 mV at the five corners. Met.
   * - S11
     - ``pfet_01v8_lvt`` has no model below L = 0.35 um, and at that length the sketched plate switch reaches 34 kOhm at ss_cold, which adds about 2.2 % of fixed delay there.
     - moderate
     - Plate switches of NMOS W/L = 2/0.15 with ``pfet_01v8_lvt`` 4/0.35 on a ladder of about 29 kOhm.
     - ``comparator``: plate time constant 0.40 (ff_cold) to 1.27 ns (ss_cold). Met.
   * - S12
     - Decision noise (about 0.5 mV rms at tt at the output for two samples 4 us apart) is not in the budget, and a 100 uV input change within the decision moves it by 1.44 %.
     - moderate
     - Vs is 200 mV at 20 dB and 400 mV at 26 dB, which halves both terms. ngspice's devices are silent in transient, so the noise is an estimate from the review and is not simulated. The inputs must be at rest during a search (datasheet).
     - Estimate only: 0.36 % of bandwidth rms per decision at tt. Not run.
   * - S13
     - An off ``pfet_01v8`` at minimum length leaks 269 nA and an off ``pfet_01v8_lvt`` 1.97 uA at ff, 125 C, 1.98 V, each above the 100 nA of ``cal_idle`` alone.
     - moderate
     - Every static gate of ``calstep`` and ``comparator`` uses ``pfet_01v8_hvt`` or a long channel, and ``pfet_01v8_lvt`` stays in the plate switches only.
     - ``cal_idle``: 6.9 nA at ff_hot, 1.4 nA at ss_hot, under 0.2 nA cold and at tt. Met.
   * - S14
     - A wrong ``cal_clk`` (the 26 dB clock in the 20 dB setting) ends on code 0 or 31 and still raises ``cal_done``, and a stopped ``cal_clk`` leaves the ladder and comparator on.
     - minor
     - None in the logic. The datasheet gives each setting's clock and states that a result of 0 or 31 means the clock or the setting is wrong, and that ``cal`` must be lowered if ``cal_done`` has not risen within 100 us.
     - ``logic`` bench: a stopped ``cal_clk`` holds the search until ``cal`` falls, 0 failures. Met.
   * - S15
     - ``cal`` falling at the edge that ends a search could leave ``cal_done`` high with a partly loaded code.
     - minor
     - The sequence follows the synchronised ``cal`` and ``rst``, only the analog controls and the trim select are cleared at once, and ``cal_done`` is cleared by ``cal`` low. The register's multiplexer still switches on the raw ``cal``, so ``cal`` falling within the setup window of that last edge can leave a partly loaded word with ``cal_done`` low (datasheet).
     - ``logic`` bench: ``cal`` falling in mid-search restores the word held before the search and leaves ``cal_done`` low, 0 failures. Met.
   * - S16
     - One period from the ``plate_dir`` edge to the ``strobe`` edge sets the threshold, so 1 ns of skew between them moves the searched bandwidth by 0.9 %.
     - minor
     - Both are ``dfrtp_1`` flip-flops on the same clock net. The flow bench prints their clock-to-output delays.
     - ``flow`` in the clean-clone CI run of this revision: plate_dir and strobe 3.330 and 3.347 ns at the slow corner, 1.029 and 1.033 ns at the fast corner, 0.017 ns apart (routed netlist), 0.015 % of the 20 dB period. In the SPICE netlist the two flip-flops drive different loads. Met.
