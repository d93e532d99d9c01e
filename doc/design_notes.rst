Design notes
============

The whole generator is drawn: the core, the sink bank and the source bank are placed in a top that carries their routes, and the sign-off simulates one extraction of that top (capacitance only). Each table names the run that made it. A schematic run uses ``--schematic`` and the netlists that xschem writes, with junction areas from the kit's symbols.

Devices
-------

The device bench (``make devices``, schematic, run ``build/devices``) forces 10 uA into a diode-connected nfet unit (two halves of 4.5 um by 6 um) and a pfet unit (two halves of 50 um by 2.5 um), and reads M1 inside the running generator. The threshold is the model's own at the operating point. The slope factor n comes from the nfet unit at 1 nA, and M1's inversion coefficient from its gm/Id and n.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - slow, 1.62 V, -40 C
     - fast, 1.98 V, 85 C
   * - nfet unit threshold (V)
     - 0.531
     - 0.617
     - 0.454
   * - pfet unit threshold (V)
     - -1.050
     - -1.163
     - -0.951
   * - nfet unit gm/Id at 10 uA (1/V)
     - 8.27
     - 9.83
     - 7.39
   * - pfet unit gm/Id at 10 uA (1/V)
     - 15.4
     - 18.8
     - 13.5
   * - slope factor n
     - 1.47
     - 1.48
     - 1.47
   * - M1 inversion coefficient
     - 7.3
     - 8.9
     - 5.7
   * - resistor at code 7 (kOhm)
     - 10.09
     - 8.52
     - 11.70
   * - gm1·R
     - 0.813
     - 0.823
     - 0.814

The resistor moves by -15.5% and +16.0% (run ``build/devices``). gm1·R moves by +1.2% at slow and +0.2% at fast.

Core sizes
----------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M1, each sink unit
     - two halves, W 4.5 um, L 6 um
     - W/L 1.5 sets 10 uA with 10 kOhm; 54 um² a unit for matching
   * - M2
     - eight halves as M1
     - four units of M1
   * - MD1, MD2
     - as one half of M1
     - dummies at the ends of the M1 and M2 row
   * - M1C, each sink cascode
     - W 20 um, L 2 um, two fingers
     - a low Vgs leaves M1 about 0.07 V above Vdsat
   * - M2C
     - W 80 um, L 2 um, eight fingers
     - four M1C, on its own bias VCR
   * - M3, M4, M5
     - two halves, W 111 um, L 5 um, ten fingers
     - 1110 um² a device, so that the mirror's mismatch no longer sets the gm spread
   * - M6
     - one half of M5
     - 5 uA into the VCR diode
   * - MDP1, MDP2
     - as one half of M3
     - dummies at the ends of the mirror group
   * - each source unit
     - two halves, W 50 um, L 2.5 um, five fingers
     - W/L 20 for a small overdrive; 250 um² a unit for matching
   * - M3C, M4C, each source cascode
     - W 50 um, L 2.5 um, five fingers
     - one unit half, gate at VSS
   * - M5C, M6C
     - W 12.5 um and W 6 um, L 2.5 um
     - narrower than the others to raise Vsg where VCN and VCR are high
   * - MDN
     - W 2 um, L 5 um
     - about five times the unit's current density, VCN near 1.0 V
   * - MDR
     - W 1 um, L 3 um
     - sets VCR so that Vds(M2) is about 0.2 V
   * - RB1 to RB8
     - res_high_po, W 0.35 um, L 80 um each, in series
     - about 650 kOhm from VCN to VSS, so that VCN falls while the supply is low
   * - R, fixed part
     - 19 segments of res_high_po, W 1.41 um, L 0.6 um
     - The heads of the short segments have no temperature coefficient, which narrows the corner spread.
   * - R, trim sections
     - 1, 2 and 4 segments of W 1.41 um, L 1.48 um, and two in parallel for the half
     - half a segment is about 3.1% of R, so the slow and fast trim points lie well inside the code range
   * - RD1, RD2
     - one short and one long segment
     - end dummies of the resistor row
   * - MS0 to MS3
     - W 60 um, L 0.15 um, twelve fingers
     - under 20 Ohm across a section at every corner
   * - trim inverters
     - first W 0.42 um, L 1 um, then W 1 um and 0.5 um, L 0.5 um
     - long first stage for a TRIM level from the logic supply, and no leakage of short channels under power-down
   * - MLK
     - W 0.42 um, L 20 um
     - the leaker, W/L 1/48, one device so that no node of the leak path floats
   * - MCK, MCLS
     - W 7 um, L 7 um and W 3 um, L 3 um
     - hold SU and LS against the leaker's channel charge
   * - MCP3 to MCP6, MCVN, MCVR
     - W 10 um, L 10 um, and W 20 um for MCVR
     - hold P3 to P6, VCN and VCR to VDD on fast edges
   * - RIN1, RIN2, MFN, MQN
     - res_high_po W 0.35 um, L 80 um, and nfet capacitors W 8 um, L 4 um
     - PD edges of 60 to 90 ns at the first inverter, and slow PDB edges
   * - RIN_0 to RIN_3, MFN_0 to MFN_3, MQN_0 to MQN_3
     - res_high_po W 0.35 um, L 80 um, and nfet capacitors W 8 um, L 4 um and W 4 um, L 4 um
     - the same filter on each TRIM pin, and a load on each first trim inverter
   * - RBN, RCN1 to RCN4, RCR1, RCR2
     - res_high_po W 0.35 um, L 80 um each
     - the power-down clamps of VBN, VCN and VCR act over 0.3 to 1 us

The source units stay as they were, so the core mirror (L 5 um) and the source units (L 2.5 um) no longer have the same length. Their ratio then moves a little with the supply, and supply_change rose from 0.06% to 0.25% at slow. That is inside the 2% row.

gm of the test device
---------------------

