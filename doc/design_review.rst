Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked from the requirements and the plan alone. A second review of the same plan added the last four cases. The reviewers reasoned each case from the plan and the kit's figures rather than simulating it, and the table gives the fix taken into the design and the test or run that covers it. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A VCN diode sized at a quarter of the unit's W/L leaves M1 and every sink at a Vds of 0.08 to 0.17 V, out of saturation. The core then settles at 16 to 29 uA and the uncascoded VCN feed moves the outputs by 2.5 to 4.9% over the supply.
     - blocking
     - The VCN diode (MDN) runs at about five times the unit's current density and is fed by a cascoded pfet unit. M1's cascode is wide and short, so M1 and every sink keep about 0.1 V above Vdsat.
     - op prints Vds - Vdsat of every core, bias and unit device; iout_typ; supply_change
   * - A dominant-pole MOS capacitor on VBP with a weak injector cannot settle in time. At slow, after PD release or a 1 us ramp, 25 to 55 pF and 2 to 3 uA give 7 to 20 us against 10 us.
     - blocking
     - No compensation capacitor is placed, because the bank gates already put the VBP pole below 1/(R·2 pF). The injector is sized to pull VBP down by more than ``|Vtp|`` within about 1 us at slow.
     - ramp_1us, pd_release and shunt, which print when VBP crosses VDD - ``|Vtp|`` and the peak output current
   * - A longer M2 does not hold the supply row, because the long nfet bins are DIBL-limited (Early voltage 20 to 33 V at any length). At slow, Vds(M2) moves 0.36 V and the outputs 1.6 to 2.2%.
     - serious
     - M2 has its own cascode M2C on the bias VCR, which holds Vds(M2) near 0.2 V at every supply.
     - vdd_sweep at every corner; op prints Vds - Vdsat of M2 and M2C
   * - A pfet unit of 100 um² at slow gives 0.76 to 1.09% per source, and with eight rows and an 11% spread on each sigma estimate one row fails with a chance of 37 to 89%.
     - serious
     - The pfet unit is 198 um² (two halves of 45 um by 2.2 um), and the nfet unit 54 um².
     - source_mismatch and sink_mismatch rows, 40 samples at every corner
   * - A wide-swing VCP of 0.15 V starves the pfet units at slow, where ``|Vtp|`` of 1.18 V plus the cascodes' body effect leaves them at the knee.
     - minor
     - The pfet cascodes are gated at VSS. Every pfet unit then sees the same Vsd at any supply, and no VCP generator is needed.
     - op prints Vsd - Vdsat of M3, M4 and source 0; source_compliance
   * - A leaker of W/L 1/10 is fully on at fast once running (VCN near 0.78 V) and draws about 210 nA.
     - minor (stretch row)
     - The leaker is W/L 1/100 or less.
     - startup_idle at every corner
   * - pfet-diode loads hold the sinks at 0.29 V at slow, below their compliance, so every transient figure is taken on a sink in triode.
     - minor
     - Sinks drive nfet followers gated at 1.5 V and sources drive nfet diodes. Every transient bench prints the output voltages of its loads.
     - ramp_1us, ramp_1ms, pd_release, shunt
   * - gm1·R is near 0.75 rather than 1 to 1.39, because M2's body is at VSS. The resistor alone takes +21 to +23% of the 25% gm row at slow.
     - risk
     - gm1·R is kept within 2% over the corners by running M1 in moderate inversion, and the operating point is stated with the body effect.
     - gm_track at every corner; the design notes give gm1·R and M1's inversion coefficient at each corner
   * - The settle rows pass when the generator never restarts after power-down, because the final value is then the leakage and every output stays above 90% of it.
     - serious
     - Every transient bench compares its end currents with the running current and prints a failing settle time when they disagree.
     - pd_release, shunt, ramp_1us, ramp_1ms
   * - The placed top layout gets no DRC or LVS when only the three leaf blocks are listed, so swapped VBN and VCN routes between them would pass.
     - serious
     - Not built yet. The drawn top must be listed as a cell of its own with its routes, with zero DRC errors and an LVS match against the top netlist. The item stands on the pending list.
     - none yet
   * - After a short supply interruption VCN still holds about 0.44 V, so a leaker gated by VCN starts almost off and SU needs about 20 us to rise.
     - serious
     - A bleed of about 650 kOhm from VCN to VSS lets VCN fall while the supply is off, so the leaker is on when the supply returns. The restart bench gives 2.4 us or less at the three corners with this fix (schematic run of the three corners, ``build/schematic``).
     - restart, with the supply off for 10 us, 100 us and 1 ms at every corner
   * - A bank with one device per output cannot be common-centroid, so a linear gradient appears as a difference between the end columns.
     - serious
     - Every unit, in the core and in the banks, is two parallel half-width devices, so that the two halves of each output can be placed point-symmetrically about the bank's centre.
     - the schematics; the bank layouts when drawn

