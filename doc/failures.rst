Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from ngspice runs of the schematic at tt unless a corner is named.

Kit model bins
--------------

``nfet_01v8`` at W = 4 um and L = 1 um stops ngspice with "Dsub is negative" in the kit's bin 21, whatever the finger count. The trim-leg cascodes were first drawn there. They now use L = 0.5 um.

The kit's ngspice models select their bin by total width, so finger arrays of different total width run at different current densities: at V\ :sub:`GS` = 0.642 V and L = 4 um, an 8-finger 8 um device carries 0.323 uA per um and a 4-finger 4 um device 0.174 uA per um. The first trim mirror, with one device a leg, gave a master current of 9.05 uA where 10 uA was designed, and the 4-unit leg carried half its share. Every current ratio is now built from repeated instances of one unit device (trim, bias, input, load and cascode units in ``xschem/leaves.py``).

Wrong net name in the trim legs
-------------------------------

The legs first took their gates from a net ``vref`` that nothing drove. xschem's netlister stopped with "undriven node: vref". The legs now share the reference diode's net ``iref``.

Common-mode error from the load mirror
--------------------------------------

With a plain diode in the CMFB, the diode sat at 0.54 V while the OTA loads sat at 0.24 V, so the loads carried less than the mirror ratio and the CMFB had to unbalance its pairs. The output common mode sat 15 mV below ``vocm``. A cascode in series with each CMFB diode, biased from ``vcasp`` like the OTA's own cascodes, gives the diode the load's drain voltage. The error fell to 0.1 mV, and the worst of 30 mismatch samples was 11 to 16 mV over the corners (12.8 to 18.6 mV after the CMFB change below).

PMOS cascode bias
-----------------

The first ``vcasp`` diode (W/L = 1/4) put ``vcasp`` at 0.72 V, which left 0.63 V across the loads and 0.19 V across the cascodes. After the cascodes were lengthened (below), the same bias put the loads at the edge of triode. The diode is now one PMOS bias unit (2/2), which leaves 0.22 V on the loads (vdsat 0.11 V).

Low OTA gain
------------

With L = 0.5 um cascodes and L = 1 um loads, the OTA reached 57 dB and the closed-loop gain at 10 kHz was 19.83 dB. The PMOS side set the output resistance (cascode gm/gds of 20). The PMOS cascodes and loads are now L = 2 um and the NMOS cascodes L = 1 um. The operating point gives gm times output resistance of about 73 dB, and the 10 kHz gain of 19.95 dB is now set by the loop gain at 10 kHz (about 100), as planned.

Well leakage in the pseudo-resistor
-----------------------------------

With every section's n-well tied to its own middle node, and the kit's n-well diode added for each well, the OTA input sat about 1 V below the output at 125 C (-988 mV at ss, -925 mV at ff), and 0.63 V below it at tt, 27 C from GMIN across the diodes alone. Each well leaks about 100 pA at 125 C, and all of it must reach the wells from the output through the stack. All the wells of a half now share one well tied to its output, which supplies the leakage directly, and the input error is under 0.01 mV at every corner.

This choice costs linearity at the hot corners. On the negative half-cycle the p+ junctions on the input node are forward-biased into the output's well. A block run at ff, 125 C, 1.98 V (0.2 V peak across the stack at 20 kHz) gave a second harmonic of its current 27 dB below the current of Cf. The whole amplifier gives -51.2 dB THD at ss_hot, against -55 dB. The row stays open.

Kit diode outside the combined library
--------------------------------------

The n-well diode ``sky130_fd_pr__model__parasitic__diode_ps2nw`` is a plain model that the kit's combined library does not load, and the sign-off tool writes every kit diode as a subcircuit call. ``spice/well_diode.spice`` sets its two capacitance multipliers to their typical values and wraps the model in a subcircuit of its own name. The kit's model card is included from the PDK by ``signoff/gistel.toml`` and by ``gistel/fit_product.py``.

Bench syntax
------------

ngspice's control-mode ``meas`` does not take ``par()`` expressions, so the ``op`` bench first failed with "no such vector". The averages are now taken of vectors made with ``let``. The ``noise`` bench first saved only the output nodes, which left ``.noise`` with no data, and then read the midband gain from a plot that ``setplot noise2`` had left. Every vector of it is now saved, and the gain is carried across as a variable.

