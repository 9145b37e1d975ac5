gistel
======

Capacitively coupled, fully differential front-end amplifier for SKY130
-----------------------------------------------------------------------

gistel amplifies a differential sensor signal by 20 dB with a -3 dB bandwidth that is trimmed to 1 MHz in production. It runs from 1.62 to 1.98 V and from -40 to 125 C and accepts an input at any DC level, because each input is coupled through a 2 pF MIM capacitor. The output common mode is set by the ``vocm`` pin. A 5-bit code, held in a serial register, scales every bias current of the amplifier and with it the bandwidth.

The core is a telescopic cascode OTA with an NMOS input pair, closed by 200 fF feedback capacitors. A MOS pseudo-resistor across each feedback capacitor sets the DC level of the OTA inputs, and a continuous-time differential-difference CMFB holds the outputs at ``vocm``.

Block diagram
-------------

::

              Cin 2 pF                                  Cf 200 fF, pseudores
    inp ------||------+----------------------------+------||------+------- outn
                      | xp                          |              |
                      +---------[   ota   ]---------+--------------+
                      | xn     telescopic cascode   |              |
    inn ------||------+----------------------------+------||------+------- outp
                                  ^          ^
                 vcmfb   cmfb ----+          |  vtail, vcasn, vcasp
                  (outp, outn, vocm)      biasgen <-- im -- trim_mirror <-- iref
                                                                  ^
                                  sclk, sdi, sle, rst_n --> trim_reg --> trim[4:0]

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
     - T-network pseudo-resistor (four back-to-back ``pfet_01v8`` sections from a held node) with the reset switches
   * - ``gistel``
     - ``spice/gistel.spice``
     - top level with the capacitor arrays and the wire loads of the routing between blocks
   * - ``trim_reg``
     - ``rtl/trim_reg.sv``
     - serial register holding the code, synthesised onto ``sky130_fd_sc_hd``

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
     - outp - outn = 10 (inp - inn) in band, 0.8 Vpp differential at full scale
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
   * - ``rst``
     - input
     - CMOS, active high
     - ties each OTA input to its output, held by the chip's power-on reset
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
     - load enable: an edge with ``sle`` high copies the shift register to ``trim``
   * - ``rst_n``
     - input
     - asynchronous reset, active low: clears the shift register and sets ``trim`` to 12
   * - ``sdo``
     - output
     - top bit of the shift register, for read-back
   * - ``trim[4:0]``
     - output
     - the code, to the amplifier's ``trim4`` to ``trim0``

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
     - from a reference referred to ``vdd``
   * - ``vocm``
     - 1.0 V
     -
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

Typical characteristics
-----------------------

.. figure:: closed_loop.png

   Closed-loop response at codes 0, 12 and 31, tt, 27 C, 1.8 V, extracted core (``make plots``).

.. figure:: bandwidth_code.png

   -3 dB bandwidth against code for tt, ss and ff transistors at 27 C and 1.8 V, extracted core (``make plots``).

.. figure:: input_noise.png

   Input-referred noise density at code 12, tt, extracted core, with the 1 kOhm sources (``make plots``).

.. figure:: thd_amplitude.png

   THD of a 20 kHz tone against differential output amplitude, Verilog-A model in the transistor feedback network, fitted at tt and at ss_hot (``make model-sweeps``).

Behavioural model
-----------------

``model/gistel_ota.va`` is a behavioural model of the OTA together with its CMFB, compiled by OpenVAF (``make build/model/gistel_ota.osdi``). It contains a transconductance limited by the tail current, an output resistance shaped as a soft clip of adjustable sharpness, an output capacitance, one non-dominant pole, the capacitance of each input, the output common mode held at ``vocm``, and input-referred white and flicker noise. ``spice/gistel_model.spice`` is the top level with the model in place of ``ota`` and ``cmfb``, and keeps the MIM capacitors, the pseudo-resistors and their bias as transistors.

The ``model`` bench fits the parameters at each corner from the extracted OTA with its own bias, CMFB and trim mirror, at the code that the production trim picks on the transistors. Gain, transconductance and output capacitance come from AC runs with 1 and 2 pF loads, the second pole from the phase at unity gain, the input capacitance at 1 MHz, the clip from 65 operating points of the differential output, and the noise from ``.noise``. It then runs the model in the feedback network and compares the trimmed bandwidth with the transistors'. Because gm, the load and the input capacitance are fitted at 1 MHz, where the bandwidth lies, the agreement shows that the fit is complete rather than that the model's structure holds far from that frequency.

.. list-table:: Model parameters at tt, code 12 (``signoff sim signoff/gistel.toml model --corner tt``)
   :header-rows: 1

   * - Parameter
     - Value
   * - DC gain
     - 74.3 dB
   * - gm
     - 107.3 uS
   * - GBW with 1 pF loads
     - 15.7 MHz
   * - output capacitance
     - 85.4 fF
   * - input capacitance
     - 452.7 fF
   * - second pole
     - 42.6 MHz
   * - soft clip, differential
     - 0.594 V, sharpness 5.77
   * - tail current, OTA and CMFB supply current
     - 9.66 uA, 21.8 uA
   * - input noise at 100 kHz
     - 31.0 nV/rtHz
   * - flicker corner
     - 18.3 kHz