Review of the first cut
-----------------------

The first cut was simulated on its schematic beyond its own benches: 30 crossings of process, supply, temperature and resistor corner, 200 mismatch samples at three corners, a broken-loop AC run of the core, forced sweeps of the loop with the start-up disabled, and stress decks with PD toggled, PD glitches, supply dips, a 10 ms ramp and 10 to 200 pF across R. Every locked row held at every crossing. The findings and what was done about each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Finding
     - Fix, or reason for none
     - Test or run
   * - 9
     - The gm row is missed at slow once mismatch is counted: 18.9 to 27.1% over 40 samples, sigma 1.8%, 6 samples above 25%. M3 and M4 gave 1.6% of that sigma.
     - The core pfet mirror (M3, M4 and their copies M5, M6) was made two halves of W 111 um and L 5 um each, 4.4 times the area of a source unit, with two pfet dummies. The resistor became 24 short segments, which cuts its corner spread. At slow the 40 samples now give 18.2 to 22.6%, sigma 1.08%, on the schematic (run ``build/schematic``), and 17.5 to 23.2%, sigma 1.32%, on the extracted top (sign-off run of 2026-12-25).
     - own row gm_track_mismatch, every one of 40 samples at slow and fast
   * - 10
     - After a 5 us dip to 0.85 V the start-up stays almost off, because VBN keeps its charge and the sensor on VBN holds the injector off. The outputs took 10.1 us at slow.
     - A bleed of about 650 kOhm lets VCN fall while the supply is low, and a cascode gated by VCN in series with the sensor opens the sensor whenever VCN has fallen. The dips to 0.7, 0.85 and 1.0 V settle in 1.75 us or less at the three corners (schematic run ``build/schematic``).
     - own row brownout_settle at every corner; restart kept
   * - 11
     - SU is driven 0.8 V above VDD and 0.42 V below VSS on every start-up, because the leaker's channel charge lands on a node of a few femtofarads.
     - SU has an nfet capacitor of 25 um² to VSS (MCK). The three corners give 0.039 V above VDD and 0.063 V below VSS at most (schematic run ``build/schematic``).
     - own rows su_high and su_low on ramp_1us and pd_release at every corner
   * - 12
     - The pfet cascodes of the bias branches leave saturation at 85 C with low R (M5C down to -233 mV).
     - Listed, with smaller cascodes that reduce the loss. The feeding pfets M5 and M6 stay in saturation, so VCN and VCR are still set by copies of the core current, and the outputs at those crossings are in the crossings table of the design notes.
     - make margins; make crossings
   * - 13
     - The loop gain reaches +1 at zero phase with 35 to 45 pF across R.
     - None needed for the row. After the resize the loop reaches +1 only at 68 to 75 pF across R.
     - make loop; own rows shunt_30p_settle and shunt_30p_ripple at every corner
   * - 14
     - The start-up overshoot is 2.2 to 4.3 times the final current at the three corners.
     - Reported. The peak output current is printed by ramp_1us and pd_release and is given in the design notes.
     - ramp_1us, pd_release
   * - 15
     - The op and supply_current benches read device parameters inside the core, which fail once the core is drawn.
     - The row benches read only port currents and node voltages. The saturation margins and the start-up path current moved to the schematic-only target make margins, and the start-up path row stands on the pending list.
     - every row on the extracted cells; make margins