The gm bench simulates two halves sized as M1 as a source follower on sink 0, gate at 1.5 V, at the corner and under the typical models at 1.8 V and 27 C from the same netlist. The own row gm_track_mismatch requires every one of 40 mismatch samples to stay within 25% at slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Now, extracted
   * - nominal deviation at slow (%)
     - +23.3
     - +20.8
   * - nominal deviation at fast (%)
     - -15.0
     - -13.7
   * - 40 samples at slow (%)
     - 18.9 to 27.1
     - 17.3 to 24.1
   * - sigma at slow (%)
     - 1.8
     - 1.25
   * - 40 samples at fast (%)
     -
     - -15.5 to -11.9
   * - sigma at fast (%)
     -
     - 0.65

The first-cut figures are those of the design review, from the schematic. The present figures are from the sign-off run of ``.ci/run`` in a clean clone on 2026-12-25, on the extracted top at code 7. The worst sample at slow (sample 34) keeps 0.87 points of margin.

Before the trim was added, the nominal +20.7% at slow was made of 1/R (+18.1%), the cold lift of gm1·R (+1.2%) and the follower's body effect and the remaining terms (+0.9%), and the 24 short segments took 3 points off 1/R. At code 7 the resistor holds 3.5 long segments in place of five short ones, whose corner spread is a little wider, and the nominal figure at slow is +20.8%.

The sigma at slow was 1.8%, of which M3 and M4 gave 1.6%, M1 and M2 0.7% and the resistor segments 0.4%. M3 and M4 now have 4.4 times the area at about the same W/L, so their share scales to about 0.76%. M1 and M2 are unchanged at about 0.7%. The resistor has 24 segments of 0.85 um² in place of four of 13.5 um², so its share grows to about 0.65% if it follows the area. These shares are estimated by scaling and were not simulated one group at a time. Together they give about 1.2%, against the 1.08% measured. M1 and M2 were not enlarged, because their share is now no larger than the others and a larger M1 would move the sink units, which are the same device.

Nothing cancels the cold lift of gm1·R. It is 1.2 points of the 4.2 points of margin at slow.

Saturation margins
------------------

``make margins`` runs benches/margins.sp on the schematic at the three corners and the 24 crossings (run ``build/margins``). It starts the generator from a 1 us ramp with every output held at 0.9 V and prints Vds - Vdsat of the core, bias and unit devices at 30 us. For a pfet it is Vsd - ``|Vdsat|``. The table gives the margin in mV, from the run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow
     - fast
     - Least at the crossings
   * - M1
     - 75
     - 69
     - 72
     - 46 (ff, 1.62 V, -40 C, high R)
   * - M1C
     - 389
     - 493
     - 309
     - 261 (ff, 1.98 V, 85 C, low R)
   * - M2
     - 83
     - 90
     - 72
     - 60 (ff, 1.62 V, -40 C, high R)
   * - M2C
     - 352
     - 96
     - 620
     - 60 (ss, 1.62 V, 85 C, low R)
   * - MDR
     - 607
     - 685
     - 537
     - 537 (ff, 1.62 V, 85 C, high R)
   * - sink 0 unit
     - 75
     - 69
     - 73
     - 47 (ff, 1.62 V, -40 C, high R)
   * - sink 0 cascode
     - 518
     - 586
     - 478
     - 320 (ss, 1.98 V, 85 C, low R)
   * - M3
     - 456
     - 230
     - 680
     - 228 (sf, 1.62 V, -40 C)
   * - M3C
     - 363
     - 402
     - 339
     - 180 (fs, 1.62 V, 85 C)
   * - M4
     - 456
     - 231
     - 679
     - 229 (sf, 1.62 V, -40 C)
   * - M4C
     - 419
     - 794
     - 64
     - 37 (fs, 1.98 V, 85 C)
   * - M5
     - 344
     - 135
     - 559
     - 118 (ss, 1.62 V, 85 C, low R)
   * - M5C
     - 167
     - 240
     - 127
     - -134 (ss, 1.62 V, 85 C, low R)
   * - M6
     - 346
     - 136
     - 560
     - 136 (ss, 1.62 V, -40 C, low R)
   * - M6C
     - 211
     - 251
     - 198
     - -50 (ss, 1.62 V, 85 C, low R)
   * - source 0 unit
     - 449
     - 226
     - 673
     - 225 (sf, 1.62 V, -40 C)
   * - source 0 cascode
     - 234
     - 309
     - 170
     - 91 (fs, 1.62 V, 85 C)

At the three corners every device keeps 64 mV or more (least M4C at fast). At the crossings the tightest nfets are M1 and the sink units at ff, 1.62 V, -40 C with high R (46 mV). M4C keeps 37 mV at fs, 1.98 V, 85 C.

Hot cascodes
~~~~~~~~~~~~

The bias branches' pfet cascodes M5C and M6C leave saturation at 85 C with low R or with fs, where the core current is highest and ``|Vtp|`` lowest. The cases below 25 mV are these (run ``build/margins``).

.. list-table::
   :header-rows: 1

   * - Device
     - Crossing
     - Margin (mV)
   * - M5C
     - ff, 1.62 V, 85 C, low R
     - -80
   * - M5C
     - ff, 1.98 V, 85 C, low R
     - -24
   * - M5C
     - fs, 1.62 V, 85 C
     - -77
   * - M5C
     - fs, 1.98 V, 85 C
     - -20
   * - M5C
     - ss, 1.62 V, 85 C, low R
     - -134
   * - M5C
     - ss, 1.98 V, 85 C, low R
     - -79
   * - M6C
     - ff, 1.62 V, 85 C, low R
     - 21
   * - M6C
     - fs, 1.62 V, 85 C
     - -7
   * - M6C
     - ss, 1.62 V, 85 C, low R
     - -50
   * - M6C
     - ss, 1.98 V, 85 C, low R
     - 7

M5 and M6 stay in saturation at every one of these crossings (118 mV or more), so the currents into the VCN and VCR diodes are still copies of the core current, and VCN and VCR are still set by them. What is lost is the cascodes' isolation of M5 and M6 from VCN and VCR, so their currents follow those voltages through their own output conductance. The crossings table shows the effect on the outputs. VCN cannot simply be lowered, because M1 keeps only 46 mV at the cold crossing with high R.

