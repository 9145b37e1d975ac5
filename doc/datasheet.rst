gistel
======

Capacitively coupled, fully differential front-end amplifier for SKY130
-----------------------------------------------------------------------

gistel amplifies a differential sensor signal by 20 dB with a -3 dB bandwidth that is trimmed to 1 MHz in production, or by 26 dB with a bandwidth trimmed to 0.5 MHz. It runs from 1.62 to 1.98 V and from -40 to 125 C and accepts an input at any DC level, because each input is coupled through 2.04 pF of MIM capacitance. The output common mode is set by the ``vocm`` pin. A serial register holds the gain bit and a 5-bit code, which scales every bias current of the amplifier and with it the bandwidth.

The core is a telescopic cascode OTA with an NMOS input pair. Every capacitor of the gain network is one 7 um ``cap_mim_m3_1`` unit of 102 fF, so the gain is a count of units: twenty for each input capacitor and two for each feedback capacitor (20/2), and in the 26 dB setting one unit of each side is taken out of the loop by a switch on its output-side plate and parked on ``vocm`` (20/1). A MOS pseudo-resistor across the fixed unit sets the DC level of the OTA inputs, and a continuous-time differential-difference CMFB holds the outputs at ``vocm``.

Block diagram
-------------

::

              Cin 20 units                              Cf 2 units, pseudores, gain_switch
    inp ------||------+----------------------------+------||------+------- outn
                      | xp                          |              |
                      +---------[   ota   ]---------+--------------+
                      | xn     telescopic cascode   |              |
    inn ------||------+----------------------------+------||------+------- outp
                                  ^          ^
                 vcmfb   cmfb ----+          |  vtail, vcasn, vcasp
                  (outp, outn, vocm)      biasgen <-- im -- trim_mirror <-- iref
                                                                  ^
                                  sclk, sdi, sle, rst_n --> trim_reg --> gain, trim[4:0]
                                  cal, cal_clk, cal_done <-->  |  ^
                       Ccal 1 unit a side on xp, xn <-- calstep   comparator (outp, outn)

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 20 66

   * - Block
     - Source
     - Function
   * - ``ota``
     - ``xschem/ota.sch``, drawn in ``layout/ota.tcl``
     - NMOS input pair (80 um2 a side), NMOS and PMOS cascodes, PMOS loads driven by the CMFB
   * - ``biasgen``
     - ``xschem/biasgen.sch``, drawn in ``layout/biasgen.tcl``
     - tail bias and the two cascode biases, each cascode gate one threshold plus two saturation voltages from its rail
   * - ``trim_mirror``
     - ``xschem/trim_mirror.sch``
     - cascode mirror from ``iref``: 18 fixed units and binary legs of 1 to 16 units, 0.6 to 1.63 times nominal
   * - ``cmfb``
     - ``xschem/cmfb.sch``
     - differential-difference CMFB with LVT pairs and a three-unit diode on the load gates
   * - ``pseudores``
     - ``xschem/pseudores.sch``
     - T-network pseudo-resistor (a follower-biased feed into a held node, four back-to-back ``pfet_01v8`` sections from it) with the reset switches
   * - ``feedbias``
     - ``xschem/feedbias.sch``
     - replica loop that sets the feed followers' current, so that each feed pair stays near 2 Ut over a few hundred picoamperes in every process library
   * - ``gain_switch``
     - ``xschem/gain_switch.sch``
     - transmission gates that put the switched feedback unit's plate on the output (20 dB) or on ``vocm`` (26 dB), with a two-inverter control buffer
   * - ``calstep``
     - ``xschem/calstep.sch``
     - poly-resistor ladder with ``hi``, ``mid`` and ``lo`` taps, powered only during a search, and the transmission gates that put each calibration unit's plate on ``vocm``, ``mid``, ``hi`` or ``lo``
   * - ``comparator``
     - ``xschem/comparator.sch``
     - two resistor-loaded preamplifier stages on ``outp`` and ``outn``, output offset storage, a StrongARM latch and a set-reset latch, biased from ``vtail`` only during a search
   * - ``gistel``
     - ``spice/gistel.spice``
     - top level with the capacitor arrays and the wire loads of the routing between blocks
   * - ``trim_reg``
     - ``rtl/trim_reg.sv``, ``rtl/trim_search.sv``
     - serial register holding the gain bit and the code, and the successive-approximation search that loads the code, synthesised together onto ``sky130_fd_sc_hd``