Review of the changed start-up
------------------------------

The start-up with the sensor cascode and the VCN bleed was given to one reviewer together with the specification and nothing else. The reviewer simulated the schematic with 23 decks of its own at tt, slow, fast and the 24 crossings: dips of 5 us to 0.5 to 1.3 V, dips of 1 us to 100 us, supply edges of 100 ns, 1 us, 10 us and 1 ms, PD asserted and released before, during and after a dip and during a ramp, PD pulses of 20 ns to 2 us, supply steps between 1.62 and 1.98 V, and partial states forced with initial conditions (VBN or VCN or both charged with VBP at VDD, the core half on). Every case restarted and settled. The findings were all excursions of SU beyond the 0.3 V of the own rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Finding
     - Fix
     - Test or run
   * - R1
     - On PD release SU rises 0.31 V above VDD at fs, 1.98 V, 85 C (0.29 V at fast). The kick capacitor from SU to VDD was a pfet in depletion with SU near VDD, only about 52 fF, so the step of VCN when the core catches coupled through the leaker's last device into SU.
     - MCK was made an nfet capacitor of 25 um² from SU to VSS, which is in inversion, and so at its full value, whenever SU is high.
     - own rows su_high_release and su_high_ramp at every corner; the reviewer's decks again at all 27 corners
   * - R2
     - When the supply falls to 0 V in 1 us, SU goes 0.36 V below VSS at slow and stays near 0.3 V for the whole time off, because the capacitor to VDD pulls SU down with the supply and nothing holds SU to VSS then.
     - The same change. With its capacitor to VSS, SU no longer follows the supply down.
     - the reviewer's decks again at all 27 corners; own rows su_low_release and su_low_ramp
   * - R3
     - A 5 us dip to 0.5 V with 10 us edges takes SU 0.44 V below VSS at fs, 1.98 V, -40 C, and beyond 0.3 V at 15 of the 27 corners.
     - The same change.
     - the reviewer's decks again at all 27 corners
   * - R4
     - A dip to 0.5 V with 100 ns edges takes SU 0.28 V below VSS at ss, 1.98 V, 85 C, high R.
     - The same change.
     - the reviewer's decks again at all 27 corners

The reviewer's 22 decks that measure SU and settling were then run again at all 27 corners on the changed schematic (``signoff sim`` with the reviewer's configuration, ``--schematic --samples 0``). SU stays within 0.12 V above VDD and 0.08 V below VSS in every case, the longest settle is 3.9 us (PD released inside a dip at sf, 1.62 V, 85 C), and every output returns to its running current. The start-up path current once running is 14.6 nA at worst (ff, 1.98 V, 85 C, high R), and the injector leaks 4 pA into VBP. The decks are the reviewer's and were not taken into the project. The su rows of ramp_1us and pd_release and the brownout bench cover the same ground in the sign-off.

The reviewer also noted a partial state reached by a real sequence: after a supply fall VBN stays charged above VDD, which forward-biases M3C's drain junction into its well. The generator restarted from it in every case.

Review of the drawn top
-----------------------