Start-up and power-down
-----------------------

At power-up VCN is low, so the leaker MLK (one pfet of W 0.42 um and L 20 um, gate on VCN) pulls the start-up node SU high through the power-down switch MSW (W 0.42 um, L 0.5 um), and the injector MINJ (W 0.5 um, L 2 um) pulls VBP down. SU carries an nfet capacitor of 49 um² to VSS (MCK), which takes up the leaker's channel charge when VCN rises, and the node LS between MLK and MSW carries a pfet capacitor of 9 um² to VDD (MCLS). Once the core conducts, the sensor MSN (W 1 um, L 6 um, gate on VBN) and its cascode MSNC (W 1 um, L 1 um, gate on VCN) pull SU low and the injector turns off, while VCN rising nearly turns the leaker off.

The sensor needs both VBN and VCN. After a supply dip, VBN keeps its charge on the bank gates while the pfets are off, and a sensor on VBN alone held the injector off, so the first cut took 10.1 us to recover from a dip to 0.85 V at slow. The bleed RB1 to RB8 lets VCN fall while the supply is low. MSNC then opens the sensor whatever VBN holds, and the injector acts until the core carries current again.

The leak path was three pfets in series at first. The nodes between them had almost no capacitance of their own, so the release edge drove them far below VSS. A single pfet of L 20 um has no inner node, and MCLS holds LS, which floats while MSW is off.

PD comes from the logic supply and enters through two res_high_po segments (RIN1, RIN2) into an nfet capacitor of 32 um² to VSS (MFN), which gives edges of 60 to 90 ns at the first inverter. The first inverter (MP1, MN1, W 0.42 um, L 1 um) is long, because PD can sit 0.36 V below VDD when the logic supply is low, and a short inverter then draws microamperes. Its output PDB carries an nfet capacitor of 32 um² (MQN), so that the second inverter (MP2, MN2) adds no overshoot to PDI, which is high under power-down. Both capacitors go to VSS only, because a capacitor to VDD coupled a supply ramp into PDF while PD was held high. Each TRIM pin has the same filter (RIN_k, MFN_k) and a capacitor of 16 um² on its first inverter's output (MQN_k).

Under power-down, MCBN pulls VBN to VSS through RBN (one res_high_po segment of W 0.35 um and L 80 um), MCCN pulls VCN to VSS through RCN1 to RCN4, MCCR pulls VCR through RCR1 and RCR2, MCN1 and MCN2 hold the sources of M1C and M2C at VSS, MCBP pulls VBP to VDD, MSW opens the leak path and MCL holds SU low. The series resistors make VBN fall over about 0.3 us and VCN and VCR over about a microsecond. A fast clamp on VBN kicked M2's gate, and through it the resistor node VR, below VSS at PD assertion.

The drains of M3 to M6 (P3 to P6) carry pfet capacitors of about 0.9 pF to VDD (MCP3 to MCP6), so that they cannot be pulled below VSS as VBP falls at start-up, and VCN and VCR carry pfet capacitors to VDD (MCVN, MCVR) that are inverted while those nodes are low. Before that change P5 fell to -0.71 V for 84 ns after PD release at ff, 1.98 V, -40 C, low R, and put 2.69 V across M5.