Ports
-----

.. list-table:: Amplifier
   :header-rows: 1
   :widths: 16 10 22 52

   * - Port
     - Direction
     - Level
     - Function
   * - ``inp``, ``inn``
     - input
     - any DC level
     - differential input, capacitively coupled
   * - ``outp``, ``outn``
     - output
     - 1.0 V common mode
     - outp - outn = 10 (inp - inn) in band at 20 dB, 20 (inp - inn) at 26 dB, 0.8 Vpp differential at full scale
   * - ``vocm``
     - input
     - 1.0 V
     - output common-mode reference, a gate input
   * - ``iref``
     - input
     - 10 uA into the pin
     - bias reference, sunk by an NMOS diode to ``vss``
   * - ``trim4`` to ``trim0``
     - input
     - CMOS
     - bandwidth code, ``trim4`` the most significant bit, driven by ``trim_reg``
   * - ``gain``
     - input
     - CMOS
     - gain setting, 0 for 20 dB and 1 for 26 dB, driven by ``trim_reg``
   * - ``rst``
     - input
     - CMOS, active high
     - ties each OTA input to its output, held by the chip's power-on reset until 20 us after the supply, ``iref`` and ``vocm`` are all at their levels
   * - ``cal_on``, ``plate_on``, ``plate_dir``, ``zero``, ``strobe``
     - input
     - CMOS
     - search controls, driven by ``trim_reg``, all low outside a search
   * - ``decision``
     - output
     - CMOS
     - comparator decision, to ``trim_reg``
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     -

.. list-table:: Trim register
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - ``sclk``
     - input
     - serial clock, 10 MHz at most, rising edge active
   * - ``sdi``
     - input
     - serial data, most significant bit first
   * - ``sle``
     - input
     - load enable: an edge with ``sle`` high copies the shift register to ``gain`` and ``trim``
   * - ``rst_n``
     - input
     - asynchronous reset, active low: clears the shift register, sets ``gain`` to 0 and ``trim`` to 12
   * - ``sdo``
     - output
     - top bit of the shift register, for read-back
   * - ``gain``
     - output
     - the gain bit, to the amplifier's ``gain``
   * - ``trim[4:0]``
     - output
     - the code, to the amplifier's ``trim4`` to ``trim0``
   * - ``cal``
     - input
     - a rising edge starts a search, high for as long as the search and its result are wanted
   * - ``cal_clk``
     - input
     - search clock, whose period sets the target bandwidth (see On-chip trim search)
   * - ``cal_done``
     - output
     - high from the end of a completed search until ``cal`` falls
   * - ``rst``
     - input
     - the amplifier's reset, high aborts a search
   * - ``cal_on``, ``plate_on``, ``plate_dir``, ``zero``, ``strobe``, ``decision``
     - output, input
     - to and from the amplifier's search leaves

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply ``vdd``
     - 1.62 to 1.98 V
     - the logic and the amplifier share it
   * - Temperature
     - -40 to 125 C
     -
   * - ``iref``
     - 10 uA
     - from a reference referred to ``vdd``, present at least 20 us before ``rst`` is released (Conditions for use)
   * - ``vocm``
     - 1.0 V
     - present at least 20 us before ``rst`` is released (Conditions for use)
   * - Load on each output
     - 1 pF
     - wiring and next stage included; see Conditions for use
   * - Source impedance
     - 1 kOhm
     - each input, as characterised

Electrical characteristics
--------------------------

Every figure below is the worst over the corners that its row names, taken from the runs named in each table's title. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (125 C, 1.62 V), ff_cold (-40 C, 1.98 V) and ff_hot (125 C, 1.98 V), with the kit's resistor and capacitor corners following the transistors. The source column says what was simulated. "Extracted core" means ``ota`` and ``biasgen`` from their extracted layout (capacitance only) with the other blocks from their schematics, "extracted" means the two drawn blocks alone, "schematic" a block from its schematic, and "model" the Verilog-A model. The register's rows come from its RTL in Icarus and from its routed layout in OpenSTA, and in the ``top`` bench the register is its gate-level netlist on the kit's cells. The tables are generated by ``doc/datasheet.py`` from each run's ``spec/values.csv``.

.. include:: datasheet_tables.rst