Gain at ff_hot
--------------

The gain at 10 kHz is 18.86 dB at ff_hot against 19.7 dB, while the high-pass corner is 746 Hz. An AC run of one pseudo-resistor at ff_hot, with the output driven and the input held, shows why: at 10 kHz it passes 1.74 nS in parallel with 23.5 fF from output to input. With the stack's wells on the output, the gate-to-bulk and junction capacitance of every section couples its inner nodes to the output. Where the stack is near 1 Gohm, the section next to the input hands that signal on, so about 12 % is added to Cf.

Attempts so far, each a run of ``ac`` at ff_hot on a copy of the design:

1. Sections of 0.42/20 with the wells on the output gave 18.99 dB. The first stack, with each well on its own middle node and no well diodes, gave 19.93 dB, which confirms the cause. The middle-node wells bring back the input error of the previous entry.
2. The two devices of each section were put in two wells, one on the half's own output and one on the other output, so that the coupling cancels for the differential signal. The gain at ff_hot came to 20.15 dB and the THD at ss_hot to -60.6 dB. The idea fails at DC: the junctions and GMIN of the second well tie the stack to the other output more strongly than the stack ties the input to its own output, so the differential DC loop turned positive. In the ``op`` mismatch run at tt the output offset reached 1.9 V. At 125 C the real junction leakage would do the same.

3. The third attempt is the pseudo-resistor that the amplifier now uses (next entry). ``ac`` at ff_hot gives 19.993 dB.

Distortion at ss_hot
--------------------

THD at ss_hot is -51.2 dB against -55 dB. A ``thd`` run at ss_hot with the stack's wells on their middle nodes gave -59.7 dB (with the bench's earlier fixed input, 0.79 Vpp out), so the pseudo-resistor's junctions on the input, forward-biased into the output's well on the negative half-cycle, cost about 8 dB there. The remaining -60 dB comes from the OTA's own stacks at 1.62 V and 125 C. With the third pseudo-resistor and the OTA's longer cascodes (both below), ``thd`` at ss_hot gives -73.0 dB.

Common-mode phase margin at ff_hot
----------------------------------

The common-mode loop had 47.5 deg of margin at ff_hot (code 31) against 55 deg. The pole of ``vcmfb``, set by the diode's gm and the gates of four load units, falls at 125 C, where the diode's weak-inversion gm drops. Each CMFB pair now has two bias units and each diode two load units, so the mirror into the loads is 1:1 instead of 1:2. The diode's gm doubles, the loop's crossover falls by about 0.7, and the margin at ff_hot is 65.7 deg. The supply current at code 31 rose from 56.8 to 64.1 uA.

Distortion bench below full scale
---------------------------------

The ``thd`` bench first drove a fixed 40 mV differential input. Where the gain fell (ff_hot) the output reached only 0.74 Vpp, so the figure there was taken below the 0.8 Vpp of the row and read -60.1 dB. The bench now measures the gain at 20 kHz first and scales its input to it, and the output is 0.80 Vpp at tt and 0.82 Vpp at ff_hot, where it reads -58.9 dB.

CMFB headroom at the hot corners
--------------------------------

The ``headroom`` bench (schematic, full-swing tone) shows two CMFB devices at or past the edge of saturation. The tail units sit 9 mV below vdsat at ss_hot, because each pair now carries two bias units through W/L = 1/2 devices. The diode's cascode is 0.12 V into triode at ff_hot, where the LVT diode's \|Vgs\| of about 0.4 V no longer covers the load's drain voltage and the cascode's vdsat. Neither breaks a row yet (common-mode error 18.6 mV, phase margin 65.7 deg at ff_hot), and neither is fixed. Wider pair devices would lift the tails at some cost in common-mode margin.

This was fixed by the CMFB change under "Common-mode headroom, second attempt" below.

Pseudo-resistor, third attempt
------------------------------

