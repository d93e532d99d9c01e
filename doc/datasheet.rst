sugarbias datasheet
===================

sugarbias is a constant-gm bias generator for SKY130. A beta-multiplier reference sets a current of about 10 uA whose reference device M1 has a transconductance near 1/R, with R a res_high_po resistor of about 10 kOhm. Eight cascoded nfet sinks and eight cascoded pfet sources copy that current. An nfet of M1's size biased from a sink therefore has a gm that follows the resistor rather than mobility and threshold. The generator is untrimmed and has a power-down pin.

Operation
---------

M1 (one unit) and M2 (four units) share the gate VBN. M2's source sits on R, so the loop settles where the extra overdrive of M1 equals the drop across R, which makes gm1 about 0.82/R over every corner. The pfet pair M3 and M4 closes the loop, M4 as a diode through its cascode. Every unit is two parallel half-width devices, so that each output can be drawn common-centroid.

The nfet cascodes M1C and each sink cascode take their gate from VCN, an nfet diode run at about five times the unit's current density, which holds every sink unit at the same Vds as M1. M2 has its own cascode on VCR, which holds Vds(M2) near 0.2 V, because the long nfet bins of the PDK are limited by DIBL at any length. Every pfet cascode has its gate at VSS, so every pfet unit sees the same Vsd at any supply and the mirror ratios do not move with the supply.

At power-up a leaker gated by VCN pulls the start-up node SU high and an injector pulls VBP down until the core conducts. A sensor gated by VBN, in series with a cascode gated by VCN, then clears SU. A bleed of about 650 kOhm lets VCN fall whenever the supply collapses, so the sensor opens and the start-up acts again after a supply dip, even while the bank gates still hold VBN. Power-down clamps VBN, VCN and VCR to VSS and VBP to VDD, opens the leaker and clamps SU, so on release the core is in its zero state and starts again as at power-up.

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
     - power-down, active high, 1.8 V CMOS level, must be driven
   * - ISNK0 to ISNK7
     - output
     - 10 uA into the pin, compliance 0.5 to 1.3 V
   * - ISRC0 to ISRC7
     - output
     - 10 uA out of the pin, compliance 0.3 to 1.0 V at 1.62 V

The SPICE port order is ``VDD VSS PD ISNK0 .. ISNK7 ISRC0 .. ISRC7``.

Performance
-----------

The sign-off run of 2026-12-25 (``.ci/run``, which calls ``make check``, in a clean clone) gives the figures below over the tt, slow (ss, 1.62 V, -40 C, low R) and fast (ff, 1.98 V, 85 C, high R) corners. Every figure is from the extracted core and banks, with estimated loads of 30 fF on the routes between them, except the start-up path current, which is from the schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - Output current at 0.9 V
     - 9.2 to 10.8 uA
     - 10.23 uA
     - tt
   * - gm of the test device against typical
     - within 25%
     - +20.7%
     - slow
   * - gm of the test device, every one of 40 mismatch samples
     - within 25%
     - +23.7%
     - slow
   * - Mismatch sigma, worst sink
     - 1.0%
     - 0.49%
     - slow
   * - Mismatch sigma, worst source
     - 1.0%
     - 0.85%
     - slow
   * - Output change over 1.62 to 1.98 V
     - 2%
     - 0.25%
     - slow
   * - Sink change over 0.5 to 1.3 V
     - 2%
     - 0.051%
     - slow
   * - Source change over 0.3 to 1.0 V
     - 2%
     - 0.002%
     - slow
   * - Settling after a 1 us ramp, a 1 ms ramp, PD release
     - 10 us
     - 2.76 us
     - slow
   * - Settling after a supply dip to 0.7, 0.85 or 1.0 V
     - 10 us
     - 1.91 us
     - slow
   * - Settling after 10 us, 100 us or 1 ms without supply
     - 10 us
     - 2.67 us
     - slow
   * - Settling and ripple with 2 pF across R
     - 10 us, 1%
     - 2.76 us, 5e-5%
     - slow
   * - Settling and ripple with 30 pF across R
     - 10 us, 1%
     - 4.09 us, 5e-5%
     - slow
   * - Start-up node beyond either rail
     - 0.3 V
     - 0.072 V
     - fast
   * - Supply current, outputs excluded
     - 70 uA
     - 35.3 uA
     - tt
   * - Supply current under power-down at 85 C
     - 1 uA
     - 0.053 uA
     - fast
   * - Start-up path current once running (schematic)
     - 100 nA (stretch)
     - 14.6 nA
     - fast

The loop gain reaches +1 at zero phase only with 68 to 75 pF across R (``make loop``, schematic). Over the 24 crossings of process, supply, temperature and resistor corner, the supply, compliance, settling, ripple, start-up node and power-down figures above hold on the extracted cells (``make crossings``; the gm, mismatch, restart and 1 ms ramp benches were not run there). The output current spans 6.3 to 16.7 uA over the crossings, as a constant-gm reference must, since its row holds at typical only.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
   * - sugarbias_core
     - 11127
   * - sugarbias_sinks
     - 2027
   * - sugarbias_sources
     - 5359

The placed top is not drawn yet.

Changes from the long-channel design
------------------------------------

The architecture comes from a beta-multiplier reference built from CD4007 transistor arrays ("Lab 9: Design of a Beta-Multiplier Reference (BMR) using the CD4007 CMOS transistor array", EE 420L, UNLV, 2017, Pre-lab work and Experiment 1). Three parts of it could not be carried over.

Start-up path
   The discrete design started through a 100 MOhm resistor from VDD into the diode side of the loop, which bled a little current for ever. At 325 Ohm/sq a res_high_po resistor of that value would be some 300,000 squares long, so it cannot be drawn. sugarbias uses a leaker of three long pfets gated by VCN, an nfet sensor on VBN with a cascode on VCN, and an nfet injector on VBP. The leaker is cut off by VCN once the core runs and opened by a switch under power-down, so the start-up path draws 0.41 nA at tt and 14.6 nA at fast once running (``make margins``, schematic), and the start-up fires again on every release of PD and after every supply dip.

Cascoding
   The discrete design was a plain four-transistor loop, so its current moved with VDD through the output conductance of every device, and its mirrors moved with the output voltage. sugarbias cascodes every branch. The nfet cascodes follow the wide-swing form of the self-biased cascode mirror ("NMOS self-biased cascoded current mirror", ICclopedia, Operating Point Analysis), with a separate diode bias VCN so that the units keep about 0.1 V above Vdsat. M2 gets its own bias VCR because DIBL limits the long nfet bins. The pfet cascodes are gated at VSS instead of a generated bias, which keeps every pfet unit at one Vsd. The supply moves the outputs by 0.25% at most (extracted, slow corner).

Resistor
   The discrete design used a single discrete resistor and became unstable when capacitance, such as a scope probe, was placed across it (Experiment 1). sugarbias uses about 10 kOhm of res_high_po as 24 equal segments of W 1.41 um between two dummies. The design relies on the gate capacitance of the banks to put the poles at VBN and VBP well below 1/(R·C) for the 2 pF that the specification places across the resistor, so that the loop gain stays below one. A broken-loop AC run of the core (``make loop``, schematic) gives a DC loop gain of +0.62 to +0.63 and no zero-phase point with a larger gain up to 30 pF across R. The loop reaches +1 only with 68 to 75 pF across R. In the shunt bench, with 2 pF across the resistor, the outputs settle in 2.76 us at slow, and with 30 pF in 4.09 us, with no sustained oscillation (extracted).
