sugarbias datasheet
===================

sugarbias is a constant-gm bias generator for SKY130. A beta-multiplier reference sets a current of about 10 uA whose reference device M1 has a transconductance near 1/R, with R a res_high_po resistor of about 10 kOhm. Eight cascoded nfet sinks and eight cascoded pfet sources copy that current. An nfet of M1's size biased from a sink therefore has a gm that follows the resistor rather than mobility and threshold, so every amplifier biased from the generator keeps its gm within the spread of one resistor. A four-bit trim of the resistor takes its process spread out of gm. The generator runs from 1.62 to 1.98 V over -40 to 85 C and has a power-down pin. PD and the trim pins are driven from a logic supply of their own.

Operation
---------

M1 (one unit) and M2 (four units) share the gate VBN. M2's source sits on R, so the loop settles where the extra overdrive of M1 equals the drop across R, which makes gm1 about 0.82/R over every corner. The pfet pair M3 and M4 closes the loop, M4 as a diode through its cascode. Every unit is two parallel half-width devices, so that each output can be drawn common-centroid.

The nfet cascodes M1C and each sink cascode take their gate from VCN, an nfet diode run at about five times the unit's current density, which holds every sink unit at the same Vds as M1. M2 has its own cascode on VCR, which holds Vds(M2) near 0.2 V, because the long nfet bins of the PDK are limited by DIBL at any length. Every pfet cascode has its gate at VSS, so every pfet unit sees the same Vsd at any supply and the mirror ratios do not move with the supply.

R is 19 fixed segments in series with four binary trim sections at its VSS end. Each section has an nfet switch across it, and a high TRIM bit opens that switch and puts the section in, so a higher code gives a larger R and a lower current. One step of the code moves R by about 3.1% at tt. Code 7 is the default, and every figure of this datasheet is taken at code 7 unless it names another code. The register that loads the code is not part of this release, so TRIM0 to TRIM3 are pins of the generator.

At power-up a leaker gated by VCN pulls the start-up node SU high and an injector pulls VBP down until the core conducts. A sensor gated by VBN, in series with a cascode gated by VCN, then clears SU. A bleed of about 650 kOhm lets VCN fall whenever the supply collapses, so the sensor opens and the start-up acts again after a supply dip, even while the bank gates still hold VBN. Power-down clamps VBN, VCN and VCR to VSS through resistors and VBP to VDD, opens the leaker and clamps SU, so on release the core is in its zero state and starts again as at power-up. PD and each TRIM pin enter through a long-channel inverter, which draws almost nothing when the logic supply lies up to 0.36 V below VDD.

The outputs overshoot during start-up and settle within about 3 us. The peak output current is 23.4 to 36.4 uA after a 1 us ramp or PD release at the three corners (extracted, sign-off run of 2026-12-25). The peak is larger at the 1.98 V, -40 C crossings than at the three corners, so a load that cannot take the overshoot should be held off until the start-up delay has passed.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and return
   * - PD
     - input
     - power-down, active high, from the logic supply, must be driven
   * - ISNK0 to ISNK7
     - output
     - 10 uA into the pin
   * - ISRC0 to ISRC7
     - output
     - 10 uA out of the pin
   * - TRIM0 to TRIM3
     - input
     - trim code, TRIM3 the most significant bit, from the logic supply, default code 7, must be driven

The SPICE port order is ``VDD VSS PD ISNK0 .. ISNK7 ISRC0 .. ISRC7 TRIM0 .. TRIM3``, the same as the order of the labelled ports of the drawn top.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - ramps of 1 us and 1 ms, 5 us dips to 0.7 V and drops to 0 V for up to 1 ms were simulated
   * - Temperature
     - -40 to 85 C
     -
   * - Sink pin voltage
     - 0.5 to 1.3 V
     - the current holds within 2% there, and is flat from about 0.3 V
   * - Source pin voltage
     - 0.3 to 1.0 V
     - the current holds within 2% there at 1.62 V, and is flat to about VDD - 0.3 V
   * - Logic supply
     - 1.62 to 1.98 V
     - independent of VDD, for the standard cells that drive PD and TRIM0 to TRIM3
   * - PD, TRIM0 to TRIM3
     - 0 or the logic supply
     - driven by standard cells, never left open
   * - Load of each output
     - 0.2 pF and the amplifier's own device
     - the benches load every sink with an nfet follower and every source with an nfet diode

