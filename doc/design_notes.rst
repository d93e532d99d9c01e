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
     - 7.5
     - 9.0
     - 5.9
   * - resistor (kOhm)
     - 9.99
     - 8.46
     - 11.56
   * - gm1·R
     - 0.812
     - 0.822
     - 0.813

The resistor moves by -15.3% and +15.8%. gm1·R moves by +1.2% at slow and +0.1% at fast.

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
   * - RIN1, RIN2, MFN, MFP
     - res_high_po W 0.35 um, L 80 um, and W 4 um, L 4 um
     - PD edges of 60 to 90 ns at the first inverter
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
     - Now
   * - nominal deviation at slow (%)
     - +23.3
     - +20.7
   * - nominal deviation at fast (%)
     - -15.0
     - -13.6
   * - 40 samples at slow (%)
     - 18.9 to 27.1
     - 18.2 to 22.6
   * - sigma at slow (%)
     - 1.8
     - 1.08
   * - 40 samples at fast (%)
     -
     - -15.0 to -12.6
   * - sigma at fast (%)
     -
     - 0.58

The first-cut figures are those of the design review. The present figures are from the schematic run of the three corners (run ``build/schematic``). The sign-off run on the extracted top (``.ci/run`` of 2026-12-25) gives 17.5 to 23.2% at slow with a sigma of 1.32%, and -15.4 to -12.3% at fast with a sigma of 0.72%, because the renumbered devices draw other samples.

The nominal +20.7% at slow is made of 1/R (+18.1%), the cold lift of gm1·R (+1.2%) and the follower's body effect and the remaining terms (+0.9%). The 24 short segments take 3 points off 1/R.

The sigma at slow was 1.8%, of which M3 and M4 gave 1.6%, M1 and M2 0.7% and the resistor segments 0.4%. M3 and M4 now have 4.4 times the area at about the same W/L, so their share scales to about 0.76%. M1 and M2 are unchanged at about 0.7%. The resistor has 24 segments of 0.85 um² in place of four of 13.5 um², so its share grows to about 0.65% if it follows the area. These shares are estimated by scaling and were not simulated one group at a time. Together they give about 1.2%, against the 1.08% measured. M1 and M2 were not enlarged, because their share is now no larger than the others and a larger M1 would move the sink units, which are the same device.

Nothing cancels the cold lift of gm1·R. It is 1.2 points of the 4.3 points of margin at slow.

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

PD comes from the logic supply and enters through two res_high_po segments (RIN1, RIN2) into nfet and pfet capacitors of 16 um² each (MFN, MFP), which give edges of 60 to 90 ns at the first inverter. The first inverter (MP1, MN1, W 0.42 um, L 1 um) is long, because PD can sit 0.36 V below VDD when the logic supply is low, and a short inverter then draws microamperes. Its output PDB carries capacitors of 16 um² to both rails (MQN, MQP), so that the second inverter (MP2, MN2) adds no overshoot to PDI, which is high under power-down.

Under power-down, MCBN pulls VBN to VSS through RBN (one res_high_po segment of W 0.35 um and L 80 um), MCCN pulls VCN to VSS through RCN1 to RCN4, MCCR pulls VCR through RCR1 and RCR2, MCN1 and MCN2 hold the sources of M1C and M2C at VSS, MCBP pulls VBP to VDD, MSW opens the leak path and MCL holds SU low. The series resistors make VBN fall over about 0.3 us and VCN and VCR over about a microsecond. A fast clamp on VBN kicked M2's gate, and through it the resistor node VR, below VSS at PD assertion.

The drains of M3 to M6 (P3 to P6) carry pfet capacitors of about 0.9 pF to VDD (MCP3 to MCP6), so that they cannot be pulled below VSS as VBP falls at start-up, and VCN and VCR carry pfet capacitors to VDD (MCVN, MCVR) that are inverted while those nodes are low. Before that change P5 fell to -0.71 V for 84 ns after PD release at ff, 1.98 V, -40 C, low R, and put 2.69 V across M5.