Wells on the output cost gain and linearity at the hot corners (above), and wells on ``vocm`` lost the DC loop: ``op`` with 30 mismatch samples at ss_hot gave an output offset of sigma = 156 mV, because the junction conductance to ``vocm`` at 125 C exceeds the stack's channel conductance. The block is now a T-network. A feed of two ``pfet_01v8`` devices (0.42/4, gates one NMOS Vgs below their common source) runs from the output to a node ``quiet``, which a 0.6 pF gate capacitor holds still at 10 kHz. Four back-to-back ``pfet_01v8`` sections (0.42/1) run from ``quiet`` to the input, with their wells and both reset switches on ``quiet``. Every junction then ends on a node that sits at the input's DC level, and the feed supplies the well leakage. Plain ``pfet_01v8`` has about a hundred times the zero-bias resistance of ``pfet_01v8_lvt`` (6.9 Gohm against 67 Mohm for 0.42/1 at tt and 125 C), so short sections reach the resistance without the gate-to-well capacitance of long ones. Offset sigma over 30 samples is 1.1 to 2.2 mV at the five corners, gain at ff_hot 19.993 dB and THD at ss_hot -73.0 dB (``signoff sim signoff/gistel.toml op ac thd``, extracted OTA and bias, with the feed of the last entry below).

Reset switch at the hot crossing
--------------------------------

The first reset switches of the third pseudo-resistor sat in a well on the output. At ff, 125 C, 1.62 V the off LVT device leaked exponentially in the output swing, and ``thd`` gave -46.7 dB. With both switches in the ``quiet`` well (input to ``quiet`` and ``quiet`` to output) the same run gives -62.5 dB, and -67.5 dB with the present OTA and feed.

Common-mode headroom, second attempt
------------------------------------

The CMFB diode cascodes were removed, because the LVT diode's \|Vgs\| at ff_hot does not cover a cascode's vdsat and the load's drain voltage together. The CMFB pairs are now ``nfet_01v8_lvt`` W/L = 2/2, which lifts the tails. ``headroom --schematic`` gives the CMFB tails 66 mV above vdsat at ss_hot, and the pairs 0.46 V at ss_cold. Without the diode cascodes the diode no longer copies the load's drain voltage, and the worst common-mode error of 30 samples at tt is 25.5 mV (``op``, extracted OTA and bias).

OTA gain below the plan
-----------------------

The core bench ``ota_open`` (drawn OTA with its drawn bias, outputs held at 1.0 V by feedback at DC) gave 65.7 dB at ss_hot and 68.9 dB at tt, against the plan's 70 dB. The PMOS side set the output resistance: the loads (L = 2 um) sit 80 to 90 mV above vdsat, where their gds is 1.4 to 1.8 uS a unit, and the cascodes' gm/gds was about 130. Attempts, each an ``ota_open`` and ``stb`` run over the five corners on the schematic:

1. PMOS cascodes 40/4 and NMOS cascodes 20/2 (from 20/2 and 10/1), wells still on the cascode sources. The gain at rest reached 69.96 dB at ss_hot.
2. PMOS cascodes 60/6. The gain at rest reached 72.1 dB at ss_hot, but the common-mode phase margin fell to 32 deg at tt. The cascodes' gate-to-bulk capacitance sat on ``yn`` and ``yp``, whose pole lies in the common-mode loop.
3. PMOS cascodes 40/4 with their wells on ``vdd``, which takes that capacitance off ``yn`` and ``yp``. The margin came back to 55.1 deg at ff_hot, but the load and cascode together had only 0.114 V above their vdsat at ff, 125 C, 1.62 V.

The design now uses PMOS cascodes 60/4 (lower vdsat) with wells on ``vdd``, a ``vcasp`` diode of 6/4 that tracks their length, and a third CMFB diode unit with its own bias unit, which lowers the common-mode loop gain by 1.5. ``ota_open`` on the extracted OTA gives 70.97 dB at ss_hot and 72.3 to 73.3 dB at the other corners (``signoff run signoff/core.toml``), and ``pm_cm`` is 67.5 deg at ff_hot. With the outputs held 0.4 V apart the gain falls to 63.0 dB at ss_hot, where the PMOS cascode of the high output has about 60 mV above vdsat. That figure is a stretch row of the core configuration. THD at ss_hot (-73.0 dB) carries its effect.

Core bench vectors
------------------

The first ``ota_open`` deck set ``gain_db`` inside its loop over the three output points. ngspice keeps a vector in the plot of the analysis that made it, so the value was gone after the next ``ac``, and the deck stopped with "gain_db is not available". The gains now pass between iterations as control variables. The first ``pseudores_swing`` printed the shift of ``quiet`` with its sign, so a downward shift of any size would have met the row's lone maximum. It now prints the magnitude as ``quiet_shift_mv`` and the signed value as ``quiet_move_mv``.