The logic supply must be up and the code loaded before the outputs are used. Without the logic supply, PD and every TRIM pin read as low, so the generator runs at code 0 (15.4 uA at tt) and cannot be powered down.

Every output is meant to feed a diode or a cascode of an amplifier's own mirror. The figures below hold for outputs that stay in the pin voltage ranges above.

Performance
-----------

The sign-off run of ``.ci/run`` in a clean clone on 2026-12-25 (``make check``, 626 s on eight cores) gives the figures below over the tt, slow (ss, 1.62 V, -40 C, low R, logic supply 1.98 V) and fast (ff, 1.98 V, 85 C, high R, logic supply 1.62 V) corners, at code 7 unless a row names the trim. Every figure is from one extraction of the drawn top (capacitance only), except the start-up path current, which is a device current inside the core and is read on the schematic, and the model's agreement, which compares the model with the extracted top. PD and TRIM0 to TRIM3 are driven in every bench by sky130_fd_sc_hd__buf_1 on the logic supply, taken from the kit's layout with its capacitance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
     - From
   * - Output current of every output, held at 0.9 V
     - 9.2 to 10.8 uA
     - 9.93 to 10.06 uA
     - tt
     - extracted
   * - gm of the test device against its typical value
     - within 25%
     - +20.8%
     - slow
     - extracted
   * - gm of the test device, every one of 40 mismatch samples (own row)
     - within 25%
     - +24.1%
     - slow
     - extracted
   * - Mismatch sigma, worst of the eight sinks (40 samples)
     - 1.0%
     - 0.49%
     - slow
     - extracted
   * - Mismatch sigma, worst of the eight sources (40 samples)
     - 1.0%
     - 0.71%
     - slow
     - extracted
   * - Output change over 1.62 to 1.98 V
     - 2%
     - 0.21%
     - slow
     - extracted
   * - Sink change over 0.5 to 1.3 V, 1.62 V, -40 C
     - 2%
     - 0.052%
     - slow
     - extracted
   * - Source change over 0.3 to 1.0 V, 1.62 V, -40 C
     - 2%
     - 0.0021%
     - slow
     - extracted
   * - Settling to 90% after a 1 us supply ramp
     - 10 us
     - 2.83 us
     - slow
     - extracted
   * - Settling to 90% after a 1 ms supply ramp
     - 10 us
     - 0 us
     - every corner
     - extracted
   * - Settling to 90% after PD release
     - 10 us
     - 2.30 us
     - slow
     - extracted
   * - Settling with 2 pF across R
     - 10 us
     - 2.84 us
     - slow
     - extracted
   * - Ripple with 2 pF across R, peak to peak
     - 1%
     - 2.1e-6%
     - slow
     - extracted
   * - Settling and ripple with 30 pF across R (own rows)
     - 10 us, 1%
     - 4.20 us, 2.1e-6%
     - slow
     - extracted
   * - Recovery from 5 us dips to 0.7, 0.85 and 1.0 V (own row)
     - 10 us
     - 1.90 us
     - slow
     - extracted
   * - Restart after 10 us, 100 us or 1 ms at 0 V (own row)
     - 10 us
     - 2.67 us
     - slow
     - extracted
   * - Start-up node beyond VDD or VSS, 1 us ramp and PD release (own rows)
     - 0.3 V
     - 0.014 V
     - slow
     - extracted
   * - Any node beyond VDD or VSS, 1 us ramp and PD release (own rows)
     - 0.3 V
     - 0.088 V
     - slow
     - extracted
   * - Largest voltage across a transistor: 1 us ramp, PD release, dips, code steps (own rows)
     - 2.0 V
     - 1.983, 1.996, 1.997, 1.9998 V
     - fast
     - extracted
   * - Supply current, outputs excluded, 1.8 V, 27 C
     - 70 uA
     - 34.7 uA
     - tt
     - extracted
   * - Supply current with PD asserted, 85 C, logic supply 1.62 V at fast
     - 1 uA
     - 0.0044 uA
     - fast
     - extracted
   * - Trimmed gm at 1.8 V and 27 C (own row)
     - within 1.5%
     - +0.71% (code 12)
     - slow
     - extracted
   * - Trimmed gm at the corner's supply and temperature (own row)
     - within 8%
     - +6.76%
     - slow
     - extracted
   * - Smallest and largest gm step between neighbouring codes (own rows)
     - at least 1%, at most 3.5%
     - 1.96%, 3.30%
     - slow
     - extracted
   * - Settling within 1% after a code step, and lowest current over its settled value (own rows)
     - 10 us, at least 0.5
     - 2.94 us, 0.978
     - fast
     - extracted
   * - Model against transistors, output current
     - 3%
     - 0.20%
     - slow
     - model against extracted
   * - Start-up path current once running (stretch)
     - 100 nA
     - 33.0 nA
     - fast
     - schematic (make margins)