The transient benches give the figures below on the schematic (run ``build/schematic``, ``signoff sim signoff/sugarbias.toml ... --corner tt,slow,fast --schematic``). The figures on the extracted top are in the comparison table further down.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settling after a 1 us ramp (us)
     - 1.69
     - 2.48
     - 1.24
   * - VBP past VDD - ``|Vtp|`` after the ramp (us)
     - 2.43
     - 3.19
     - 2.00
   * - Peak output current, 1 us ramp (uA)
     - 27.3
     - 21.3
     - 31.8
   * - Settling after PD release (us)
     - 1.78
     - 2.52
     - 1.37
   * - Peak output current after PD release (uA)
     - 28.2
     - 21.4
     - 33.3
   * - Recovery from dips to 0.7, 0.85 and 1.0 V (us)
     - 1.15, 0.70, 0.03
     - 1.74, 1.53, 0.68
     - 0.83, 0.12, 0
   * - Restart after 10 us, 100 us and 1 ms off (us)
     - 1.57, 1.65, 1.67
     - 2.22, 2.33, 2.42
     - 1.18, 1.21, 1.22
   * - SU above VDD, ramp and release (V)
     - 0.015, 0.039
     - 0.026, 0.032
     - 0.000, 0.031
   * - SU below VSS, ramp and release (V)
     - 0.015, 0.057
     - 0.022, 0.047
     - 0.015, 0.063

The peak output current during start-up is 21 to 33 uA at the three corners.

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

The code-step bench (benches/trim_step.sp) runs the generator at code 7 and steps TRIM through the standard cells on vlogic to code 0 at 30 us, to 15 at 50 us and back to 7 at 70 us. It prints the longest time after a step until every output stays within 1% of its new value, and the lowest output current during the steps over its settled current at code 15. Its figures at the three corners are in the comparison table below.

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

The figures come from the sign-off runs of signoff/sugarbias_core.toml, signoff/sugarbias_sinks.toml, signoff/sugarbias_sources.toml and signoff/sugarbias_top.toml made by ``.ci/run`` on 2026-12-25, which also check DRC with the kit's KLayout deck and Magic's full rules (antenna rules are not run). Each cell's configuration carries one more row on the block alone: the core's supply current after a 1 us ramp (33.1 to 35.7 uA, limit 20 to 70 uA), the same figure for the whole top (33.1 to 35.7 uA) and each bank's largest copy error against its reference current (sinks 0.099%, sources 0.28%, limit 2%). The sink bank's configuration plants a layout fault in which one unit half of output 3 lands on the inner net of output 4, and the core's one in which the start-up sensor's gate lands on the VBP track. LVS catches both. The models configuration plants two faults in the layout scripts that only simulation can catch, because it runs no LVS: the start-up injector's drain on the VBN track in place of VBP, which never starts the core (supply_change 100%), and a missing via1 on one drain strip of source 5, which takes 10% off that output and moves model.error to 9.8% at tt against 3% (sign-off run of 2026-12-25).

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

Schematic and extracted figures
-------------------------------