Once the top was drawn and the model written, one reviewer was given the specification and the design (schematics, netlists, layout scripts and the model with its parameter files) and nothing else. The reviewer simulated the extracted top with decks of its own at tt, slow, fast and the 24 crossings: supply ramps of 100 ns to 10 ms, dips and drops of several depths and lengths, falls with 1 us and 10 us edges, supply steps within the range, PD pulses of 2 ns to 5 us and toggling at 1 and 20 MHz, PD asserted and released during ramps and dips, the dips with 2 pF and 30 pF across R, and the project's supply current and gm benches. It also played each run's supply and PD into the model in Icarus and compared the two. Every output recovered within 10 us in every case (4.46 us at the slowest), with no oscillation, the PD current stayed at 0.053 uA or less at 85 C, and SU stayed within 0.13 V of the rails. No locked row failed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Finding
     - Fix, or reason for none
     - Test or run
   * - T1
     - After a PD pulse of 10 to 40 ns the outputs take 2.4 to 4.5 us to reach 90%, while the model gave full current 1.5 to 1.9 us after release (fast, 20 ns: 3.57 us against 1.48 us). The pulse empties VBN and VCN but VBP rises only part of the way, so the start-up begins from a mixed state. Medium, for the model.
     - The model bench now times PD pulses of 10 ns to 1 us at each corner, and ``delay_release`` is the longest release, 3.1 to 3.6 us. The datasheet says that the model is late by up to 2.1 us after a long power-down.
     - model bench in the sign-off (model_match) and ``make model-parameters``; unit tests of the disturbance run and of the slowest delay
   * - T2
     - After a supply drop to 0 V with 100 ns edges and no hold the outputs take 3.0 us at fast and 2.9 us at tt, while the model gave 1.7 and 2.1 us. Low, for the model.
     - The same run adds supply drops held for 0 to 10 us, and ``delay_start`` is the longest start, 2.6 to 2.8 us. With the outputs held at 0.9 V, as in the model bench, the drops give up to 2.79 us at fast.
     - model bench in the sign-off and ``make model-parameters``
   * - T3
     - When the supply collapses in 100 ns, VBP goes 0.63 to 0.82 V below VSS and VCN and VBN 0.34 to 0.57 V above the collapsed VDD at every corner, and after a fall in 1 us VBN stays 0.48 to 0.65 V above it for the whole time off, with M3C's drain junction forward-biased. With PD asserted VBP goes 0.28 to 0.46 V below VSS. Low.
     - None. The charge on the bank gates leaves through junctions when the supply falls faster than the core can follow, and the junction current ends with that charge. The generator restarts from this state in every case (3.68 us at most after drops held 0.05 to 3 us). The 0.3 V rows hold SU, which stays within 0.13 V.
     - restart and brownout rows of the sign-off; restart at the 24 crossings (run ``build/crossings_long``, 3.04 us at worst)
   * - T4
     - In a 5 us dip to 1.2 V, below the supply range, the outputs fall to 72% at fast while the model holds 100%, and to 55% at tt while the model turns them off and adds its start-up delay. Low, for the model.
     - None in the model, because the dip lies outside the supply range of the specification. The datasheet says that the model does not describe dips below 1.62 V.
     - datasheet, Real-number model
   * - T5
     - The sources carry -1.1% (sf, 1.98 V, 85 C) to +5.0% (fs, 1.62 V, -40 C) more than the sinks, because the core's pfet mirror and the source units have different lengths. No row limits it. Observation.
     - Given in the datasheet for the platform group.
     - crossings run ``build/crossings`` (op)

