Design notes
============

The figures here come from the schematic netlists with junction areas and estimated wire loads. Each table names the run that made it. They replace the estimates of the plan where the two differ.

Devices
-------

The device bench (``make devices``, which runs ``signoff sim signoff/sugarbias.toml devices --corner tt,slow,fast``) forces 10 uA into a diode-connected nfet unit (two halves of 4.5 um by 6 um) and a pfet unit (two halves of 50 um by 2.5 um), and reads M1 inside the running generator. The threshold is the model's own at the operating point. The slope factor n comes from the nfet unit at 1 nA, and M1's inversion coefficient from its gm/Id and n.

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
     - 9.2
     - 5.5
   * - resistor (kOhm)
     - 9.96
     - 8.22
     - 11.76
   * - gm1·R
     - 0.816
     - 0.824
     - 0.820

M1 runs at an inversion coefficient of 5 to 9, lower than the 12 of the plan, and gm1·R is 0.82 rather than 0.75. gm1·R moves by 1.0% at slow and 0.5% at fast, inside the 2% budget. The resistor moves by -17.4% and +18.1%, so the gm row is set almost entirely by the resistor corner.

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
   * - M1C, each sink cascode
     - W 20 um, L 2 um, two fingers
     - a low Vgs leaves M1 about 0.1 V above Vdsat
   * - M2C
     - W 80 um, L 2 um, eight fingers
     - four M1C, on its own bias VCR
   * - M3, M4, M5, each source unit
     - two halves, W 50 um, L 2.5 um, five fingers
     - W/L 20 for a small overdrive; 250 um² a unit for matching
   * - M3C, M4C, M5C, each source cascode
     - W 50 um, L 2.5 um, five fingers
     - one unit half, gate at VSS
   * - M6, M6C
     - one unit half and half a cascode
     - 5 uA into the VCR diode
   * - MDN
     - W 2 um, L 5 um
     - about five times the unit's current density, VCN near 1.0 V
   * - MDR
     - W 1 um, L 3 um
     - sets VCR near 0.93 V, so Vds(M2) is about 0.2 V
   * - R
     - four segments of res_high_po, W 1.41 um, L 9.6 um
     - 9.96 kOhm at tt, with two end dummies

Operating point
---------------

The op bench (``signoff sim signoff/sugarbias.toml op --corner tt,slow,fast --samples 0``) starts the generator from a 1 us supply ramp with every output held at 0.9 V and prints Vds - Vdsat of every core, bias and unit device at 30 us. For a pfet it is Vsd - |Vdsat|.

.. list-table::
   :header-rows: 1

   * - Device
     - tt (V)
     - slow (V)
     - fast (V)
   * - M1
     - 0.110
     - 0.108
     - 0.103
   * - M1C
     - 0.353
     - 0.453
     - 0.278
   * - M2
     - 0.085
     - 0.093
     - 0.072
   * - M2C
     - 0.349
     - 0.086
     - 0.624
   * - M3
     - 0.450
     - 0.222
     - 0.677
   * - M3C
     - 0.362
     - 0.398
     - 0.341
   * - M4
     - 0.450
     - 0.222
     - 0.676
   * - M4C
     - 0.419
     - 0.797
     - 0.061
   * - M5
     - 0.449
     - 0.221
     - 0.676
   * - M5C
     - 0.111
     - 0.178
     - 0.079
   * - M6
     - 0.458
     - 0.231
     - 0.685
   * - M6C
     - 0.193
     - 0.229
     - 0.183
   * - MDR
     - 0.608
     - 0.687
     - 0.536
   * - sink 0 unit
     - 0.111
     - 0.108
     - 0.104
   * - sink 0 cascode
     - 0.481
     - 0.542
     - 0.450
   * - source 0 unit
     - 0.449
     - 0.222
     - 0.677
   * - source 0 cascode
     - 0.234
     - 0.309
     - 0.169

Every device keeps 50 mV or more. The tightest are M4C at fast (61 mV), because VBP rises with the supply while the cascode's source does not, and M2 at fast (72 mV). The output current is 10.08 uA at tt, 10.64 uA at slow and 9.12 uA at fast.

Because every pfet cascode has its gate at VSS and the same current density, every pfet unit sees the same Vsd at any supply. The supply sweep (vdd_sweep) moves the outputs by 0.05% at every corner.

gm of the test device
---------------------

The gm bench simulates two halves sized as M1 as a source follower on sink 0, gate at 1.5 V, at the corner and under the typical models at 1.8 V and 27 C from the same netlist (``signoff sim signoff/sugarbias.toml gm --corner tt,slow,fast``).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (uS)
     - Sink 0 (uA)
     - Deviation (%)
   * - tt
     - 83.2
     - 10.08
     - 0
   * - slow
     - 102.6
     - 10.64
     - +23.3
   * - fast
     - 70.7
     - 9.12
     - -15.0

The slow corner is within 1.7 points of the 25% limit. Almost all of it is the resistor (-17.4%, low corner with -40 C), which the design cannot change without trim.

Start-up and power-down
-----------------------

At power-up VCN is low, so the leaker (three pfets of W 0.42 um and L 14 um in series, gates on VCN) pulls SU high through the PD switch, and the injector (W 0.5 um, L 2 um) pulls VBP down. Once the core conducts, the sensor (W 1 um, L 6 um, gate on VBN) pulls SU low and the injector turns off, while VCN rising nearly turns the leaker off. The injector was first W 2 um and L 0.5 um, which drove every output to 120 to 330 uA during start-up. The narrower injector keeps the peak output current at 24 to 39 uA and still moves VBP past VDD - |Vtp| within 0.65 us of power-down release at slow (ramp_1us and pd_release).

Under power-down, two inverters buffer PD, nfet clamps pull VBN, VCN and VCR to VSS, a pfet clamp pulls VBP to VDD, the leaker's switch opens and SU is clamped low. The powered-down supply current at 85 C is 0.053 uA at most (supply_current, fast).

A short supply interruption was checked against the case that VCN keeps its charge while the supply is off, so that the leaker starts almost off. The restart bench holds the supply at 0 V for 10 us, 100 us and 1 ms at each corner. At slow, VCN still holds 0.49, 0.44 and 0.37 V when the supply returns, the leaker passes about 7 nA, and the outputs settle 5.2, 4.0 and 3.7 us after the ramp. That is inside the 10 us row, so the leaker stays gated by VCN. A leaker gated at VSS with W/L 1/400 was also simulated on its own and drew 98 nA at fast and 111 nA at ff, -40 C, 1.98 V, which would miss the 100 nA stretch row.

Running, the start-up path draws 0.21 nA at tt and 11.7 nA at fast (supply_current).

Stability
---------

With 2 pF across the resistor, the shunt bench settles in 0.82 us at slow and the peak-to-peak ripple from 20 to 40 us after each event is below 1e-4%. A broken-loop AC run of the core has not been made yet.