The sources carry 1.3% more than the sinks at tt. Over the crossings below the ratio moves from -1.1% (sf, 1.98 V, 85 C) to +5.0% (fs, 1.62 V, -40 C), because the pfet mirror of the core (L 5 um) and the source units (L 2.5 um) have different lengths, so their thresholds part at the skewed corners. No row limits it.

Over the 24 crossings of process, supply, temperature and resistor corner (``make crossings``, extracted top, run ``build/crossings``), every row that the run holds to the limits above is met. The worst figures there are a supply change of 0.34%, a sink compliance of 0.23%, settling of 3.36 us (5.26 us with 30 pF across R) and a supply current of 57.2 uA at ss, 1.98 V, 85 C, low R. The output current spans 6.2 to 16.4 uA over the crossings, as a constant-gm reference must, because its row holds at typical only. At the 1.98 V, -40 C crossings the largest voltage across a transistor reaches 2.002 V after PD release and in supply dips, 2 mV beyond the own limit of the design. The restart, ramp_1ms and model benches and the mismatch rows were not run at the crossings since the trim was added.

Typical curves
--------------

The curves come from ``make plots``, which simulates the extracted top at code 7 with the benches' loads (runs under ``build/plots`` of 2026-12-25, 4 minutes on six jobs). Each plot names its run in its footnote.

.. image:: plots/supply.png
   :alt: output current against supply at tt, slow and fast

The bank means move by 0.21% at most over the supply range, at the slow corner, where the sources fall slightly as VDD rises.

.. image:: plots/temperature.png
   :alt: output current against temperature

The output current rises with temperature, from 7.7 uA at -40 C to 12.0 uA at 85 C at tt, because mobility falls with temperature, so a larger current is needed to hold gm near 1/R, while the resistor's positive temperature coefficient takes back part of that rise. Over the corners of process, resistor and temperature the current spans 6.2 to 16.4 uA.

.. image:: plots/startup.png
   :alt: output current after a 1 us supply ramp and after PD release

.. image:: plots/compliance.png
   :alt: sink and source current against pin voltage

.. image:: plots/gm.png
   :alt: gm of the test device against the resistor-only spread over 27 corners