The long linearity sweeps run on the model (``make model-sweeps``, results in ``doc/model_sweeps.csv`` with a line for every point, failures included). At 20 kHz the model's THD at 0.8 Vpp is -98.1 dB at tt and -78.8 dB at ss_hot, and it stays below -55 dB up to 1.1 Vpp at tt and 1.0 Vpp at ss_hot. The model leaves out the output stage's nonlinearity below its clip, so at 0.8 Vpp it reads 11 dB (tt) and 6 dB (ss_hot) better than the transistors in the ``thd`` bench. Against frequency at 0.8 Vpp every point from 5 to 200 kHz is below -55 dB. At ss_hot the 1 and 2 kHz points read -41.9 and -46.5 dB and are recorded as failures. At 125 C the pseudo-resistors' resistance is only a few times the reactance of the feedback capacitor at 1 kHz (see the ``stack_resistance`` row), so they carry a share of the feedback current and their own nonlinearity enters the loop. The output amplitude was also still drifting by 0.2 to 0.4 % over the measurement window. The specification's THD limit applies at 20 kHz.

Trim
----

The bandwidth is trimmed once, at 27 C and 1.8 V, by ``gistel/trim.py``. A 10 mV differential step is applied through 1 kOhm with 1 ns edges at each of the 32 codes, and the 10 to 90 % rise time of the differential output is measured. Each rise time is converted to a bandwidth with the rise-time-bandwidth product 0.3495, which was fitted at code 16 from the typical AC and step responses of the extracted core (``make rtbw``, recorded in ``gistel/rtbw.json``). The code whose estimate is nearest 1.000 MHz is chosen, and a tie goes to the lower code. One code step near code 12 moves the bandwidth by about 3 % (5 % at code 0 and 1.7 % at code 31, code table above), so the chosen code lands within about 1.5 % of 1 MHz at the trim conditions. With the code held, the bandwidth follows temperature and supply within the limits of the bandwidth row above.

Trim register
-------------

A write shifts five bits into the register on ``sdi``, most significant bit first, one on each rising edge of ``sclk`` while ``sle`` is low. ``sle`` is then raised for one more rising edge, which copies the five held bits to ``trim[4:0]`` without shifting, and is lowered before the next data edge. ``sdo`` carries the top bit of the shift register, so the previous contents come out on it, most significant bit first, during the next write. ``rst_n`` low clears the shift register and sets ``trim`` to 12 without a clock edge, and it must be released while ``sclk`` is idle.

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

The register is taken through the stock OpenROAD flow on ``sky130hd`` by ``make flow``, and its slack with a 5 % derate is in the table above. In the ``top`` bench the register is its gate-level netlist from Yosys on the kit's cell netlists, powered from ``vdd``. That bench ramps the supply with ``rst`` high and ``rst_n`` low, writes the code at 1 MHz through 1 kOhm with 1 ns edges, the data changing a quarter period after each falling clock edge, releases ``rst`` and then measures the gain of a 10 kHz tone. The ``trim_write`` row checks that the register holds the written code at every corner.

Conditions for use
------------------

Each output must be loaded with 1 pF, wiring and next stage included. The trim range covers process and this load. A lighter load raises the bandwidth of every code and the crossover of the common-mode loop, so a lighter next stage must be made up with added capacitance.

``rst`` must be held high from the start of the supply ramp until at least 20 us after it ends, as a power-on reset does, and the input must be at rest when ``rst`` is released. While ``rst`` is high each input capacitor charges to the input of that moment, so a release under signal leaves an output offset of ten times the input's deviation, which decays only with the pseudo-resistance and Cf (about 0.1 s at tt, from the 496 Gohm that ``signoff sim signoff/gistel.toml pseudores --corner tt`` gives, and far longer when cold).

An input overload that pulls both inputs toward a rail turns the input pair off, and the pseudo-resistors alone take more than a millisecond to restore it (review finding Q5, from the reviewer's own deck at ss_cold). A ``rst`` pulse of 10 us with the input at rest recovers the amplifier, which the ``overload_recovery`` row holds.

The code is written through ``trim_reg`` as five data edges and one load edge. A load edge alone copies the shift register again and does not change it.

Known limitations
-----------------

Under a full-swing output the CMFB pairs leave their linear range at the peaks, and the output common mode falls by up to 44.0 mV at ss_cold (``cm_shift_mv`` of ``signoff sim signoff/gistel.toml thd``, extracted core), inside the 50 mV common-mode limit. Three attempts at a wider range each raised the static common-mode error beyond that limit, so the shift is a property of this CMFB.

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
