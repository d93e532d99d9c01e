Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked from the requirements and the plan alone. A second review of the same plan added the last four cases. Every case below was worked by hand against the plan, and the table gives the fix taken into the design and the test or run that covers it. Severity is the reviewers' own.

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
     - No compensation capacitor is placed, because the bank gates already put the VBP pole below 1/(R·2 pF). The injector is sized to pull VBP down by more than |Vtp| within about 1 us at slow.
     - ramp_1us, pd_release and shunt, which print when VBP crosses VDD - |Vtp| and the peak output current
   * - A longer M2 does not hold the supply row, because the long nfet bins are DIBL-limited (Early voltage 20 to 33 V at any length). At slow, Vds(M2) moves 0.36 V and the outputs 1.6 to 2.2%.
     - serious
     - M2 has its own cascode M2C on the bias VCR, which holds Vds(M2) near 0.2 V at every supply.
     - vdd_sweep at every corner; op prints Vds - Vdsat of M2 and M2C
   * - A pfet unit of 100 um² at slow gives 0.76 to 1.09% per source, and with eight rows and an 11% spread on each sigma estimate one row fails with a chance of 37 to 89%.
     - serious
     - The pfet unit is 198 um² (two halves of 45 um by 2.2 um), and the nfet unit 54 um².
     - source_mismatch and sink_mismatch rows, 40 samples at every corner
   * - A wide-swing VCP of 0.15 V starves the pfet units at slow, where |Vtp| of 1.18 V plus the cascodes' body effect leaves them at the knee.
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
     - See the start-up section of the design notes.
     - restart, with the supply off for 10 us, 100 us and 1 ms at slow
   * - A bank with one device per output cannot be common-centroid, so a linear gradient appears as a difference between the end columns.
     - serious
     - Every unit, in the core and in the banks, is two parallel half-width devices, so that the two halves of each output can be placed point-symmetrically about the bank's centre.
     - the schematics; the bank layouts when drawn