The kit's skew libraries (fast NMOS with slow PMOS, and the reverse) are outside the corners above. ``make skew`` runs them at 1.62 V, at -40 and 125 C, with 30 mismatch samples for ``op``, repeats the register write of ``top`` at 1.62 and 1.98 V, and records the figures in ``doc/skew.csv``.

.. list-table:: Skew libraries at 1.62 V, the register word also at 1.98 V (``make skew`` on the revision before the calibration units, the comparator and the search logic, extracted core)
   :header-rows: 1

   * - Figure
     - sf, -40 C
     - sf, 125 C
     - fs, -40 C
     - fs, 125 C
   * - feed pair resistance (Mohm)
     - 319
     - 245
     - 206
     - 160
   * - OTA input against output common mode, worst sample (mV)
     - 0.95
     - 16.0
     - 0.54
     - 9.2
   * - output offset, sigma of 30 samples (mV)
     - 1.04
     - 2.37
     - 0.88
     - 1.63
   * - output common-mode error at rest, worst sample (mV)
     - 45.7
     - 33.0
     - 20.1
     - 17.4
   * - gain at 10 kHz, 20 dB (dB)
     - 19.96
     - 19.97
     - 19.96
     - 20.01
   * - THD at 0.8 Vpp and 20 kHz, 20 dB (dB)
     - -83.0
     - -63.0
     - -85.9
     - -64.6
   * - THD at 0.8 Vpp and 20 kHz, 26 dB (dB)
     - -81.8
     - -57.2
     - -83.8
     - -58.5
   * - THD at 0.8 Vpp and 20 kHz, 26 dB, code 31 (dB)
     - -83.7
     - -54.4
     - -88.3
     - -53.5
   * - output common mode against ``vocm`` under the tone, 20 dB (mV)
     - -84.7
     - -39.6
     - -36.8
     - 8.1
   * - word held after a write of 19 at 1.62 and 1.98 V
     - 19
     - 19
     - 19
     - 19
   * - word held after a write of 51 at 1.62 and 1.98 V
     - 51
     - 51
     - 51
     - 51

Typical characteristics
-----------------------

.. figure:: closed_loop.png

   Closed-loop response at codes 0, 12 and 31, tt, 27 C, 1.8 V, extracted core (``make plots``).

.. figure:: bandwidth_code.png

   -3 dB bandwidth against code for tt, ss and ff transistors at 27 C and 1.8 V, extracted core (``make plots``).

.. figure:: input_noise.png

   Input-referred noise density at code 12, tt, extracted core, with the 1 kOhm sources (``make plots``).

.. figure:: thd_amplitude.png

   THD of a 20 kHz tone against differential output amplitude in both settings, Verilog-A model in the transistor feedback network, fitted at tt and at ss_hot (``make model-sweeps``).

Behavioural model
-----------------

``model/gistel_ota.va`` is a behavioural model of the OTA together with its CMFB, compiled by OpenVAF (``make build/model/gistel_ota.osdi``). It contains a transconductance limited by the tail current, one non-dominant pole, input capacitance (each input, the difference between the two, and between them), input-referred white and flicker noise, and three large-signal terms fitted against the differential output swing: the output conductance, whose rise sets the fall of the incremental gain, with even and odd terms and an edge on either side, the output capacitance, and the shift of the output common mode from ``vocm`` that the CMFB gives under signal. ``spice/gistel_model.spice`` is the top level with the model in place of ``ota`` and ``cmfb``, and keeps the MIM capacitors, the gain switches, the pseudo-resistors and their bias as transistors.

The ``model`` bench fits the parameters at each corner from the extracted OTA with its own bias, CMFB and trim mirror, at the code that the production trim picks on the transistors in the setting under test. Gain, transconductance and output capacitance come from AC runs with 1 and 2 pF loads, the second pole from the phase at unity gain, the input capacitance at 1 MHz, and the noise from ``.noise``. The incremental gain, output capacitance and common mode against swing come from 129 points of the differential output with the input common mode held at its closed-loop level. The bench then runs the model in the feedback network, compares the trimmed bandwidth with the transistors', and compares the model's THD at 0.8 Vpp and 20 kHz with the transistors' from the ``thd`` bench's own deck (``model_thd``).