Rectification in the pseudo-resistor feed
-----------------------------------------

Under a full-swing tone the feed charges ``quiet`` faster than it discharges it, and the DC level of ``quiet`` moves up. The loop hands the shift on to the OTA input common mode. ``pseudores_swing`` (block alone, input held, 0.2 V peak at 20 kHz for 6 ms) gave +66.6 mV at tt, +110 mV at ss_cold and still rising, and +31.7 to +32.8 mV at ss_hot and ff_hot. Two causes were separated with a sweep of the feed's DC current at 0.2 V across it and with transient runs on copies of the block.

At 125 C the follower's body effect dominated. Its Vgs grew as the feed node rose with the output, so the feed passed 184 pA at +0.2 V and 97 pA at -0.2 V (tt, 27 C). The follower now sits in a p-well over deep n-well with its body on its source, and its bias is 1 uA (``msink`` 4/20). ``pseudores_swing`` gives -1.5 mV at ss_hot and -3.5 mV at ff_hot.

At 27 C and below the feed's current is 5 to 100 pA, and the n-well of the feed devices (about 5 fF to the substrate on ``feed``) cannot follow the output. The feed node rises with the output through the device whose source is the output, and falls only at the saturated current of the other one. The same run gives +46.8 mV at tt, +68.0 mV at ff_cold and +95.6 mV at ss_cold after 6 ms, still rising. A copy without the feed's well diode gave +1.8 mV at tt and -1.2 mV at ss_cold, which confirms the cause.

The two feed devices now sit in two small wells, each on its outer end (the output and ``quiet``). The feed node then carries only junction and overlap capacitance, and whichever device limits the current sees the same forward body bias on either half-cycle. ``pseudores_swing``, lengthened to 12 ms, gives 0.01 mV at tt, -7.6 mV at ss_cold, -8.9 mV at ff_cold, -1.6 mV at ss_hot and -2.4 mV at ff_hot, and a 24 ms copy settles at -7.4 mV at ss_cold and -9.6 mV at ff_cold. The row ``quiet_shift`` (magnitude at most 20 mV) is met. The cost is a little linearity at 125 C: ``thd`` at ss_hot went from -75.4 to -73.0 dB and at the crossing from -69.3 to -67.5 dB, and the OTA input against output common mode at ff_cold from 7.7 to 10.7 mV.

CMFB range at full swing
------------------------

The CMFB pairs (``nfet_01v8_lvt`` 2/2 at 2.5 uA) keep only 12 to 42 % of their gm at the 0.2 V that each sees at the peaks of a full-swing output, against the half that the plan asks for. The common-mode loop then stops acting at the peaks, and the output common mode drifts down under the tone. ``thd`` prints the drift as ``cm_shift_mv`` against the common mode at rest. Two sizings were run on copies of the design (``thd``, ``op`` and ``headroom`` at ss_cold, ss_hot, tt and ff_hot):

1. Pairs of 1/4. The drift at ss_cold fell from -44 to -23 mV, but the larger Vgs put the CMFB tails into triode, the static common-mode error at ss_cold rose to 68 mV and THD at ss_hot to -56.2 dB.
2. Pairs of 0.5/4. The tails went further into triode, and the static error at ss_cold reached 197 mV.

With the output common mode at 1.0 V and an NMOS pair on a bias-unit tail, a wider range by sizing costs the tails their headroom at 1.62 V. A pair degenerated between split tails keeps the tail voltage at rest and was the third attempt.

3. Each pair's tail split into one bias unit under each device, with a ``res_high_po_0p35`` resistor between the two sources, on a copy of the design with the CMFB netlist edited (``op`` and ``thd`` at ss_cold, extracted core). At L = 100 um (about 90 kOhm) the drift under the tone fell to -6.5 mV but the static common-mode error rose to 88.7 mV. At L = 50 um it was -9.6 and 61.2 mV, and at L = 20 um -22.1 and 43.1 mV, which grew to 78.7 mV over 30 mismatch samples against the specification's 50 mV.

