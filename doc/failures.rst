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

The row stays open. A T-network, or a well held at a buffered copy of the output common mode, are the next candidates.

Distortion at ss_hot
--------------------

THD at ss_hot is -51.2 dB against -55 dB. A ``thd`` run at ss_hot with the stack's wells on their middle nodes gave -59.7 dB (with the bench's earlier fixed input, 0.79 Vpp out), so the pseudo-resistor's junctions on the input, forward-biased into the output's well on the negative half-cycle, cost about 8 dB there. The remaining -60 dB comes from the OTA's own stacks at 1.62 V and 125 C. The row stays open with the gain row, because the same choice of well sets both.

Common-mode phase margin at ff_hot
----------------------------------

The common-mode loop had 47.5 deg of margin at ff_hot (code 31) against 55 deg. The pole of ``vcmfb``, set by the diode's gm and the gates of four load units, falls at 125 C, where the diode's weak-inversion gm drops. Each CMFB pair now has two bias units and each diode two load units, so the mirror into the loads is 1:1 instead of 1:2. The diode's gm doubles, the loop's crossover falls by about 0.7, and the margin at ff_hot is 65.7 deg. The supply current at code 31 rose from 56.8 to 64.1 uA.

Distortion bench below full scale
---------------------------------

The ``thd`` bench first drove a fixed 40 mV differential input. Where the gain fell (ff_hot) the output reached only 0.74 Vpp, so the figure there was taken below the 0.8 Vpp of the row and read -60.1 dB. The bench now measures the gain at 20 kHz first and scales its input to it, and the output is 0.80 Vpp at tt and 0.82 Vpp at ff_hot, where it reads -58.9 dB.

CMFB headroom at the hot corners
--------------------------------

The ``headroom`` bench (schematic, full-swing tone) shows two CMFB devices at or past the edge of saturation. The tail units sit 9 mV below vdsat at ss_hot, because each pair now carries two bias units through W/L = 1/2 devices. The diode's cascode is 0.12 V into triode at ff_hot, where the LVT diode's |Vgs| of about 0.4 V no longer covers the load's drain voltage and the cascode's vdsat. Neither breaks a row yet (common-mode error 18.6 mV, phase margin 65.7 deg at ff_hot), and neither is fixed. Wider pair devices would lift the tails at some cost in common-mode margin.