Every row of the sign-off is given below with its worst figure and where it occurs, from the schematic (run ``build/schematic``, ``signoff sim signoff/sugarbias.toml ... --corner tt,slow,fast --schematic``, and run ``build/schematic_model`` for model_match) and from the extracted top (the sign-off run of ``.ci/run`` in a clean clone on 2026-12-25). The table of the sign-off marks every row "on the schematic" because the benches drive PD from a kit standard cell that has no layout, but the generator itself is the extracted top in every run of the second column. Each figure is judged at the corners that its row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - iout_typ
     - 9.2 to 10.8 uA
     - 10.24, tt
     - 10.23, tt
   * - gm_track
     - -25 to 25 %
     - 20.68, slow
     - 20.67, slow
   * - sink_mismatch_0
     - at most 1 %
     - 0.479, slow (sigma of 40)
     - 0.427, slow (sigma of 40)
   * - sink_mismatch_1
     - at most 1 %
     - 0.444, slow (sigma of 40)
     - 0.412, slow (sigma of 40)
   * - sink_mismatch_2
     - at most 1 %
     - 0.38, slow (sigma of 40)
     - 0.39, slow (sigma of 40)
   * - sink_mismatch_3
     - at most 1 %
     - 0.382, slow (sigma of 40)
     - 0.451, slow (sigma of 40)
   * - sink_mismatch_4
     - at most 1 %
     - 0.347, slow (sigma of 40)
     - 0.382, slow (sigma of 40)
   * - sink_mismatch_5
     - at most 1 %
     - 0.43, slow (sigma of 40)
     - 0.304, slow (sigma of 40)
   * - sink_mismatch_6
     - at most 1 %
     - 0.391, slow (sigma of 40)
     - 0.516, slow (sigma of 40)
   * - sink_mismatch_7
     - at most 1 %
     - 0.37, slow (sigma of 40)
     - 0.402, slow (sigma of 40)
   * - source_mismatch_0
     - at most 1 %
     - 0.816, slow (sigma of 40)
     - 0.635, slow (sigma of 40)
   * - source_mismatch_1
     - at most 1 %
     - 0.594, slow (sigma of 40)
     - 0.592, slow (sigma of 40)
   * - source_mismatch_2
     - at most 1 %
     - 0.765, slow (sigma of 40)
     - 0.599, slow (sigma of 40)
   * - source_mismatch_3
     - at most 1 %
     - 0.559, slow (sigma of 40)
     - 0.653, slow (sigma of 40)
   * - source_mismatch_4
     - at most 1 %
     - 0.549, slow (sigma of 40)
     - 0.657, slow (sigma of 40)
   * - source_mismatch_5
     - at most 1 %
     - 0.45, slow (sigma of 40)
     - 0.487, slow (sigma of 40)
   * - source_mismatch_6
     - at most 1 %
     - 0.822, slow (sigma of 40)
     - 0.623, slow (sigma of 40)
   * - source_mismatch_7
     - at most 1 %
     - 0.665, slow (sigma of 40)
     - 0.609, slow (sigma of 40)
   * - supply_change
     - at most 2 %
     - 0.247, slow
     - 0.247, slow
   * - sink_compliance
     - at most 2 %
     - 0.0507, slow
     - 0.0511, slow
   * - source_compliance
     - at most 2 %
     - 0.00211, slow
     - 0.00214, slow
   * - settle_ramp_1us
     - at most 10 us
     - 2.48, slow
     - 2.72, slow
   * - settle_ramp_1ms
     - at most 10 us
     - 0, tt
     - 0, tt
   * - settle_pd_release
     - at most 10 us
     - 2.52, slow
     - 2.76, slow
   * - shunt_settle
     - at most 10 us
     - 2.52, slow
     - 2.76, slow
   * - shunt_ripple
     - at most 1 %
     - 4.6e-05, slow
     - 4.8e-05, slow
   * - idd
     - at most 70 uA
     - 35.34, tt
     - 35.3, tt
   * - idd_pd
     - at most 1 uA
     - 0.0529, fast at 85 C
     - 0.0533, fast at 85 C
   * - model_match
     - at most 3 %
     - 0.187, fast
     - 0.187, fast
   * - gm_track_mismatch
     - -25 to 25 %
     - 22.62, slow (sample 36)
     - 23.19, slow (sample 18)
   * - brownout_settle
     - at most 10 us
     - 1.74, slow
     - 1.91, slow
   * - su_high_ramp
     - at most 0.3 V
     - 0.0263, slow
     - 0.0125, slow
   * - su_low_ramp
     - at most 0.3 V
     - 0.0224, slow
     - 0.00578, slow
   * - su_high_release
     - at most 0.3 V
     - 0.0389, tt
     - 0.0256, tt
   * - su_low_release
     - at most 0.3 V
     - 0.0629, fast
     - 0.0715, fast
   * - shunt_30p_settle
     - at most 10 us
     - 3.84, slow
     - 4.09, slow
   * - shunt_30p_ripple
     - at most 1 %
     - 4.4e-05, slow
     - 4.6e-05, slow
   * - restart_settle
     - at most 10 us
     - 2.42, slow
     - 2.67, slow
   * - startup_idle (stretch)
     - at most 100 nA
     - 33.0, fast (make margins)
     - not measured