The reviewer also recomputed three budgets: the supply current at typical (3.5 times 10.10 uA, 35.4 uA, against 35.30 uA simulated), the resistor (24 segments of 221 Ohm of contact head and 195 Ohm of body, 9.98 kOhm, of which only the body moves with temperature and the resistor corner, so the gm margin rests on the kit's head model), and the PD current at 85 C (0.053 uA at most). The model's settled currents agreed with the transistors within 0.02%, and apart from T1 and T2 its timing was early by 0.24 us at most. The reviewer's decks were kept outside the project. Mismatch samples, the schematic, supply edges under 100 ns and PD pulses under 2 ns were not part of this review.

Review of the drawn generator and of the trim plan
--------------------------------------------------

The drawn generator was reviewed once more from its extraction, and the plan for the trim was reviewed before the trim was built. Those reviews gave the findings below, which are numbered as in the review records. Each fix was built into the schematic and the layout, and the test or run named beside it covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Finding
     - Fix
     - Test or run
   * - 16
     - With PD high at 1.62 V from a logic supply and VDD at 1.98 V, the first PD inverter (pfet W 1 um, L 0.15 um) draws 3.5 uA at ff and 85 C against the power-down row of 1 uA.
     - PD enters through a filter of two res_high_po segments and a long first inverter (W 0.42 um, L 1 um). The corners carry the logic supply vlogic at the other end of its range from VDD, and every bench drives PD from sky130_fd_sc_hd__buf_1 on vlogic through 1 Ohm. The buffer is a cell of the sign-off with its layout's capacitance.
     - idd_pd at fast, with vlogic at 1.62 V and code 7 (0.0044 uA extracted, sign-off run of 2026-12-25)
   * - 17
     - The nodes between the leak path's three series pfets reach -11.45 V at PD release at fast on the extraction (-42 V on the schematic), because they have almost no capacitance of their own.
     - The leak path is one pfet of W 0.42 um and L 20 um, and the node LS between it and the power-down switch carries a pfet capacitor of 9 um² to VDD.
     - own rows excursion_ramp and excursion_release, the largest excursion of any node beyond the rails, 0.3 V at every corner (0.088 V at worst, extracted, sign-off run of 2026-12-25)
   * - 18
     - P5 falls to -0.71 V for 84 ns after PD release at ff, 1.98 V, -40 C, low R, which puts 2.69 V across M5, and 2.46 to 2.51 V after a 1 us ramp or a dip. MINJ sees 2.05 V from gate to drain.
     - P3 to P6, VCN and VCR carry pfet capacitors to VDD, the clamps of VBN, VCN and VCR act through series resistors, and the sources of M1C and M2C are held at VSS under power-down.
     - own rows device_voltage_ramp, device_voltage_release and device_voltage_brownout, the largest voltage between two terminals of any transistor, 2.0 V at every corner (1.983, 1.996 and 1.997 V at fast, extracted, sign-off run of 2026-12-25)
   * - 28
     - A pair of inverters in front of each switch does not invert, so a high bit would short its section and the code would run the wrong way.
     - Each switch gate is driven through three inverters, so a high bit opens the switch and puts its section in.
     - the trim bench, in which code 15 gives the lowest gm, and own row trim_monotonic (gm falls by 1.96% or more at every step, extracted, sign-off run of 2026-12-25)
   * - 29
     - A trimmed gm within 5% cannot be met at slow, because gm moves by +5.9% at -40 C and -4.2% at 85 C at a fixed code, mostly through gm1·R.
     - The trim is judged within 1.5% at 27 C, where it is set, and within 8% at the corner's own supply and temperature.
     - own rows trim_gm_27 and trim_gm at every corner (+0.71% and +6.76% at slow, extracted, sign-off run of 2026-12-25)
   * - 30
     - The trim range runs out at the high-R end, because gm moves as R to the -0.85 and the slow corner needs nearly all of the range.
     - The sections are made of a longer segment, so that the LSB is about 3.1% of R, and code 7 is the default. The slow and fast parts then trim to codes well inside the range.
     - own row trim_code, 2 to 13 at every corner (12 at slow and 3 at fast, extracted, sign-off run of 2026-12-25), and ``make trim-mismatch`` on 40 samples at slow and fast (run ``build/trim_mismatch`` on the schematic: 40 of 40 parts within 1.5% at 27 C at slow, one of them at code 14, and 39 of 40 at fast)
   * - 31
     - TRIM levels from a logic supply below VDD leak through short inverters in the same way as PD, about 1.7 uA at ff and 85 C with three bits high.
     - Each TRIM pin enters through a long first inverter (W 0.42 um, L 1 um), and the two later inverters are L 0.5 um, because at L 0.15 um their subthreshold leakage alone took 0.21 uA at fast.
     - idd_pd at fast with vlogic at 1.62 V and the default code, which drives TRIM0 to TRIM2 high (0.0044 uA extracted, sign-off run of 2026-12-25)
   * - 32
     - A settling time measured to 90% cannot fail on a falling step, because every output lies above 90% of its new value at once.
     - The code-step bench measures the time until every output stays within 1% of its new value, for rising and falling steps.
     - own row trim_step_settle at every corner (2.94 us at fast, extracted, sign-off run of 2026-12-25), and a test of the measurement with a slow falling edge, which a 90% threshold would pass (tests/test_trim_step.py)

Review of the trim and the logic supply
---------------------------------------

Once the trim, the logic supply and the repairs above were in the schematic, one reviewer was given the specification and the design and nothing else. The reviewer simulated the schematic with decks of its own at tt, slow, fast and the 24 crossings, with PD and TRIM driven by sky130_fd_sc_hd__buf_1 on vlogic: the logic supply up before, after and during the supply ramp and lost while running, PD held through ramps, dips and drops, PD pulses of 20 ns to 4 us at codes 7 and 15, code steps while running, every code at every corner, and the supply, compliance, shunt and power-down rows at codes 0, 7 and 15. No row of the specification failed at code 7. Every code step settled within 1% in 2.81 us or less, every code gave a monotonic current, and the power-down current stayed at 0.0014 uA or less at 85 C with vlogic at 1.62 V. The findings are below. Mismatch, the extraction, 1 ms ramps and code changes during a ramp were not part of this review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Finding
     - Fix, or reason for none
     - Test or run
   * - L1
     - A TRIM edge from the buffer (80 to 180 ps) kicks the first trim inverter's output 0.25 to 0.47 V beyond the rails at every corner. The whole generator sees 2.36 V on MP1_0 at fast, against the own limit of 2.0 V. No bench measured the device voltage of a code step.
     - Each TRIM pin has the filter of the PD pin (one res_high_po segment into an nfet capacitor of 32 um²) and the first inverter's output an nfet capacitor of 16 um². The code-step bench then gives 2.0022 V at fast on the schematic, because a switch gate still rises about 20 mV above VDD as it closes. Three further changes did not hold 2.0 V, and they are listed in the design failures.
     - own row device_voltage_trim on the code-step bench at every corner (1.9998 V at fast on the extracted top, sign-off run of 2026-12-25, and 2.0022 V on the schematic)
   * - L2
     - With PD held high, a 1 us supply ramp couples through the PD filter's capacitor to VDD into PDF and puts 2.010 to 2.025 V on MFN at the 1.62 V corners, and 5 us dips with 100 ns edges give up to 2.35 V. No bench ramped or dipped the supply under power-down.
     - The filter capacitors of PDF and PDB go to VSS only. The reviewer's decks, run again on the changed schematic at tt, slow, fast and ss and ff at 1.62 V, 85 C, high R, give 1.815 to 1.992 V.
     - own row device_voltage_brownout, whose bench now adds a dip to 0.7 V, a fall to 0 V and a 1 us ramp with PD asserted (1.997 V at fast, extracted, sign-off run of 2026-12-25)
   * - L3
     - With the logic supply absent or every TRIM pin low the generator runs at code 0, 15.4 uA at tt and a gm of +48.7% at slow, and PD cannot be asserted. Nothing inside the generator sets a default code.
     - None in the generator, because a high bit must put its section in. The trim register resets to code 7, and the datasheet requires the logic supply and the code before the outputs are used.
     - the trim register's reset test, not built yet (pending)
   * - L4
     - At the 1.98 V crossings, which the sign-off rows do not run, the brownout and PD release give 1.993 to 1.9999 V on the schematic, within 7 mV of the own limit.
     - None yet. On the extracted top the 1.98 V, -40 C crossings exceed the limit by up to 1.9 mV across M6C, when VCR falls about 20 mV below VSS after PD release. No capacitor or clamp was added in this change, because the core has only 91 um² left within its area row, and the case stands on the pending list.
     - ``make crossings``, which prints device_voltage for ramp_1us, pd_release and brownout at the crossings (run ``build/crossings`` on the extracted top: up to 2.0016 V after PD release and 2.0019 V in the brownout bench at the 1.98 V, -40 C crossings, listed on the pending list)
   * - L5
     - When the supply falls, the capacitors to VDD take P3 0.61 to 1.14 V and LS up to 1.13 V below VSS. The device voltages stay within 2.0 V, and both are p+ nodes in a well at the falling VDD, so no junction is forward-biased.
     - None. Only the excursion rows of the ramp and the release judge node excursions, because a falling supply leaves nodes that hold their charge beyond the rails.
     - own row device_voltage_brownout, which includes a fall to 0 V