The drift and the static error trade against each other in every form of this CMFB, because the pairs work into diodes whose current sets the load gates. The gain from the output common mode to ``vcmfb`` is the pairs' gm over the diodes' gm, and a pair that stays linear over 0.2 V has at most a quarter of the gm per ampere of the present one, so the static error, which is a current mismatch between the tail and the loads over that gain, grows by the same factor. A CMFB with gain ahead of the load gates would remove the trade, at the cost of a second loop to compensate. The drift (-44.0 mV at ss_cold, ``cm_shift_mv`` of ``thd``) stays inside the specification's 50 mV common-mode limit, and THD is -73.0 dB at its worst corner (ss_hot). The case stays on the open list as out of reach in this topology.

Stiff p-well diode
------------------

After the follower moved into its own p-well, its junction to the deep n-well was added with the combined library's ``diode_pw2dn``. That subcircuit gives the diode a series resistance of 900e-12 ohm m2 divided by its area, a fraction of an ohm on a node with femtofarads, and one trim step took 62 s instead of 3.8 s at ff_cold. The kit's ``diode_pw2dn_noresistor`` model, wrapped in ``spice/well_diode.spice`` like the n-well diode, has the same junction without the resistance.

Register write through the gate-level cells
-------------------------------------------

The first whole-circuit run with the gate-level register held code 4 at ss_cold and 31 at ff_cold after a write of 12, while the gain rows were met. The bench drove ``sclk`` with 2 ns edges, beyond the cells' 1.5 ns maximum transition, and changed ``sdi`` and ``sle`` together with the falling clock edge. During the falling edge the master and slave latches of ``dfrtp_1`` were both partly open, and the new data ran through to the output. With 1 ns edges, as the specification's bench drives inputs, the same write failed at tt instead (code 28).

The kit's cell netlist has no junction areas. The same three cells extracted from the kit's layout by Magic, with their junction areas and wiring capacitance, held the code at tt with 1 ns edges (one run on a copy of the deck), so the race belongs to the netlist more than to the cells. signoff supplies the kit's netlist for every kit cell in a deck, so the bench now changes ``sdi`` and ``sle`` a quarter period after each falling edge of ``sclk``, with 1 ns edges, and the datasheet asks for the same. ``top`` also prints the difference between the written and the held code for the project row ``trim_write``: 0 at tt, ss_cold and ff_cold (``signoff sim signoff/gistel.toml top --corner C``).

Feed bias over process skew
---------------------------

The feed's gate sat one NMOS follower Vgs (1 uA from ``vtail``) below the feed node, which tracks the PMOS threshold only when both devices move together. In the kit's ``sf`` library at -40 C and 1.62 V the feed conducted picoamperes, GMIN on the wells of ``quiet`` pulled the OTA inputs 127.2 mV below the outputs (``op``), and the output offset over 30 mismatch samples had a sigma of 22.7 mV. In ``fs`` at 125 C the feed pair was about 22 Mohm and THD was -56.9 dB.

The follower current is now set by a replica loop in the new leaf ``feedbias``. Eight copies of a feed device, with their sources on ``vdd``, must carry a reference current of a few nanoamperes (``mirep``, stepped down from ``vtail``) at a Vsg equal to the Vgs of a copy of the follower, and the loop moves the common sink gate ``vfeed`` until they do. Each pseudo-resistor's follower and sink are twins of the replica's, so each feed device conducts about an eighth of the reference at zero Vds, and a feed pair is about 2 Ut over that current, which follows temperature but not process. The loop's phase margin, opened at the replica sink's gate, is 96.8 to 99.8 deg at the five corners (``feed_loop``, held by the project row ``feed_loop_pm``). The ``feed`` bench gives 142 to 340 Mohm over tt, ss, ff, sf and fs at -40 and 125 C (``signoff sim`` on a scratch configuration of those ten corners at 1.62 V), and the OTA input moves by at most 0.69 mV between GMIN of 1e-12 and 1e-15 S (standalone copies of the deck, not committed). ``make skew`` gives the figures in ``doc/skew.csv``: the OTA input common mode within 16.2 mV of the output's and an offset sigma of at most 2.07 mV at the four skew crossings, and THD at ``fs``, 125 C, 1.62 V of -64.6 dB at 20 dB and -58.5 dB at 26 dB (with the reset switch of the last entry below).

Broken kit bin at 0.42/20 in ss
-------------------------------