The extraction of the top holds 3012 fF of wiring, of which the core carries 1655 fF, the sink bank 195 fF and the source bank 1149 fF, against 2999 fF for the three cells extracted alone. It slows the start-up and settling figures by 6 to 10%, and it leaves the DC figures within 1%. The mismatch rows differ between the two runs mostly because the extracted devices are numbered afresh and draw other samples. The worst gm sample at slow moves from 22.6% to 23.2% for the same reason (sigma 1.08% on the schematic, 1.32% extracted, mean 20.6% and 20.2%). The start-up path current reads a device current inside the core, so it has no extracted figure. Its schematic figure is from ``make margins``.

Crossings
---------

``make crossings`` runs op, supply_current, vdd_sweep, compliance, ramp_1us, pd_release, brownout and shunt once at each of the 24 crossings of process, supply, temperature and resistor corner, on the extracted top (run ``build/crossings`` of 2026-12-25, 12 minutes on two jobs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Outputs (uA)
     - Supply change (%)
     - Sink, source compliance (%)
     - Settling: 1 us ramp, PD release, dips, 2 pF, 30 pF (us)
     - Supply current (uA)
     - SU above VDD, below VSS (V)
   * - ss, 1.62 V, -40 C, low R
     - 10.23 to 10.28
     - 0.247
     - 0.051, 0.0021
     - 2.72, 2.76, 1.91, 2.76, 4.09
     - 35.7
     - 0.022, 0.060
   * - ss, 1.62 V, -40 C, high R
     - 6.56 to 6.65
     - 0.369
     - 0.077, 0.0017
     - 2.80, 2.76, 2.03, 2.81, 4.54
     - 22.9
     - 0.020, 0.060
   * - ss, 1.62 V, 85 C, low R
     - 16.64 to 16.72
     - 0.072
     - 0.251, 0.0049
     - 3.03, 3.11, 1.46, 3.11, 4.52
     - 58.3
     - 0.035, 0.058
   * - ss, 1.62 V, 85 C, high R
     - 9.95 to 9.99
     - 0.176
     - 0.052, 0.0045
     - 3.06, 3.06, 1.34, 3.06, 4.92
     - 34.8
     - 0.033, 0.058
   * - ss, 1.98 V, -40 C, low R
     - 10.23 to 10.25
     - 0.247
     - 0.051, 0.00086
     - 1.42, 1.51, 1.08, 1.51, 3.04
     - 35.8
     - 0.033, 0.076
   * - ss, 1.98 V, -40 C, high R
     - 6.57 to 6.63
     - 0.369
     - 0.076, 0.00083
     - 1.47, 1.51, 1.13, 1.51, 3.55
     - 23.0
     - 0.029, 0.076
   * - ss, 1.98 V, 85 C, low R
     - 16.63 to 16.73
     - 0.072
     - 0.254, 0.0014
     - 1.77, 1.91, 1.40, 1.91, 3.50
     - 58.5
     - 0.034, 0.072
   * - ss, 1.98 V, 85 C, high R
     - 9.95 to 9.97
     - 0.176
     - 0.052, 0.0013
     - 1.80, 1.90, 1.20, 1.90, 3.98
     - 34.8
     - 0.030, 0.072
   * - ff, 1.62 V, -40 C, low R
     - 9.73 to 10.00
     - 0.240
     - 0.060, 0.002
     - 2.16, 2.17, 1.62, 2.17, 3.54
     - 34.0
     - 0.000, 0.057
   * - ff, 1.62 V, -40 C, high R
     - 6.29 to 6.52
     - 0.353
     - 0.090, 0.0017
     - 2.25, 2.17, 1.70, 2.25, 4.04
     - 22.0
     - 0.000, 0.057
   * - ff, 1.62 V, 85 C, low R
     - 15.68 to 15.86
     - 0.071
     - 0.162, 0.0065
     - 2.30, 2.37, 1.50, 2.37, 3.84
     - 54.8
     - 0.025, 0.056
   * - ff, 1.62 V, 85 C, high R
     - 9.45 to 9.65
     - 0.166
     - 0.055, 0.0067
     - 2.35, 2.34, 1.51, 2.35, 4.26
     - 33.0
     - 0.022, 0.056
   * - ff, 1.98 V, -40 C, low R
     - 9.73 to 9.97
     - 0.240
     - 0.060, 0.00087
     - 1.12, 1.21, 0.89, 1.20, 2.81
     - 34.0
     - 0.006, 0.073
   * - ff, 1.98 V, -40 C, high R
     - 6.29 to 6.50
     - 0.353
     - 0.090, 0.00085
     - 1.16, 1.21, 0.93, 1.21, 3.35
     - 22.0
     - 0.003, 0.073
   * - ff, 1.98 V, 85 C, low R
     - 15.68 to 15.85
     - 0.071
     - 0.163, 0.0015
     - 1.36, 1.50, 1.42, 1.50, 3.15
     - 54.9
     - 0.018, 0.072
   * - ff, 1.98 V, 85 C, high R
     - 9.46 to 9.63
     - 0.166
     - 0.055, 0.0013
     - 1.39, 1.49, 1.24, 1.49, 3.66
     - 33.1
     - 0.015, 0.072
   * - sf, 1.62 V, -40 C
     - 7.74 to 7.79
     - 0.285
     - 0.072, 0.002
     - 2.70, 2.64, 2.04, 2.70, 4.23
     - 27.2
     - 0.000, 0.056
   * - sf, 1.62 V, 85 C
     - 11.98 to 12.09
     - 0.109
     - 0.067, 0.0031
     - 2.82, 2.82, 1.95, 2.82, 4.48
     - 42.2
     - 0.000, 0.056
   * - sf, 1.98 V, -40 C
     - 7.72 to 7.79
     - 0.285
     - 0.071, 0.00084
     - 1.37, 1.41, 1.09, 1.41, 3.23
     - 27.2
     - 0.000, 0.074
   * - sf, 1.98 V, 85 C
     - 11.97 to 12.10
     - 0.109
     - 0.067, 0.0013
     - 1.64, 1.72, 1.14, 1.72, 3.59
     - 42.3
     - 0.000, 0.070
   * - fs, 1.62 V, -40 C
     - 7.85 to 8.24
     - 0.332
     - 0.067, 0.0017
     - 2.27, 2.29, 1.63, 2.29, 3.88
     - 27.4
     - 0.046, 0.060
   * - fs, 1.62 V, 85 C
     - 12.21 to 12.53
     - 0.139
     - 0.070, 0.011
     - 2.48, 2.55, 0.77, 2.55, 4.25
     - 42.7
     - 0.066, 0.058
   * - fs, 1.98 V, -40 C
     - 7.86 to 8.22
     - 0.332
     - 0.067, 0.00085
     - 1.21, 1.30, 0.93, 1.30, 3.15
     - 27.5
     - 0.052, 0.075
   * - fs, 1.98 V, 85 C
     - 12.21 to 12.52
     - 0.139
     - 0.070, 0.0017
     - 1.48, 1.62, 0.96, 1.62, 3.52
     - 42.7
     - 0.056, 0.074

Every row that the sign-off runs at the crossings holds there. The ripple is 9.2e-5% at most, with 2 pF and with 30 pF across R, and the powered-down supply current 0.053 uA at most. The output current moves from 6.3 uA (ss, 1.62 V, -40 C, high R) to 16.7 uA (ss, 1.98 V, 85 C, low R), which is the constant-gm behaviour, since the output current row holds at typical only. The hot crossings with low R, where M5C is out of saturation, give the largest sink compliance figure (0.25% at ss, 1.62 V and 1.98 V, 85 C, low R) and a supply change of 0.07%, against 2% for both. The start-up path current cannot be read on the extracted generator, so that row gives no value here, as at the corners. The same run on the three extracted cells with estimated routes between them gave the same currents to 0.01 uA and settling times within 0.03 us of these. The restart and ramp_1ms benches, run at the same crossings on the extracted top (run ``build/crossings_long``, 1.5 minutes on four jobs), give a restart of 3.04 us at worst (ss, 1.62 V, 85 C, high R) and 0 us after a 1 ms ramp at every crossing. The model bench there (run ``build/crossings_model``) gives model.error of 0.17 to 0.19%. The mismatch rows were not run at the crossings.