Over the 27 corners and crossings the gm of the test device stays within -13.9% and +21.0% of its typical value at code 7. It follows the spread that the resistor alone gives (res_high_po's sheet and head corners and its temperature coefficient) to within about 6 percentage points, which is the constant-gm behaviour.

.. image:: plots/mismatch.png
   :alt: mismatch histograms of the sinks and sources over 40 samples

Layout
------

.. image:: layout/sugarbias.png
   :alt: sugarbias top layout

The top measures 175.2 by 164.1 um (28,748 um², budget 40,000 um²). The core is in the middle, the sink bank below its right half and the source bank above it. VBN, VCN and VBP run on metal4 from the core to the banks and cross only the supply trunks. VDD (above the core) and VSS (below it) are 2 um metal3 trunks. The sink outputs leave at the bottom edge on metal2, the source outputs at the top edge on metal3, VDD and PD on the right edge, VSS on the left edge and TRIM0 to TRIM3 at the bottom edge, all labelled on metal.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - DRC
     - LVS
   * - sugarbias (top)
     - 28748
     - no violation
     - 202 devices and 23 ports match
   * - sugarbias_core
     - 14909
     - no violation
     - 142 devices and 10 ports match
   * - sugarbias_sinks
     - 2027
     - no violation
     - 30 devices and 11 ports match
   * - sugarbias_sources
     - 5359
     - no violation
     - 30 devices and 11 ports match

DRC is run with the kit's KLayout deck and Magic's full rules, and LVS with Magic and netgen, in the sign-off run of 2026-12-25. Antenna rules are not run. The beta pair, the pfet mirror and both banks are common-centroid with dummies, and the resistor is 19 matched segments and four trim sections of a longer segment in one row between two dummies. The layout sources are the Magic Tcl scripts under layout/, and ``make layout`` writes the GDS under build/layout.

Real-number model
-----------------

``model/sugarbias.sv`` is a real-number SystemVerilog model for chip-level simulation. It gives every output the current law of its bank,

.. math::

   I = I_0 \, (1 + k_v (V_{DD} - V_0)) \, (1 + k_{t1} (T - T_0) + k_{t2} (T - T_0)^2)

with one set of parameters for the sinks and one for the sources, fitted on the mean of the bank's eight outputs. The outputs are zero while VDD is below the start supply ``vdd_start`` or PD is asserted. They stay zero for ``delay_start`` after VDD rises through ``vdd_start`` and for ``delay_release`` after PD is released, and then take the law. An unknown PD or a NaN on VDD or TEMP gives NaN on every output.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD
     - input real
     - supply in V
   * - TEMP
     - input real
     - temperature in C
   * - PD
     - input logic
     - power-down, active high
   * - ISNK0 to ISNK7, ISRC0 to ISRC7
     - output real
     - current in A, into each sink and out of each source

The parameter file holds one name and value per line in SI units, and ``#`` starts a comment. The model reads the file named by its ``PARAMETERS`` parameter, or by the plusarg ``+sugarbias_parameters=FILE``, and stops with ``$fatal`` and a message that names the entry when the file is missing, a line is garbled, an entry is unknown, missing or given twice, or a value lies outside its range. The files ``model/tt.par``, ``model/slow.par`` and ``model/fast.par`` are written by ``make model-parameters`` from the extracted top at each corner. The files hold SI units, and the table below gives the currents in uA and the delays in us.

.. list-table::
   :header-rows: 1

   * - Entry
     - Unit
     - Range
     - tt
     - slow
     - fast
   * - ``v0``
     - V
     - 1.62 to 1.98
     - 1.80
     - 1.62
     - 1.98
   * - ``t0``
     - C
     - -40 to 85
     - 27
     - -40
     - 85
   * - ``sink_i0``
     - uA
     - 1 to 100
     - 9.930
     - 10.090
     - 9.271
   * - ``sink_kv``
     - 1/V
     - -1 to 1
     - 2.21e-03
     - 2.28e-03
     - 2.55e-03
   * - ``sink_kt1``
     - 1/K
     - -0.01 to 0.01
     - 3.373e-03
     - 4.671e-03
     - 2.666e-03
   * - ``sink_kt2``
     - 1/K²
     - -1e-4 to 1e-4
     - 7.03e-07
     - 2.37e-06
     - 1.89e-07
   * - ``source_i0``
     - uA
     - 1 to 100
     - 10.063
     - 10.141
     - 9.443
   * - ``source_kv``
     - 1/V
     - -1 to 1
     - -4.62e-03
     - -5.73e-03
     - -3.78e-03
   * - ``source_kt1``
     - 1/K
     - -0.01 to 0.01
     - 3.283e-03
     - 4.580e-03
     - 2.569e-03
   * - ``source_kt2``
     - 1/K²
     - -1e-4 to 1e-4
     - 5.20e-07
     - 2.12e-06
     - 2.68e-08
   * - ``vdd_start``
     - V
     - 0.3 to 1.62
     - 1.274
     - 1.360
     - 1.187
   * - ``delay_start``
     - us
     - 0 to 100
     - 3.04
     - 2.95
     - 3.52
   * - ``delay_release``
     - us
     - 0 to 100
     - 2.81
     - 3.15
     - 3.44

A chip-level testbench instantiates the model and points it at the parameter file of the corner it simulates:

.. code-block:: systemverilog

   sugarbias #(.PARAMETERS("model/tt.par")) bias (
       .VDD(vdd), .TEMP(temp), .PD(pd),
       .ISNK0(isnk[0]), ...);

It runs in Icarus Verilog 12 and 13 with ``-g2012``. The model bench of the sign-off (``benches/model.py``) fits the parameters from transient runs of the extracted top at the corner, with every output held at 0.9 V: five supplies from 1.62 to 1.98 V at three temperatures, a slow ramp for the start supply, and for the delays a 1 us ramp, a PD pulse of 4 us, PD pulses of 10 ns to 1 us and supply drops to 0 V held for 0 to 10 us. A PD pulse of a few tens of nanoseconds empties VBN and VCN but leaves VBP half way to VDD, and the core then takes up to 3.4 us to recover, against 1.2 to 2.3 us after a long power-down. Each delay in the parameter file is therefore the longest over these events, so after any of them the model gives current no earlier than the transistors, and after a long power-down it is late by up to 2.2 us (``make model-parameters``, run ``build/model_parameters``). It then runs the model in Icarus at the corner's own point and at 20 or 21 points that it was not fitted on, and compares every one of the sixteen outputs with the transistors. Its worst difference is the figure model.error, 0.093% at tt, 0.204% at slow and 0.195% at fast in the sign-off run of 2026-12-25, against 3%. ``make test`` runs a self-checking testbench of the model (tests/model) and checks that every malformed parameter file of tests/cases/model is refused.