The first ``feedbias`` took its reference from an ``nfet_01v8`` of 0.42/20. In the kit's ``ss`` library that bin has a negative ``pclm``, which ngspice refuses as fatal unless the model check is switched off, as the sign-off runs do. The device then misbehaved without a message: ``thd`` at ss_hot gave -48.9 dB at 20 dB and -42.7 dB at 26 dB, and ``op`` over 30 samples there drew up to 126.5 uA. The device is now 0.42/16, whose bin passes the check in every library and temperature, and ``thd`` at ss_hot gives -70.9 and -65.1 dB. The bins of every other device size in ``feedbias`` and ``gain_switch`` were checked the same way at -40, 27 and 125 C in the five libraries.

Gain bit into the switch gates
------------------------------

The first ``gain_switch`` drove the gates of its transmission gates from the ``gain`` pin and from one inverter. In ``gain_change`` under the sign-off tool, the gate-level register's ``gain`` flip-flop never took a 1 on its load edge, although its D input was high. The same deck took the 1 with ngspice's default compatibility mode, and took it in the sign-off mode when the switch was fed through a voltage-controlled source, so the switch gates were taken for a load that the flip-flop could not drive, and a two-inverter buffer was added.

The cause was the simulator's time step, as in the entry below, and not the load. A copy of the present design with the first switch (gates on the pin and one inverter, no buffer) misses the bit at tt in ``gain_change`` at the default tolerance and takes it at every corner with ``reltol`` at 1e-4 (``signoff sim`` on a scratch configuration with that copy's netlist). The buffer stays for a reason of its own: the pin loads the register with one small inverter, as every trim pin does, and both phases of the switch gates are made beside the switches.

Register word lost at the cold skew crossings
---------------------------------------------

``top`` on the kit's ``fs`` library at -40 C and 1.98 V held word 0 after a write of 19 and of 51, and on ``sf`` at -40 C and 1.62 V it held 31 and 63. The register alone, in the same deck without the amplifier, took the word. Saving the nodes of the ``trim4`` flip-flop showed the mechanism. At the load edge the master latch must keep its state while the feedback device that the clock turns on joins the master node to a node between two off PMOS devices. The kit's cell netlist gives those devices no junction areas, so the floating node sits above ``vdd`` (2.03 V) on little more than gate capacitance, and charge sharing moves the master node. ngspice at the default ``reltol`` of 1e-3 took one step of 0.28 ns across the whole clock edge, and the solution at its end put the master node at 1.36 V, past the latch's trip point, so the latch regenerated to the wrong state. With ``reltol`` at 1e-4 the steps at the edge are 20 to 70 ps, the master node moves by 50 mV and recovers, and the register holds 19. A maximum step of 10 ns did not help, because the step at the edge was already short of it. ``.option method=gear`` at the default tolerance lost a different bit (the ``gain`` flip-flop on the first data edge, word 51 for 19).

The include that places the gate-level register in ``top`` and ``gain_change`` (``benches/serial_write.inc``) now sets ``reltol`` to 1e-4 with trapezoidal integration, and the reason stands beside the option. ``top`` then holds 19 and 51 at the five corners and at the four skew crossings at 1.62 and 1.98 V (``make skew``), and ``gain_change`` reads its bit back at the five corners. Where the register held its word either way (tt and ss_hot, both settings), the option moved ``top``'s gain by less than 0.001 dB and its start-up by less than 0.01 us. The runs that located the cause were made on the revision before the gain network became one unit size. On this revision a copy of ``top`` without the option still holds 0 and 0 at ``fs``, -40 C, 1.98 V and 31 and 63 at ``sf``, -40 C, 1.62 V.

Reset switch of quiet at the hot skew
-------------------------------------

The reviewer of ``feedbias`` ran ``pseudores_swing`` at ``fs``, 125 C, 1.62 V and found ``quiet`` pumped up by 53.8 mV, past the 20 mV of the ``quiet_shift`` row, which CI holds only at ff_hot with 1.98 V. The LVT switch from ``quiet`` to the output has its gate only 0.42 V above its source at a positive output peak, and at that corner it leaks on each peak. It is now a regular ``pfet_01v8`` of 0.42/0.5. ``make skew`` gives 8.8 mV there, and ``overload`` at ss_cold, where the switch is weakest, recovers in 4.8 us.