The transient benches give the figures below on the extracted top (sign-off run of ``.ci/run`` in a clean clone on 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settling after a 1 us ramp (us)
     - 2.15
     - 2.83
     - 1.67
   * - VBP past VDD - ``|Vtp|`` after the ramp (us)
     - 2.90
     - 3.52
     - 2.40
   * - Peak output current, 1 us ramp (uA)
     - 28.9
     - 23.4
     - 32.3
   * - Settling after PD release (us)
     - 1.61
     - 2.30
     - 1.25
   * - Peak output current after PD release (uA)
     - 30.7
     - 23.4
     - 36.4
   * - Recovery from dips to 0.7, 0.85 and 1.0 V (us)
     - 1.34, 0.66, 0.00
     - 1.90, 1.45, 0.59
     - 1.24, 0.04, 0
   * - Restart after 10 us, 100 us or 1 ms off, worst (us)
     - 2.28
     - 2.67
     - 1.71
   * - SU beyond VDD or VSS, ramp and release (V)
     - 0.013
     - 0.014
     - 0.010
   * - Any node beyond VDD or VSS, ramp and release (V)
     - 0.013, 0.061
     - 0.010, 0.088
     - 0.010, 0.042
   * - Largest voltage across a transistor: ramp, release, dips (V)
     - 1.803, 1.818, 1.819
     - 1.981, 1.981, 1.987
     - 1.982, 1.996, 1.997

The peak output current during start-up is 23 to 36 uA at the three corners. At fast the supply is 1.98 V, so a node only 20 mV beyond a rail reaches the 2.0 V of the own rows. The largest voltages at fast lie across M6C, whose drain VCR falls a few millivolts below VSS after PD release, and at the 1.98 V, -40 C crossings they exceed 2.0 V by up to 1.9 mV (see Crossings).

The start-up path current once running is a device current inside the core, so it is read only on the schematic, by ``make margins`` (run ``build/margins``): 0.75 nA at tt, 0.03 nA at slow, 33.0 nA at fast and 33.0 nA at worst over the crossings, against the stretch limit of 100 nA. Its row stands on the pending list.

Trim
----

The resistor is 19 fixed segments of L 0.6 um between VR and TR3, then four sections of a longer segment (W 1.41 um, L 1.48 um) down to VSS: four segments in series for bit 3, two for bit 2, one for bit 1 and two in parallel for bit 0. Each section has an nfet switch (MS0 to MS3, W 60 um, L 0.15 um) across it, whose gate is driven through three inverters on VDD from its TRIM pin. A high bit opens the switch and puts the section in, so a higher code gives a larger R and a lower gm. The fixed string keeps the short segment, because the heads' temperature coefficient holds the gm row's margin at slow. The sections use the longer segment, so that its half is about 3.1% of R and a code step moves gm by about 2 to 3.3%.

Code 7 is the default and sets the sections of bits 0 to 2 in and bit 3 out, which gives the untrimmed R. The trim bench (``signoff sim signoff/sugarbias.toml trim``) finds, at the corner's process and resistor corner, 1.8 V and 27 C, the code whose gm of the test device lies nearest the typical gm at code 7, and then reads gm with that code at the corner's own supply and temperature. On the schematic (run ``build/trim_mismatch``, the two nominal runs) slow trims to code 12 with +0.69% at 27 C and +6.74% at 1.62 V and -40 C, and fast to code 3 with +0.09% at 27 C and -4.05% at 1.98 V and 85 C. The residue at the corner's own temperature is the cold lift and hot drop of gm1·R, which the trim at 27 C cannot see. The steps between neighbouring codes lie between 1.95% and 3.30%, largest at the low codes, where R is smallest.

``make trim-mismatch`` runs the same search on 40 mismatch samples at slow and at fast (``TRIM_FLAGS=--schematic``, run ``build/trim_mismatch``, 22 minutes on three jobs). The table gives the result.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Parts within 1.5% at 27 C
     - 40 of 40
     - 39 of 40
   * - Codes needed
     - 11 (1), 12 (27), 13 (11), 14 (1)
     - 2 (1), 3 (37), 4 (2)
   * - gm at 27 C after trim (%)
     - -1.04 to +1.11
     - -1.35 to +1.56
   * - gm at the corner's supply and temperature after trim (%)
     - +4.75 to +7.19
     - -5.59 to -2.89
   * - Smallest and largest step (%)
     - 1.88 and 3.69
     - 1.90 and 3.41

Two parts miss. At slow, sample 23 trims within 1.5% but needs code 14, outside the 2 to 13 that the trim_code row allows at the corner without mismatch. At fast, sample 33 trims to +1.56% at 27 C with code 3, because its step there is wider than 3%, so the nearest code can lie more than half a step away. At slow, seven samples have a largest step above the 3.5% of trim_step_max. That row and trim_monotonic judge the corner without mismatch, and every sample keeps its smallest step above 1.88%.

The code-step bench (benches/trim_step.sp) runs the generator at code 7 and steps TRIM through the standard cells on vlogic to code 0 at 30 us, to 15 at 50 us and back to 7 at 70 us. It prints the longest time after a step until every output stays within 1% of its new value, the lowest output current during the steps over its settled current at code 15, and the largest voltage across any transistor. On the extracted top (sign-off run of 2026-12-25) the outputs settle within 2.94 us, never fall below 0.978 of their current at code 15, and the largest voltage is 1.9998 V at fast, where a switch gate rises about 20 mV above VDD as its switch closes. The same run gives the trim search on the extracted top: code 12 at slow with +0.71% at 27 C and +6.76% at the corner, and code 3 at fast with +0.11% and -4.03%.

Stability
---------

``make loop`` breaks the core loop between VBN and the gates of M2 on the schematic and measures the loop gain T by double injection, a voltage and a current injection at the break. It prints the DC loop gain and the largest gain at the frequencies where the phase of T is zero, with 2 pF and with 30 pF across R, and finds by a sweep and bisection the capacitance across R at which that gain reaches +1.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain
     - Largest zero-phase gain, 2 pF and 30 pF
     - C across R at +1 (pF)
   * - tt
     - +0.627
     - 0.627, at DC
     - 68.6
   * - slow
     - +0.617
     - 0.617, at DC
     - 74.6
   * - fast
     - +0.621
     - 0.621, at DC
     - 70.0

The figures are from run ``build/loop`` at code 7. With 2 pF and 30 pF the only zero-phase point besides DC is the -360 degree crossing at 30 to 40 MHz, where ``|T|`` is about 0.01. With 30 pF, ``|T|`` peaks at about 0.8 near 1 MHz at a phase of about -35 degrees. A closed-loop transient at tt with a current kick into VBN settled with 49 pF and 62 pF and oscillated with 75 pF and 99 pF, which agrees with the 68 pF of the loop run.

The shunt bench runs with 2 pF across R for its locked rows and with 30 pF for the own rows shunt_30p_settle and shunt_30p_ripple.

Layout
------

Each cell is drawn by one Magic Tcl script under layout/ from the kit's device generators, and ``make layout`` writes its GDS under build/layout/. ``make pictures`` renders each GDS to a PNG under doc/layout/.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Budget (um²)
     - Wiring (fF)
     - DRC
     - LVS
   * - sugarbias_core
     - 14909
     - 15000
     - 2115
     - no violation
     - 142 devices and 10 ports match
   * - sugarbias_sinks
     - 2027
     - 8000
     - 195
     - no violation
     - 30 devices and 11 ports match
   * - sugarbias_sources
     - 5359
     - 8000
     - 1149
     - no violation
     - 30 devices and 11 ports match
   * - sugarbias (top)
     - 28748
     - 40000
     - 3486
     - no violation
     - 202 devices and 23 ports match

The figures come from the sign-off runs of signoff/sugarbias_core.toml, signoff/sugarbias_sinks.toml, signoff/sugarbias_sources.toml and signoff/sugarbias_top.toml made by ``.ci/run`` on 2026-12-25, which also check DRC with the kit's KLayout deck and Magic's full rules (antenna rules are not run). Each cell's configuration carries one more row on the block alone: the core's supply current after a 1 us ramp (32.5 to 35.2 uA, limit 20 to 70 uA), the same figure for the whole top (32.5 to 35.2 uA) and each bank's largest copy error against its reference current (sinks 0.099%, sources 0.28%, limit 2%). The sink bank's configuration plants a layout fault in which one unit half of output 3 lands on the inner net of output 4, and the core's one in which the start-up sensor's gate lands on the VBP track. LVS catches both. The models configuration plants two faults in the layout scripts that only simulation can catch, because it runs no LVS: the start-up injector's drain on the VBN track in place of VBP, which never starts the core (supply_change 100%), and a missing via1 on one drain strip of source 5, which takes 10% off that output and moves model.error to 9.8% at tt against 3% (sign-off run of 2026-12-25).

.. image:: layout/sugarbias_core.png
   :alt: sugarbias_core layout

.. image:: layout/sugarbias_sinks.png
   :alt: sugarbias_sinks layout

.. image:: layout/sugarbias_sources.png
   :alt: sugarbias_sources layout

The core's nine pfets of W 111 um (M3, M4, M5, M6 and the two dummies) form a 3 by 3 square. Each half of M3 and of M4 sits diagonally opposite its twin, M5's halves lie above and below M6, and the dummies close the ends of the middle row. Below it, one row holds MD1, four halves of M2, the two halves of M1, four more halves of M2 and MD2, so M1 sits at the centre of M2. The pfet capacitors of P3 to P6, VCN and VCR hang in one row from the mirror block. The resistor is one row of 19 short segments and nine long trim segments, the sections at its VSS end, between a short and a long dummy. The start-up, power-down and bias devices are placed in plain rows beside them.

The trim switches and their inverters take a band along the core's lower edge under the resistor, one column for each bit. The four TRIM filter segments share one ring below them, and each filtered node runs back to its first inverter on a metal3 track with a VSS track on either side, because neighbouring filter nodes coupled about 12 fF without the shields and pulled TRIMF3 43 mV below VSS. The clamp and PD filter segments share another ring, with PD on the segment nearest the top, because 0.93 fF from the PD wire onto the VCN clamp node put 2.015 V across MCCN at fast. TRIM0 to TRIM3 leave the core at its lower edge on labelled metal4.

Each bank has two unit rows and a cascode row. The two halves of every output lie point-symmetrically about the bank's centre, dummies close every row, and the cascodes have a row of their own.

The top script (layout/sugarbias.tcl) reads each cell from its own build folder and renames the devices that Magic generated for it at once, because the three builds name their generated devices independently and one name could otherwise stand for two different devices. The core is placed in the middle, the sink bank below its right half, flipped so that its outputs face the bottom edge, and the source bank above the core, flipped so that its outputs face the top edge. VBN, VCN and VBP run on metal4 with a width of 0.4 um and cross only the supply trunks, which are 2 um of metal3 below (VSS) and above (VDD) the core. The sink bank's VCN pin lies on its output edge, so VCN runs under the bank and up its left side, about 58 um in all. The top measures 175.2 by 164.1 um (28,748 um², budget 40,000 um²). TRIM0 to TRIM3 leave it at the lower edge on labelled metal4. Its own configuration, signoff/sugarbias_top.toml, holds the area and the supply current of the whole generator after a 1 us ramp (limit 20 to 70 uA).

.. image:: layout/sugarbias.png
   :alt: sugarbias top layout

Extraction of the top gives the bias nets the capacitances below (``signoff extract signoff/sugarbias_top.toml`` of the drawn top as committed).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
   * - VBN
     - 168.2
     - 120.5
   * - VCN
     - 129.0
     - 42.7
   * - VBP
     - 743.2
     - 22.8
   * - PD
     - 6.0
     - 2.1
   * - TRIM0 to TRIM3
     - 6.4 to 8.7
     - 0.8 to 2.5

Real-number model
-----------------

The model bench (benches/model.py) fits the law of the model on the mean of each bank. It runs one transient of the extracted top at each of three temperatures (-40 C, the corner's own and 85 C, with 22.5 C added where the corner sits at an end), each with a 1 us ramp to the corner's supply and then plateaus at 1.62, 1.71, 1.80, 1.89 and 1.98 V, and one slow ramp from 0 V to the corner's supply over 200 us. The run at the corner's own temperature also holds a PD pulse from 12 to 16 us. ``i0`` is the mean at the corner's own point, ``kv`` a least-squares line through that point and the two ends of the supply range, and ``kt1`` and ``kt2`` follow exactly from the other two temperatures. ``vdd_start`` is the supply on the slow ramp above which every output stays above 90% of its final value. The delays run to 90% from the supply crossing ``vdd_start`` and from the PD edge. A further run at the corner's own temperature gives PD pulses of 10, 20, 30, 40, 60, 100, 300 and 1000 ns and then supply drops to 0 V with 100 ns edges, held for 0, 0.1, 1 and 10 us, each followed by 12 us of recovery. ``delay_start`` is the longest of the 1 us ramp and the drops, and ``delay_release`` the longest of the 4 us PD pulse and the short ones (run ``build/model_parameters``).

.. list-table::
   :header-rows: 1

   * - Delay to 90% (us)
     - tt
     - slow
     - fast
   * - after the 1 us ramp
     - 2.11
     - 2.83
     - 1.72
   * - after the slowest supply drop
     - 2.64 (no hold)
     - 2.81 (1 us)
     - 2.79 (0.1 us)
   * - after the 4 us PD pulse
     - 1.92
     - 2.75
     - 1.48
   * - after the slowest short PD pulse
     - 3.62 (30 ns)
     - 3.09 (60 ns)
     - 3.59 (20 ns)

A PD pulse of a few tens of nanoseconds pulls VBN and VCN to VSS but lets the pfet clamp lift VBP only part of the way to VDD, so the start-up begins from a mixed state and the outputs climb slowly. Every case settles well within the 10 us of the specification. The model takes the longest delay, so that after any of these events it gives a chip-level simulation no current earlier than the transistors. The bench then runs the model in Icarus at the corner's own point and at the points midway between the fitted supplies and temperatures, and compares each of the sixteen outputs with the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - model.error (%)
     - Worst point
   * - tt
     - 0.083
     - 1.98 V, -40 C
   * - slow
     - 0.177
     - 1.98 V, 85 C
   * - fast
     - 0.187
     - 1.62 V, -40 C

The figures are from the sign-off run of 2026-12-25, and the worst points from the model bench run ``build/model_parameters``. The worst points lie where the supply and the temperature are both away from the corner's own, because ``kv`` is fitted at the corner's own temperature only and the law has no term that couples the two. One law serves all eight outputs of a bank, so a single output that departs from its bank shows in the figure. The planted fault source_drain_via_missing relies on this.

Sign-off figures
----------------

Every row of the sign-off is given below with its worst figure and where it occurs, from the sign-off run of ``.ci/run`` in a clean clone on 2026-12-25 (626 s on eight cores). Every figure is from one extraction of the drawn top, at code 7 unless the row names the trim, with PD and TRIM driven by sky130_fd_sc_hd__buf_1 on the logic supply, taken from the kit's layout with its capacitance. The mismatch rows give the sigma of 40 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Output current of every sink and source, held at 0.9 V
     - ≥ 9.2 and ≤ 10.8 uA
     - 9.93 uA
     - tt
     - met
   * - gm of an nfet_01v8 test device sized as the reference device and fed from sink 0, against its typical value
     - ≥ -25 and ≤ 25 %
     - 20.83 %
     - slow
     - met
   * - Sink 0, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.3996 %
     - slow, sigma of 40 samples
     - met
   * - Sink 1, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.4668 %
     - slow, sigma of 40 samples
     - met
   * - Sink 2, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.4357 %
     - slow, sigma of 40 samples
     - met
   * - Sink 3, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.4859 %
     - slow, sigma of 40 samples
     - met
   * - Sink 4, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.3484 %
     - slow, sigma of 40 samples
     - met
   * - Sink 5, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.4899 %
     - slow, sigma of 40 samples
     - met
   * - Sink 6, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.4669 %
     - slow, sigma of 40 samples
     - met
   * - Sink 7, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.3191 %
     - slow, sigma of 40 samples
     - met
   * - Source 0, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.6242 %
     - slow, sigma of 40 samples
     - met
   * - Source 1, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.6346 %
     - slow, sigma of 40 samples
     - met
   * - Source 2, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.6052 %
     - slow, sigma of 40 samples
     - met
   * - Source 3, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.6482 %
     - slow, sigma of 40 samples
     - met
   * - Source 4, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.7082 %
     - slow, sigma of 40 samples
     - met
   * - Source 5, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.5678 %
     - slow, sigma of 40 samples
     - met
   * - Source 6, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.6961 %
     - slow, sigma of 40 samples
     - met
   * - Source 7, sigma of its deviation from the mean of its bank
     - ≤ 1 %
     - 0.591 %
     - slow, sigma of 40 samples
     - met
   * - Largest output current change over the 1.62 to 1.98 V supply range
     - ≤ 2 %
     - 0.2065 %
     - slow
     - met
   * - Sinks, largest deviation from the 0.9 V current over 0.5 to 1.3 V
     - ≤ 2 %
     - 0.05203 %
     - slow
     - met
   * - Sources, largest deviation from the 0.9 V current over 0.3 to 1.0 V
     - ≤ 2 %
     - 0.002116 %
     - slow
     - met
   * - From the end of a 1 us supply ramp until every output stays above 90% of its final value
     - ≤ 10 us
     - 2.828 us
     - slow
     - met
   * - From the end of a 1 ms supply ramp until every output stays above 90% of its final value
     - ≤ 10 us
     - 0 us
     - tt
     - met
   * - From power-down release until every output stays above 90% of its final value
     - ≤ 10 us
     - 2.297 us
     - slow
     - met
   * - With 2 pF across the resistor, the later of the settle times after a 1 us supply ramp and after power-down release
     - ≤ 10 us
     - 2.836 us
     - slow
     - met
   * - With 2 pF across the resistor, peak-to-peak output current from 20 to 40 us after each event
     - ≤ 1 %
     - 2.1e-06 %
     - slow
     - met
   * - Supply current with the outputs excluded, running
     - ≤ 70 uA
     - 34.7 uA
     - tt
     - met
   * - Supply current with the outputs excluded, power-down asserted, at 85 C
     - ≤ 1 uA
     - 0.004443 uA
     - fast temp=85
     - met
   * - Real-number model against the transistors, output current
     - ≤ 3 %
     - 0.2044 %
     - slow
     - met
   * - Start-up path current once running
     - ≤ 100 nA
     - not measured
     - schematic only, 33.0 nA at fast (make margins)
     - not measured (stretch)
   * - Failed checks of the self-checking testbench of the trim register around the real-number model, in Icarus
     - ≤ 0
     - not measured
     - the trim register is not built
     - not measured
   * - Outputs of the trim register that are unknown after reset, in Icarus
     - ≤ 0
     - not measured
     - the trim register is not built
     - not measured
   * - Routing and antenna violations of the trim register after the kit's stock OpenROAD flow
     - ≤ 0
     - not measured
     - the trim register is not built
     - not measured
   * - Worst setup or hold slack of the routed trim register at the slow Liberty corner with a 5% derate
     - ≥ 0 ns
     - not measured
     - the trim register is not built
     - not measured
   * - Worst setup or hold slack of the routed trim register at the fast Liberty corner with a 5% derate
     - ≥ 0 ns
     - not measured
     - the trim register is not built
     - not measured
   * - gm of the test device against its typical value, every one of 40 mismatch samples
     - ≥ -25 and ≤ 25 %
     - 24.13 %
     - slow sample 34
     - met
   * - From the supply's return after a 5 us dip to 0.7, 0.85 or 1.0 V, until every output stays above 90% of its running current
     - ≤ 10 us
     - 1.901 us
     - slow
     - met
   * - Highest excursion of the start-up node above VDD during a 1 us supply ramp
     - ≤ 0.3 V
     - 4.7e-07 V
     - fast
     - met
   * - Highest excursion of the start-up node below VSS during a 1 us supply ramp
     - ≤ 0.3 V
     - 0.01273 V
     - tt
     - met
   * - Highest excursion of the start-up node above VDD around power-down and its release
     - ≤ 0.3 V
     - 4.7e-07 V
     - fast
     - met
   * - Highest excursion of the start-up node below VSS around power-down and its release
     - ≤ 0.3 V
     - 0.0137 V
     - slow
     - met
   * - Largest voltage between any two terminals of any transistor of the generator during a 1 us supply ramp and the start-up after it
     - ≤ 2 V
     - 1.982 V
     - fast
     - met
   * - Largest voltage between any two terminals of any transistor of the generator from the supply ramp through power-down and its release
     - ≤ 2 V
     - 1.996 V
     - fast
     - met
   * - Largest voltage between any two terminals of any transistor of the generator through supply dips to 0.7, 0.85 and 1.0 V, and through a dip to 0.7 V, a fall to 0 V and a 1 us ramp with PD asserted
     - ≤ 2 V
     - 1.997 V
     - fast
     - met
   * - Largest voltage between any two terminals of any transistor of the generator while the trim code steps through the standard cells
     - ≤ 2 V
     - 2 V
     - fast
     - met
   * - Largest excursion of any node of the generator below VSS or above VDD during a 1 us supply ramp, logic inputs excepted
     - ≤ 0.3 V
     - 0.01273 V
     - tt
     - met
   * - Largest excursion of any node of the generator below VSS or above VDD around power-down and its release, logic inputs excepted
     - ≤ 0.3 V
     - 0.08787 V
     - slow
     - met
   * - Settling as in the locked shunt row, with 30 pF across the resistor
     - ≤ 10 us
     - 4.198 us
     - slow cshunt=30p
     - met
   * - Ripple as in the locked shunt row, with 30 pF across the resistor
     - ≤ 1 %
     - 2.1e-06 %
     - slow cshunt=30p
     - met
   * - From the end of a 1 us supply ramp, after the supply was held at 0 V for 10 us, 100 us or 1 ms, until every output stays above 90% of its running current
     - ≤ 10 us
     - 2.668 us
     - slow
     - met
   * - gm of the test device at the trim code chosen, 1.8 V and 27 C, against its typical value
     - ≥ -1.5 and ≤ 1.5 %
     - 0.7085 %
     - slow
     - met
   * - gm of the test device at the trim code chosen at 27 C, read at the corner's own supply and temperature, against its typical value
     - ≥ -8 and ≤ 8 %
     - 6.759 %
     - slow
     - met
   * - Trim code whose gm at 1.8 V and 27 C lies nearest the typical gm, at least two codes from either end of the range
     - ≥ 2 and ≤ 13
     - 12
     - slow
     - met
   * - Smallest fall of gm from one trim code to the next at 1.8 V and 27 C, over all fifteen steps
     - ≥ 1 %
     - 1.961 %
     - slow
     - met
   * - Largest fall of gm from one trim code to the next at 1.8 V and 27 C, over all fifteen steps
     - ≤ 3.5 %
     - 3.303 %
     - slow
     - met
   * - From each trim code step (7 to 0, 0 to 15, 15 to 7) while running, until every output stays within 1% of its new settled current
     - ≤ 10 us
     - 2.943 us
     - fast
     - met
   * - Lowest output current during the trim code steps over that output's settled current at code 15
     - ≥ 0.5
     - 0.978
     - fast
     - met

The schematic was not run through every bench since the trim and the repairs were added. The single schematic runs that were made are named where their figures appear, in the trim section, in the design failures and in the design review.

Crossings
---------

``make crossings`` runs op, supply_current, vdd_sweep, compliance, ramp_1us, pd_release, brownout and shunt once at each of the 24 crossings of process, supply, temperature and resistor corner, on the extracted top at code 7, with vlogic at the other end of its range from VDD (run ``build/crossings`` of 2026-12-25, 7.4 minutes on five jobs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Outputs (uA)
     - Supply change (%)
     - Sink, source compliance (%)
     - Settling: 1 us ramp, PD release, dips, 2 pF, 30 pF (us)
     - Supply current (uA)
     - SU above VDD, below VSS (V)
     - Device voltage: ramp, release, brownout (V)
   * - ss, 1.62 V, -40 C, low R
     - 10.09 to 10.14
     - 0.206
     - 0.052, 0.0021
     - 2.83, 2.30, 1.90, 2.84, 4.20
     - 35.2
     - 0.000, 0.014
     - 1.9806, 1.9806, 1.9871
   * - ss, 1.62 V, -40 C, high R
     - 6.47 to 6.56
     - 0.342
     - 0.078, 0.0017
     - 3.05, 2.30, 2.18, 3.05, 4.83
     - 22.6
     - 0.000, 0.010
     - 1.9808, 1.9808, 1.9888
   * - ss, 1.62 V, 85 C, low R
     - 16.28 to 16.36
     - 0.097
     - 0.228, 0.0049
     - 3.19, 2.64, 1.44, 3.18, 4.62
     - 57.0
     - 0.000, 0.011
     - 1.9806, 1.9806, 1.9873
   * - ss, 1.62 V, 85 C, high R
     - 9.74 to 9.78
     - 0.133
     - 0.051, 0.0046
     - 3.36, 2.60, 1.54, 3.36, 5.26
     - 34.0
     - 0.000, 0.007
     - 1.9808, 1.9808, 1.9890
   * - ss, 1.98 V, -40 C, low R
     - 10.10 to 10.12
     - 0.206
     - 0.051, 0.0009
     - 1.63, 1.24, 1.11, 1.64, 3.21
     - 35.3
     - 0.000, 0.010
     - 1.9848, 2.0003, 2.0006
   * - ss, 1.98 V, -40 C, high R
     - 6.48 to 6.54
     - 0.342
     - 0.078, 0.0008
     - 1.79, 1.25, 1.09, 1.80, 3.87
     - 22.7
     - 0.000, 0.015
     - 1.9851, 2.0001, 2.0007
   * - ss, 1.98 V, 85 C, low R
     - 16.28 to 16.37
     - 0.097
     - 0.232, 0.0014
     - 2.02, 1.62, 2.02, 2.02, 3.65
     - 57.2
     - 0.000, 0.007
     - 1.9823, 1.9952, 1.9966
   * - ss, 1.98 V, 85 C, high R
     - 9.75 to 9.77
     - 0.133
     - 0.051, 0.0013
     - 2.14, 1.60, 2.15, 2.15, 4.29
     - 34.1
     - 0.000, 0.008
     - 1.9823, 1.9951, 1.9966
   * - ff, 1.62 V, -40 C, low R
     - 9.60 to 9.87
     - 0.209
     - 0.061, 0.0020
     - 2.37, 1.78, 1.79, 2.37, 3.78
     - 33.5
     - 0.000, 0.015
     - 1.9806, 1.9806, 1.9874
   * - ff, 1.62 V, -40 C, high R
     - 6.20 to 6.44
     - 0.332
     - 0.092, 0.0017
     - 2.60, 1.80, 1.99, 2.60, 4.44
     - 21.7
     - 0.000, 0.013
     - 1.9808, 1.9808, 1.9891
   * - ff, 1.62 V, 85 C, low R
     - 15.34 to 15.53
     - 0.091
     - 0.147, 0.0065
     - 2.50, 1.98, 1.62, 2.49, 3.99
     - 53.6
     - 0.000, 0.009
     - 1.9806, 1.9806, 1.9874
   * - ff, 1.62 V, 85 C, high R
     - 9.26 to 9.46
     - 0.137
     - 0.055, 0.0067
     - 2.67, 1.96, 1.93, 2.66, 4.62
     - 32.4
     - 0.000, 0.009
     - 1.9808, 1.9808, 1.9891
   * - ff, 1.98 V, -40 C, low R
     - 9.61 to 9.85
     - 0.209
     - 0.061, 0.0009
     - 1.36, 1.00, 0.96, 1.37, 3.01
     - 33.6
     - 0.000, 0.012
     - 1.9847, 2.0013, 2.0017
   * - ff, 1.98 V, -40 C, high R
     - 6.21 to 6.41
     - 0.332
     - 0.091, 0.0008
     - 1.51, 1.01, 0.81, 1.51, 3.69
     - 21.7
     - 0.000, 0.013
     - 1.9854, 2.0012, 2.0017
   * - ff, 1.98 V, 85 C, low R
     - 15.36 to 15.52
     - 0.091
     - 0.148, 0.0015
     - 1.58, 1.26, 2.22, 1.58, 3.28
     - 53.7
     - 0.000, 0.009
     - 1.9817, 1.9962, 1.9974
   * - ff, 1.98 V, 85 C, high R
     - 9.27 to 9.44
     - 0.137
     - 0.055, 0.0013
     - 1.67, 1.25, 1.24, 1.68, 3.90
     - 32.5
     - 0.000, 0.010
     - 1.9825, 1.9960, 1.9973
   * - sf, 1.62 V, -40 C
     - 7.64 to 7.68
     - 0.269
     - 0.073, 0.0020
     - 2.95, 2.19, 2.24, 2.96, 4.53
     - 26.8
     - 0.000, 0.014
     - 1.9807, 1.9807, 1.9883
   * - sf, 1.62 V, 85 C
     - 11.73 to 11.84
     - 0.086
     - 0.064, 0.0031
     - 3.06, 2.36, 2.03, 3.06, 4.75
     - 41.3
     - 0.000, 0.008
     - 1.9807, 1.9807, 1.9885
   * - sf, 1.98 V, -40 C
     - 7.62 to 7.69
     - 0.269
     - 0.072, 0.0008
     - 1.68, 1.16, 1.13, 1.68, 3.54
     - 26.9
     - 0.000, 0.015
     - 1.9856, 2.0016, 2.0019
   * - sf, 1.98 V, 85 C
     - 11.72 to 11.85
     - 0.086
     - 0.064, 0.0013
     - 1.90, 1.44, 2.72, 1.91, 3.83
     - 41.4
     - 0.000, 0.007
     - 1.9821, 1.9966, 1.9978
   * - fs, 1.62 V, -40 C
     - 7.75 to 8.13
     - 0.312
     - 0.068, 0.0017
     - 2.49, 1.89, 1.78, 2.50, 4.12
     - 27.1
     - 0.004, 0.013
     - 1.9807, 1.9807, 1.9881
   * - fs, 1.62 V, 85 C
     - 11.95 to 12.27
     - 0.094
     - 0.066, 0.0106
     - 2.74, 2.17, 1.10, 2.73, 4.47
     - 41.7
     - 0.000, 0.006
     - 1.9807, 1.9807, 1.9881
   * - fs, 1.98 V, -40 C
     - 7.75 to 8.11
     - 0.312
     - 0.068, 0.0009
     - 1.47, 1.08, 0.88, 1.48, 3.36
     - 27.1
     - 0.000, 0.012
     - 1.9847, 1.9999, 2.0004
   * - fs, 1.98 V, 85 C
     - 11.96 to 12.26
     - 0.094
     - 0.066, 0.0017
     - 1.76, 1.37, 1.84, 1.77, 3.71
     - 41.8
     - 0.000, 0.005
     - 1.9823, 1.9948, 1.9963

Every row that the sign-off runs at the crossings holds there except the own device voltage rows of pd_release and brownout at the 1.98 V, -40 C crossings, which reach 2.0016 and 2.0019 V against 2.0 V. The largest voltage there lies from the body to the drain of M6C, when VCR falls about 20 mV below VSS about 1 us after PD release, while the start-up pulls VBP down. The case stands on the pending list. The node excursion beyond the rails is 0.090 V at most (ff, 1.62 V, -40 C, high R). The ripple is 3.4e-6% at most, with 2 pF and with 30 pF across R, and the powered-down supply current 0.0048 uA at most. The output current moves from 6.2 uA (ff, 1.62 V, -40 C, high R) to 16.4 uA (ss, 1.98 V, 85 C, low R), which is the constant-gm behaviour, since the output current row holds at typical only. The hot crossings with low R, where M5C is out of saturation, give the largest sink compliance figure (0.23% at ss, 1.98 V, 85 C, low R), and the largest supply change is 0.34% (ss, 1.98 V, -40 C, high R), against 2% for both. The start-up path current cannot be read on the extracted generator, so that row gives no value here, as at the corners. The restart, ramp_1ms and model benches and the mismatch rows were not run at the crossings since the trim was added.