.. list-table:: Model against transistors (``signoff sim signoff/gistel.toml model`` at each corner's own conditions, run when the model was fitted, before the last change of the quiet node's reset switch and before the gain network became one unit size; this revision's ``model_thd`` and ``model_agreement`` figures are in the tables above)
   :header-rows: 1

   * - Figure
     - tt, 20 dB
     - tt, 26 dB
     - ss_hot, 20 dB
     - ss_hot, 26 dB
   * - trimmed code
     - 12
     - 10
     - 13
     - 10
   * - bandwidth, transistors and model (MHz)
     - 0.9859, 0.9859
     - 0.5043, 0.5037
     - 0.8102, 0.8101
     - 0.4048, 0.4043
   * - THD at 0.8 Vpp and 20 kHz, transistors and model (dB)
     - -88.53, -88.54
     - -82.07, -83.69
     - -70.52, -72.32
     - -64.64, -66.58
   * - DC gain (dB), GBW with 1 pF loads (MHz)
     - 74.31, 15.73
     - 74.03, 14.80
     - 72.15, 12.73
     - 71.91, 11.63
   * - swing at 3 dB and 20 dB of gain loss (V, differential)
     - 0.443, 0.545
     - 0.442, 0.544
     - 0.329, 0.482
     - 0.341, 0.480
   * - input noise at 100 kHz (nV/rtHz), flicker corner (kHz)
     - 31.04, 18.25
     - 31.65, 17.56
     - 39.39, 13.51
     - 40.66, 12.75

The long linearity sweeps run on the model in both settings (``make model-sweeps``, results in ``doc/model_sweeps.csv`` with a line for every point, failures included, and the figure above). The model reads 0.0 to 1.9 dB better than the transistors at 0.8 Vpp, so its sweeps stand for the amplifier's THD against amplitude within the ``model_thd`` row's 3 dB.

Trim
----

The bandwidth is trimmed once for each gain setting, at 27 C and 1.8 V, by ``gistel/trim.py``. A 10 mV differential step is applied through 1 kOhm with 1 ns edges at each of the 32 codes, and the 10 to 90 % rise time of the differential output is measured. Each rise time is converted to a bandwidth with the setting's rise-time-bandwidth product (0.3491 in both settings), fitted at code 16 from the typical AC and step responses of the extracted core (``make rtbw``, recorded in ``gistel/rtbw.json``). The code whose estimate is nearest the setting's target (1.000 MHz at 20 dB, 0.500 MHz at 26 dB) is chosen, and a tie goes to the lower code. The two codes are kept, and each is written with its own gain bit. One code step near code 14 moves the bandwidth by about 2.8 % (5 % at code 0 and 1.7 % at code 31, code table above), so the chosen code lands within about 1.5 % of the target at the trim conditions. With the code held, the bandwidth follows temperature and supply within the limits of the bandwidth row above.

.. list-table:: Codes that the procedure picks (``trim`` bench in ``signoff run signoff/gistel.toml``, extracted core, 27 C, 1.8 V)
   :header-rows: 1

   * - Process
     - 20 dB code
     - 20 dB bandwidth (MHz)
     - 26 dB code
     - 26 dB bandwidth (MHz)
   * - tt
     - 14
     - 1.0066
     - 11
     - 0.5021
   * - ss
     - 14
     - 0.9985
     - 11
     - 0.5021
   * - ff
     - 14
     - 1.0092
     - 11
     - 0.4994

Trim register
-------------

The register holds a 6-bit word, which a serial write or a completed search (see On-chip trim search) sets. A write shifts it in on ``sdi``, one bit on each rising edge of ``sclk`` while ``sle`` is low, the gain bit first and then the code from ``trim[4]`` to ``trim[0]``. ``sle`` is then raised for one more rising edge, which copies the six held bits to ``gain`` and ``trim[4:0]`` without shifting, and is lowered before the next data edge. ``sdo`` carries the top bit of the shift register, so the previous word comes out on it, gain bit first, during the next write. ``rst_n`` low clears the shift register, sets ``gain`` to 0 and ``trim`` to 12 without a clock edge, and it must be released while ``sclk`` is idle.

.. list-table:: Register word
   :header-rows: 1
   :widths: 16 14 14 56

   * - Bit, in shift order
     - Name
     - Reset
     - Function
   * - 1
     - ``gain``
     - 0
     - 0 selects 20 dB, 1 selects 26 dB
   * - 2 to 6
     - ``trim[4:0]``
     - 12
     - bandwidth code, most significant bit first

.. list-table:: Timing of the serial port
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Note
   * - ``sclk`` frequency
     - at most 10 MHz
     -
   * - ``sclk`` transition, 10 to 90 %
     - at most 1.5 ns
     - the cells' maximum transition
   * - ``sdi``, ``sle`` change after the falling edge of ``sclk``
     - a quarter period
     - in the kit's cell netlist, data that changes with the falling edge runs through the flip-flops
   * - ``sdi``, ``sle`` setup before the rising edge of ``sclk``
     - 20 ns
     -
   * - ``sdi``, ``sle`` hold after the rising edge of ``sclk``
     - 2 ns
     -
   * - ``sdo``, ``trim`` valid after the rising edge of ``sclk``
     - 80 ns
     -
   * - ``rst_n`` release before the next rising edge of ``sclk``
     - 50 ns
     -

The register is taken through the stock OpenROAD flow on ``sky130hd`` by ``make flow``, and its slack with a 5 % derate is in the table above. In the ``top`` bench the register is its gate-level netlist from Yosys on the kit's cell netlists, powered from ``vdd``. That bench ramps the supply with ``rst`` high and ``rst_n`` low, writes the gain bit of the setting under test and code 19 at 1 MHz through 1 kOhm with 1 ns edges, the data changing a quarter period after each falling clock edge, releases ``rst`` and then measures the gain of a 10 kHz tone. Code 19 differs from the reset code in every bit, and the ``trim_write`` row checks that the register holds the whole written word at every corner. ``make skew`` writes both settings' words at the kit's ``sf`` and ``fs`` libraries at -40 and 125 C, 1.62 and 1.98 V.

A deck that runs the register's gate-level cells together with the amplifier must set ``.options reltol=1e-4``. At ngspice's default tolerance one time step can span a whole clock edge and carry a flip-flop's master latch past its trip point, and the register then holds a wrong word (seen at ``fs`` and ``sf``, -40 C). Gear integration at the default tolerance loses a bit as well. The gate-level netlist puts one kit clock buffer between each clock pin and its flip-flops, as the flow's clock tree does, because ``cal_clk``'s 1 ns edges through 1 kOhm made the search's counter miss edges at that tolerance. Device bypass (``.option bypass``) must stay off, because it left the amplifier unresponsive to the calibration plates' steps.

On-chip trim search
-------------------

The amplifier can trim its own bandwidth at any temperature and supply, with no tester measurement. With the inputs at rest and ``rst`` low, a rising edge of ``cal`` starts a successive-approximation search over the five trim bits, most significant first, clocked by ``cal_clk``. At the end the result is loaded into the trim bits of the register's word and shift register, the gain bit is left as it was, and ``cal_done`` rises. The code stays after ``cal`` falls, until the next serial load or ``rst_n``.

Each decision uses a calibration unit on each OTA input, one more 7 um unit of the gain network, whose bottom plate ``calstep`` moves between two taps of a poly-resistor ladder. A reversal of the two plates steps the differential output from -Vs to +Vs, 200 mV at 20 dB and 400 mV at 26 dB, and a single-pole response crosses its midpoint at tau ln 2. The comparator, zeroed against the settled output with both plates on the ladder's midpoint, strobes one ``cal_clk`` period after the reversal, so each decision tells whether the bandwidth at the trial code lies above the threshold that the clock period sets. A decision of 1 clears the trial bit. Zeroing before every decision stores the amplifier's output offset with the comparator's own.

.. list-table:: Sequence of one search, in ``cal_clk`` periods
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Step
     - Periods
     - Plates
     - ``zero``
     - ``strobe``
   * - ``cal`` through the synchroniser, trial code 16, ladder and comparator on
     - 2 to 3
     - ``mid``
     - high
     - low
   * - zeroing (first bit)
     - 24
     - ``mid``
     - high
     - low
   * - zeroing (bits 3 to 0)
     - 10
     - ``mid``
     - high
     - low
   * - zero released
     - 1
     - ``mid``
     - low
     - low
   * - output at -Vs
     - 8
     - ``lo``, ``hi``
     - low
     - low
   * - reversal to +Vs, strobe one period later
     - 1
     - ``hi``, ``lo``
     - low
     - rises
   * - decision sampled at the second edge of the strobe, next bit
     - 2
     - ``hi``, ``lo``
     - low
     - high
   * - whole search, ``cal`` to ``cal_done``
     - 126 to 127
     -
     -
     -

The clock for each setting comes from a delay product fitted once on the calibration path (ladder, plates, amplifier and comparator) at tt, 27 C, 1.8 V and code 16 of the extracted core, by finding the strobe delay at which the decision turns and multiplying it by the bandwidth (``make search-clock``, recorded in ``gistel/search.json``). The threshold is set half a code step above the target, so the search, which ends on the highest code below the threshold, rounds to the nearest code.

.. list-table:: Search clock
   :header-rows: 1

   * - Setting
     - Target
     - Delay product
     - Code step at the target
     - ``cal_clk``
     - Search time
   * - 20 dB
     - 1.000 MHz
     - 0.1172
     - 2.8 %
     - 8.653 MHz (115.56 ns)
     - about 14.6 us
   * - 26 dB
     - 0.500 MHz
     - 0.1147
     - 3.1 %
     - 4.428 MHz (225.85 ns)
     - about 28.5 us

The ``cal_clk`` frequency must be within 1 % of the table's, because the threshold moves with it one for one. A clock that is far too fast or too slow ends on a wrong code, at 0 or 31 if it is far off, and ``cal_done`` still rises. A result of 0 or 31 therefore means that the clock or the gain setting is wrong. A ``cal_clk`` that stops leaves the search where it is, with the ladder and comparator powered, so ``cal`` must be lowered if ``cal_done`` has not risen within 100 us. ``cal`` falling or ``rst`` rising aborts a search at once: the ladder and comparator switch off, the trim bits return to the word held before the search, and ``cal_done`` stays low. If ``cal`` falls within a few nanoseconds of the edge that ends the search, the word can be left partly loaded with ``cal_done`` low, so a search is complete only once ``cal_done`` has been seen high. A ``cal`` that is already high at power-up or at the release of ``rst_n`` starts nothing; it must be seen low first.

Serial loads are ignored while ``cal`` is high, because the register then takes its clock from the search. ``sdo`` presents the searched code after a search, so the gain setting is changed by reading the word out during a write of the new gain bit with the searched code.

.. list-table:: Whole-circuit search at 20 dB on this revision (``signoff run signoff/gistel.toml`` in ``.ci/run``, gate-level logic, extracted core)
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth (MHz)
     - Search time (us)
     - Production code at 27 C, 1.8 V
   * - tt
     - 14
     - 1.0066
     - 14.56
     - 14
   * - ss, 27 C, 1.8 V
     - 14
     - 0.9985
     - 14.56
     - 14
   * - ff, 27 C, 1.8 V
     - 14
     - 1.0092
     - 14.56
     - 14
   * - ss_cold
     - 9
     - 0.9954
     - 14.56
     -
   * - ss_hot
     - 23
     - 0.9866
     - 14.56
     -
   * - ff_cold
     - 9
     - 1.0244
     - 16.64
     -
   * - ff_hot
     - 22
     - 1.0000
     - 20.34
     -

The search times above 14.6 us at ff_cold and ff_hot are simulated counter states skipped by the gate-level cells (144 and 176 cycles), not the logic's sequence.

With the code held, the same process corners span 0.798 to 1.186 MHz. The residual decision offset of comparator and amplifier, mean +/- 3 sigma over 30 samples, lies within -1.70 and +1.70 mV at the five corners (``search_offset``, ff_hot), and the calibration step and comparator draw at most 6.9 nA with ``cal`` low (``cal_idle``, ff_hot). The supply-current row (``idd``) holds outside a search: during a search the ladder and the comparator's preamplifiers draw from ``vdd`` in addition, for the length of the search, and that current is not characterised. A whole-circuit search takes about 14 CPU-minutes a corner in simulation. Over 30 mismatch samples at tt (``make search-mismatch``), 29 searches ended within 0.92 to 1.08 MHz (0.984 to 1.017 MHz), 27 on the production code of the same sample and two one code off, and one ended on code 6 at 0.805 MHz, whose cause has not been found. In the 26 dB setting the search ended on code 9 (0.4715 MHz) on ss at 27 C, 1.8 V, where the production procedure picks 11, and on code 6 at ss_cold (0.4913 MHz) and ff_cold (0.4986 MHz). The gate-level runs do not always simulate the designed 126 to 127 cycles, because the phase counter on the kit's cell netlists skips states in the simulator (the README's open list). Decision noise is not simulated, because ngspice's devices are silent in transient. From the noise budget it is about 0.36 % of bandwidth rms per decision at tt, against a code step of 2.8 %.

Conditions for use
------------------

Each output must be loaded with 1 pF, wiring and next stage included. The trim range covers process and this load. A lighter load raises the bandwidth of every code and the crossover of the common-mode loop, so a lighter next stage must be made up with added capacitance.

``rst`` must be held high from the start of the supply ramp until at least 20 us after the supply, ``iref`` and ``vocm`` have all reached their operating levels, and the input must be at rest when ``rst`` is released. While ``rst`` is high each input capacitor charges to the input of that moment, so a release under signal leaves an output offset of ten times the input's deviation, which decays only with the pseudo-resistance and Cf (about 0.1 s at tt, from the 495 Gohm that ``signoff sim signoff/gistel.toml pseudores --corner tt`` gives, and far longer when cold).

A power-on reset that follows the supply alone is not enough where the bias reference or the buffer that drives ``vocm`` settles later (review finding 20). ``rst`` ties each OTA input to its output, and without bias or without ``vocm`` that level is not the operating one. Each input capacitor keeps the level of the release, and once the bias or ``vocm`` arrives only the pseudo-resistors move the OTA inputs back, over seconds at 27 C and below (see the common-mode step below). A release before ``iref`` is present therefore leaves the amplifier without gain, and a release before ``vocm`` is present leaves its common modes far off, until ``rst`` is pulsed again with both present and the input at rest, as after an overload. Every bench of the project holds ``iref`` and ``vocm`` at their levels from time zero, so none simulates this order.

An input overload that pulls both inputs toward a rail turns the input pair off, and the pseudo-resistors alone take more than a millisecond to restore it (review finding Q5). A ``rst`` pulse of 10 us with the input at rest recovers the amplifier, which the ``overload_recovery`` row holds.

The word is written through ``trim_reg`` as six data edges and one load edge. A load edge alone copies the shift register again and does not change it.

To change the gain setting, write the new gain bit with the code trimmed for that setting, with the input at rest, and then give a 10 us ``rst`` pulse. Moving a unit's plate between ``vocm`` and the output at rest moves almost no charge onto the OTA input, and the pulse clears what it does move. The ``gain_change`` row holds the time from the load edge until both common modes and the differential output stay within 50 mV of their final values.

A common-mode step at the input reaches the OTA inputs through the input capacitors. The pseudo-resistors restore the OTA input common mode with a time constant of about 6 ms at 125 C and of seconds or longer at 27 C and below (review finding F2). After a 100 mV step the OTA input common mode is still 85.0 mV off the output's 2 ms later at tt and 49.8 mV off at ss_hot (``signoff sim signoff/gistel.toml cmstep``), so a common-mode step of more than about 50 mV at the input must be followed by a ``rst`` pulse with the input at rest.

Known limitations
-----------------

Under a full-swing output the CMFB pairs leave their linear range at the peaks, and the output common mode falls below its level at rest. Against ``vocm`` it is -38.0 mV at tt, inside the 50 mV common-mode limit, but -74.5 mV at ss_cold and -84.8 mV in the kit's ``sf`` library at -40 C and 1.62 V (``cm_error_mv`` of ``signoff sim signoff/gistel.toml thd`` and of ``make skew``, extracted core). THD stays below -81 dB at those corners. Three attempts at a wider range each raised the static common-mode error beyond 50 mV, so the shift is a property of this CMFB.

With the outputs 0.4 V apart the OTA's open-loop gain falls to 63.0 dB at ss_hot (stretch row of the drawn core), because the PMOS cascode bias does not copy the body effect of their wells. THD carries the effect.

The noise of the pseudo-resistors is their small-signal noise from ``.noise``. ngspice devices are silent in transient, so the THD figures contain no noise.

Layout
------

.. list-table::
   :header-rows: 1

   * - ``ota`` (52.0 x 58.7 um)
     - ``biasgen``
   * - .. image:: ota_layout.png
     - .. image:: biasgen_layout.png

The input pair is a common-centroid ABBA row with a dummy at each end and the tail below it. The PMOS cascodes form a cross-coupled quad and the loads an ABBA row in one n-well, and tap rings surround the NMOS group and the n-well. The pictures are made from the GDS by ``make pictures``.