The model leaves out the mismatch between outputs, the output conductance (every pin is taken at 0.9 V), the start-up overshoot and the supply ripple. Between ``vdd_start`` and 1.62 V it extrapolates the law, and on a slow supply ramp the real outputs rise gradually from about 1.1 V while the model steps up once the delay has passed. A dip of the supply below 1.62 V is therefore outside what the model describes: in a 5 us dip to 1.2 V the real outputs fall to 55 to 72% while the model holds them or turns them off, depending on the corner's ``vdd_start`` (review run of 2026-12-25, listed in the design review).

Changes from the long-channel design
------------------------------------

The architecture comes from a beta-multiplier reference built from CD4007 transistor arrays ("Lab 9: Design of a Beta-Multiplier Reference (BMR) using the CD4007 CMOS transistor array", EE 420L, UNLV, 2017, Pre-lab work and Experiment 1). Three parts of it could not be carried over.

Start-up path
   The discrete design started through a 100 MOhm resistor from VDD into the diode side of the loop, which bled a little current for ever. At 325 Ohm/sq a res_high_po resistor of that value would be some 300,000 squares long, so it cannot be drawn. sugarbias uses a leaker of one long pfet (W 0.42 um, L 20 um) gated by VCN, an nfet sensor on VBN with a cascode on VCN, and an nfet injector on VBP. The leaker is cut off by VCN once the core runs and opened by a switch under power-down, so the start-up path draws 0.75 nA at tt and 33.0 nA at fast once running (``make margins``, schematic, run ``build/margins``), and the start-up fires again on every release of PD.

Cascoding
   The discrete design was a plain four-transistor loop, so its current moved with VDD through the output conductance of every device, and its mirrors moved with the output voltage. sugarbias cascodes every branch. The nfet cascodes follow the wide-swing form of the self-biased cascode mirror ("NMOS self-biased cascoded current mirror", ICclopedia, Operating Point Analysis), with a separate diode bias VCN so that the units keep about 0.1 V above Vdsat. M2 gets its own bias VCR because DIBL limits the long nfet bins. The pfet cascodes are gated at VSS instead of a generated bias, which keeps every pfet unit at one Vsd. The supply moves the outputs by 0.25% at most, and the sinks move by 0.051% over their compliance range (extracted, slow corner).

Resistor
   The discrete design used a single discrete resistor and became unstable when capacitance, such as a scope probe, was placed across it (Experiment 1). sugarbias uses about 10 kOhm of res_high_po as 19 equal segments of W 1.41 um and four trim sections of a longer segment, in one row between two dummies. The gate capacitance of the banks puts the poles at VBN and VBP well below 1/(R·C) for the 2 pF that the specification places across the resistor, so the loop gain stays below one. A broken-loop AC run of the core (``make loop``, schematic, run ``build/loop``) gives a DC loop gain of +0.62 to +0.63 and no zero-phase point with a larger gain up to 30 pF across R.

Two margins were found after the first cut and are held by rows of their own.

Brown-out
   A sensor on VBN alone held the injector off after a supply dip, because the bank gates keep their charge on VBN while the pfets are off, and the first cut took 10.1 us to recover from a dip to 0.85 V at slow. The bleed on VCN and the sensor's cascode on VCN make the start-up act again after every dip. Every output is back above 90% of its running current 1.91 us after the supply returns from a 5 us dip to 0.7, 0.85 or 1.0 V, and 2.67 us after the end of a ramp that follows 10 us to 1 ms at 0 V (extracted, slow corner).

Stability
   The loop reaches a gain of +1 at zero phase only with 69 to 75 pF across R (``make loop``, schematic, run ``build/loop``), more than 30 times the specification's 2 pF. With 2 pF across R the outputs settle in 2.76 us with a ripple of 4.8e-5%, and with 30 pF in 4.09 us with 4.6e-5% (extracted, slow corner), so there is no sustained oscillation.