Feedback units of another size
------------------------------

The 26 dB setting split each 200 fF feedback capacitor into two 7 um squares and kept the input capacitors as ten 10 um squares, on the strength of an AC comparison that put one 10 um unit within 0.02 % of two 7 um units. The kit's capacitor model in the sign-off runs has no perimeter term. It takes 2 fF/um2 over the drawn size grown by 0.15 um, so a 10 um unit is 206.0 fF and two 7 um units are 204.5 fF, 0.73 % apart. The ratio Cin/Cf was 10.07, and ``ac`` gave 20.031 dB at tt where the same network of equal units gives 19.965 dB. An edge shift in silicon would move the ratio of the two sizes in the same way. Every capacitor of the gain network is now one 7 um unit, twenty a side for Cin and two for Cf, so the ratio is a count (``signoff sim signoff/gistel.toml ac --corner tt`` before and after).

Rounding in the model's edge fit
--------------------------------

The unit test that feeds the model's swing fit a gain loss with no edge at all (a pure square law) expects the fit to refuse it. With the numpy and scipy that the registry served for this revision (2.4.6 and 1.17.1), the least-squares weights of both exponential edge terms came out at about +1e-16, so the sign test passed them and the fit went on with edges at 8 V. ``edge_fit`` now counts an edge term only when it carries at least 1e-9 of the gain loss at the end of the fitted range, which rounding never reaches and a real edge exceeds by orders of magnitude (``pytest tests``, 141 passed).


Shift register clocked by the search
------------------------------------

The first clock of the word and shift flip-flops was a multiplexer on the raw ``cal`` pin, ``cal ? cal_clk : sclk``, so that the search could load its result on ``cal_clk``. The logic bench gave 6863 mismatches. The shift register shifts ``sdi`` on every edge with ``sle`` low, so every ``cal_clk`` edge of a search moved it, and the word's own enable was not enough. The multiplexer now takes ``cal_clk`` gated by ``load``, a flip-flop on the falling edge of ``cal_clk`` that is high for the one cycle that ends a search, so the register sees exactly one edge from the search. Both inputs of the multiplexer are low whenever ``cal`` changes, so the switch itself makes no edge (``python3 -m gistel.logic_bench``, 0 failures).

Comparator latch that remembered its last decision
--------------------------------------------------

The comparator's first cut fed the StrongARM outputs straight into a NAND set-reset latch. The NAND inputs loaded the two latch nodes unequally once the set-reset latch had flipped, so the StrongARM favoured its last decision, and the block bench showed a systematic 7 mV at the latch inputs (1.5 mV referred to the amplifier output). Two inverters now sit between each StrongARM output and a NOR set-reset latch. Transmission gates as zero switches (finding S6) leaked the stored swing of the storage nodes at ff_hot (-2.6 mV), so the zero switches are NMOS devices to the ladder's ``lo`` tap, where an NMOS has enough drive at ss_cold (``signoff sim signoff/gistel.toml comparator`` at the five corners).

Search counter at slow clock edges
----------------------------------

The first whole-circuit search at tt ended on code 1 after 28.7 us, where the sequence takes 21 us. A run from an operating point that saved the search's controls showed phases of 49 to 56 ``cal_clk`` cycles where the logic counts 32, and 16 to 21 where it counts 16. The same synthesised netlist run in Icarus with the kit's cell models gave 32 and 16, so the flip-flops missed edges in ngspice. ``cal_clk`` reached every clock pin with its 1 ns edges through the tester's 1 kOhm. The logic alone counted right with 0.1 ns edges, or at ``reltol`` 1e-5, and wrong at 1e-4 with trapezoidal or gear integration, so this is the time-step artefact of the serial write (entry above) at slow clock edges. In the product every clock pin reaches its flip-flops through the clock tree that the flow builds, so ``gistel/gate_netlist.py`` now puts one kit clock buffer (``clkbuf_8``) between ``cal_clk`` and its sinks, and one after ``sclk``. With it the logic counts 32 and 16 at ``reltol`` 1e-4 with 1 ns edges (logic-alone decks in ``build/``, not kept).

Device bypass in the search decks
---------------------------------

To cut the CPU time of the gate-level search, its deck first ran with ``.options klu bypass=1``, which took a 4 us stretch of the logic from 193 to 83 CPU-seconds. The delay fit then found no strobe delay at which the decision turned. A run of one decision saved the output: with the plates at -Vs, ``outp - outn`` sat at 0.3 mV instead of -191 mV, because ngspice skipped re-evaluating devices whose terminals moved by only a few millivolts, and the amplifier never answered the plate step. Without bypass the same deck gives -191.6 mV and a crossing after the reversal. The search and fit decks now use KLU alone (115 CPU-seconds for the same stretch), and the first search result at tt, which was run with bypass, is void.

Search counter at ff without diffusions
---------------------------------------

The whole-circuit search at ff, 27 C, 1.8 V took 24.12 us where the sequence of that revision took 20.76 us, and ended on code 13 where the production procedure picked 14. A rerun that saved the counter and the controls at every edge of ``cal_clk`` showed the phase counter skipping and repeating states (1 to 4, 5 to 7, 7 to 6, 11 twice), and it then ended on code 18 after 21.34 us. The logic alone at ff, 27 C, with ``cal`` raised and the decision held low, made six wrong counter steps in one search at ``reltol`` 1e-4 and none at 1e-5. The kit's cell netlists give their transistors no drain or source areas, so the internal nodes of the flip-flops have no junction capacitance and no junction to the well, which is the time-step artefact of the serial write and the slow clock edges (entries above) in another place. ``gistel/gate_netlist.py`` now gives every cell transistor the diffusions of its width with the 0.29 um contacted length that the kit's device symbols default to, as the drawn cells have. The logic alone then counts every state at 1e-4, and ``cal_done`` rises within 0.1 ns of the 1e-5 run (logic-alone decks in ``build/``, not kept).

CPU time of the whole-circuit search
------------------------------------

The search bench is meant to take at most 10 CPU-minutes a corner. Three attempts have been made. KLU took a 4 us stretch from 193 to 115 CPU-seconds, and device bypass, which took it to 83, was dropped because the amplifier no longer answered the plate steps (entry above). The sequence was then cut from 179 to 127 cycles, and the production code that ``search_code`` compares is now taken from the step responses of the codes round the searched one instead of all 32. A run still takes about 14 CPU-minutes (14.0 at tt and 14.1 on ff at 27 C, 1.8 V, ``signoff sim`` while other runs loaded the machine). Nearly all of it is the gate-level logic: a run of the logic alone costs about as much as the whole deck, because each of its 1900 cell transistors is evaluated at every time point, and each ``cal_clk`` edge takes some 25 time points through the switching of the clock buffer and the flip-flops at ``reltol`` 1e-4, which the flip-flops need (entries above). The figure stays on the open list.

Search counter over mismatch and at ss_cold
-------------------------------------------

With the diffusions in place, the counter still skips or repeats states in some gate-level runs. In ``make search-mismatch`` 24 of the 30 samples at tt took other than the 126 to 127 cycles from ``cal`` to ``cal_done`` (124 to 174, ``cycles`` in ``doc/search_runs.csv``), and the 26 dB search at ss_cold took 35.7 us for 28.7. The logic alone at ss, -40 C, 1.62 V with the 26 dB clock made five wrong steps, most of them 3 to 1 where 4 was due. The saved nodes show the mechanism: the first time step after the ``cal_clk`` breakpoint was 0.44 ns long, and at its end two counter outputs had already fallen from 1.62 V to 0.1 V while the clock pin was still at 0.71 V, short of the clock buffer's threshold, so the flip-flops were solved as switched inside one step, and one of them came back. Three remedies were run on the logic alone. ``chgtol`` at 1e-16 with ``reltol`` at 1e-3, so that the step control sees the charge of femtofarad nodes, left six wrong steps at that corner. A 1 fF wiring capacitor on every net inside each cell left one wrong step there and none over one mismatch sample at tt, where the diffusions alone left one. ``reltol`` at 1e-5 counted every state at ff, 27 C, 1.8 V and took 2.35 times the time points of 1e-4 there. None of them is in the product netlist yet. In 29 of those 30 samples the code stayed within one of the production procedure's, but the sequence that the runs simulated is not always the designed one, and whether the miss of sample 14 comes from it has not been found. The case stays on the open list, and the next step is the kit's cells extracted with their own parasitics in place of the schematic netlists.
