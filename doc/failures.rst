Design failures
===============

Each failure met during the design is kept here with its cause and its fix, in the order in which it was found.

Leaker with no model
--------------------

A single pfet leaker of W 0.5 um and L 50 um stopped every run with "could not find a valid modelname". The pfet_01v8 bins end at L 20.2 um. The leaker was made of three pfets in series, each W 0.42 um and L 14 um, which keeps W/L at 1/100.

Core current moved by the half-width units
------------------------------------------

Splitting M1 and M2 into two parallel halves of W 4.25 um, so that every output can be common-centroid, raised the core current at typical from 10.2 to 10.6 uA. Narrow devices have a different threshold and mobility in the continuous models, so two halves are not one device of twice the width. The halves were widened to W 4.5 um, which gives 10.08 uA.

Pfet cascode at the fast corner
-------------------------------

With every pfet cascode as large as a whole unit, M4C had only 41 mV above Vdsat at the fast corner, below the 50 mV budget, because VBP rises with the supply while the cascode's source does not. The pfet cascodes were made the size of one unit half, which raises their Vsg by about 30 mV and gives M4C 61 mV at fast.

Source bank mismatch at the slow corner
---------------------------------------

A bank test of 40 mismatch samples at ss, -40 C and 1.62 V gave a worst source row of 0.92% with a pfet unit of 198 um² (two halves of 45 um by 2.2 um), inside the 1.0% limit but outside the 0.85% budget that the estimator's spread calls for. The pfet unit was raised to 250 um² (two halves of 50 um by 2.5 um) at the same W/L. The op bench then gives a worst source row of 0.70% at slow.

Ringing output currents in transients
-------------------------------------

The supply sweep read 13.9 uA on each source at 1.62 V and 10.1 uA at 1.71 V, with every node voltage of the core unchanged. Trapezoidal integration leaves the current of a voltage source that holds a capacitive node ringing after a fast event, and the ringing does not decay. Every run now uses gear integration, set once for the configuration.

Swapped saturation margins in the op bench
------------------------------------------

The op bench first printed a negative Vds - Vdsat for every pfet. The bench read Vdsat into the Vds figure and Vds into the Vdsat figure for the pfets. The reads were corrected, and every pfet now shows 0.06 V or more at the three corners.

Start-up overshoot
------------------

The first injector (W 2 um, L 0.5 um) pulled VBP down to about 0.37 V before the sensor turned it off, so every output peaked at 120 to 330 uA during start-up and the supply saw a spike of several milliamperes. The injector was made W 0.5 um and L 2 um. The peak output current is now 24 to 39 uA, and VBP still passes VDD - ``|Vtp|`` within 0.65 us of power-down release at slow.

Kick capacitor alone after a supply dip
---------------------------------------

A pfet capacitor from SU to VDD (MCK) was first added on its own, so that a fast supply return would lift SU and turn the injector on. It did not shorten the recovery from a dip to 0.85 V at slow. VBN keeps its charge on the bank gates while the supply is low, so the sensor stays on and pulls SU back down within a few hundred nanoseconds of the kick. The capacitor was kept because it holds SU near VDD during a fast ramp, and the sensor was given the cascode described next.

Bleed on VCN with the sensor on VBN
-----------------------------------

A bleed of about 650 kOhm from VCN to VSS (RB1 to RB8) lets VCN fall while the supply is low, so that the leaker is fully on when the supply returns. On its own it left the recovery at 8.9 us in a scratch run at slow, because VBN still held its charge and the sensor on VBN kept SU low. An nfet (MSNC, gate on VCN) was put in series with the sensor. With VCN bled down the sensor is open whatever VBN holds, and the injector acts until the core carries current again.

Start-up schematic rejected by xschem
-------------------------------------

Two net labels with the same name at the same point made xschem exit with status 10 and write no netlist. One of the two labels was removed.

Pfet cascodes hot with low resistance
-------------------------------------

The bias branches' pfet cascodes are gated at VSS like the output cascodes. At 85 C with the low resistor corner the core current rises to about 16 uA, VCN and VCR rise and ``|Vtp|`` falls, so M5C and M6C leave saturation. Smaller cascodes (M5C W 12.5 um, M6C W 6 um) raise their Vsg and reduce the loss but do not remove it at every crossing, and lowering VCN further would take M1's margin at ff, -40 C and high resistance below 50 mV. The case is listed in the design notes with its effect on the outputs.

Start-up capacitor to VDD
-------------------------

MCK was first a pfet from SU to VDD. With SU near VDD that pfet is in depletion and gives only about 52 fF, so when the core caught after PD release, the step of VCN coupled through the leaker's last device and lifted SU 0.31 V above VDD at fs, 1.98 V, 85 C. With SU low it gave its full 189 fF and pulled SU 0.36 to 0.44 V below VSS whenever the supply fell in 1 to 10 us. MCK was made an nfet capacitor from SU to VSS, which has its full value whenever SU is high and does not follow the supply. The start-up review describes the cases and the runs.

Start-up node lost in the extracted core
----------------------------------------

The first extracted run of ramp_1us stopped with "no such vector xdut.xcore.xstartup.su". In the extracted core the start-up cell is flattened and its node is named xstartup_su, while the schematic names it xstartup.su, and signoff does not map one to the other for a net inside a subcircuit of a drawn cell. SU was made a port of the start-up cell and joined to a net su of the core, as VR already was. Both netlists then name it xdut.xcore.su.

Stretch row on the pending list
-------------------------------

The first clean-clone run failed on the pending row for startup_idle, because signoff only notes a stretch row that gives no value, and a pending row under which nothing fails must be removed. The item stands under a plain key of the project's own.

Start-up node renamed by the extracted top
------------------------------------------

Once the top was drawn and listed, ramp_1us stopped with "waves.txt has no column v(xdut.xcore.su)". The top is extracted flat, so the core's node is the net xcore_su of the generator, and signoff writes the probe as v(xdut.xcore_su). The post now reads that column as the start-up node, and refuses a waves file that gives both names.

Parameter file refused by Icarus 12
-----------------------------------

The model read its parameter file with $fgets into a string, which Icarus 13 accepts and Icarus 12, the version that Debian installs, refuses ("$fgets's first argument must be a reg"). Each line is now read into a vector and converted to a string, and the model and its testbench run in both versions.

Analog configuration of the top with one row
--------------------------------------------

The first configuration of the drawn top held only its area row, and signoff stopped with "no binding row is measured by a bench". The supply current of the whole generator after a 1 us ramp was added as its second row, as the core's configuration has, which also shows that the drawn top starts at every corner.

Model ready too early after a short PD pulse
--------------------------------------------

The first model took its release delay from a clean 4 us PD pulse, 1.5 to 2.8 us at the three corners. A PD pulse of a few tens of nanoseconds empties VBN and VCN but lifts VBP only part of the way, and the outputs then take up to 3.6 us, so the model gave full current while the transistors still carried a quarter of it. A supply drop with no hold did the same to the start delay. The model bench now times PD pulses of 10 ns to 1 us and supply drops of 0 to 10 us, and each delay is the longest of them.

Power-down input leaking from a lower logic supply
--------------------------------------------------

With PD from a buffer on a logic supply of 1.62 V and VDD at 1.98 V, the first inverter of the power-down cell (pfet W 1 um, L 0.15 um) drew 3.5 uA at ff and 85 C, against the power-down row of 1 uA. A short pfet is far from off with its gate 0.36 V below its source. The first stage was made W 0.42 um and L 1 um, which draws 58 pA in the same state.

Power-down leakage of the trim inverters
----------------------------------------

With the trim added, the power-down current at fast rose from 4 nA to 0.21 uA. The second and third inverters of each TRIM pin were drawn at L 0.15 um, and with full swing on their inputs the eight off devices still leak about 25 nA each at ff and 85 C. They were lengthened to L 0.5 um, which gives 4 nA for the whole generator again.

Inner nodes of the leak path far below VSS
------------------------------------------

The nodes between the three series pfets of the leak path reached -11.45 V at PD release on the extracted top (-42 V on the schematic), because they had almost no capacitance of their own and the gate step on VCN coupled straight into them. Capacitors to VSS on those nodes stopped the swing but slowed the start-up from a 1 us ramp to 4.3 us at fast, and the last node still overshot VDD when VCN rose. The leak path was made one pfet of L 20 um, the longest that the pfet bins model, with its power-down switch on the SU side.

Floating leak node under power-down
-----------------------------------

With the power-down switch moved to the SU side and the VCN clamp acting at once, the node LS between the leaker and its switch reached -23 V when PD was asserted. The leaker's channel formed while LS was cut off on both sides, and its charge had nowhere to go. VCN is now clamped through 300 kOhm, so the leaker turns off slowly while LS is still tied to VDD through its channel, and LS carries a 9 um² capacitor to VDD.

Overshoot of the power-down inverters
-------------------------------------

A long-channel first inverter driven by a 1 ns PD edge put PDB and PDI 0.2 to 0.43 V beyond the rails, because the gate step of the slow first stage couples through its overlap capacitance faster than its channel can hold the output. PD now reaches the first inverter through about 150 kOhm of res_high_po loaded by MOS capacitors, which gives edges of 60 to 90 ns, and PDB carries a MOS load of its own.

Clamps that push nodes below VSS
--------------------------------

A long VCN clamp (L 10 um) pulled VCN 44 mV below VSS with its channel charge at release, which put 2.024 V on M5C at fast. A slow VCR clamp with no clamp on N2 let N2 fall to -0.18 V under power-down, which put 2.16 V on M2C. The VCN and VCR clamps became small devices behind resistors, and N1 and N2 got clamps of their own. With the fast VBN clamp, the gate of M2 then kicked VR 95 mV below VSS at PD assertion, and the trim switch MS3, its gate at VDD, saw 2.0003 V at fast. VBN is now clamped through one 75 kOhm segment, which slows its fall to a few hundred nanoseconds and leaves VR 40 mV below VSS at worst.

Trim range at the edge of the code rows
---------------------------------------

With section segments of L 1.34 um (a step of 2.9% of R) the slow corner trimmed to code 13, the last code of its own row, and one of 40 mismatch samples at slow needed code 14. The carry steps were also 0.3% larger than the others, because each carry closes one more switch of 26 to 37 ohm. The section segments were lengthened to L 1.48 um (3.1% of R) and the switches widened to W 60 um, so slow trims to code 12 and fast to code 3.

Trim search at the wrong temperature
------------------------------------

The first trim search set the temperature to 27 C before each ngspice reset, and every code was then read at the header's temperature, because reset reloads the deck's .temp. The temperature is set again after every reset. The same deck, without a quit at the end of its control block, also ran the netlist's transient once more in batch mode, and its control blocks now end with quit.

Design rules of the trim band
-----------------------------

The first layout of the trim band failed DRC on metal spacing. Gate lines of 0.23 um under via pads of 0.26 um left notches of 0.015 um, side-by-side via pairs left narrow gaps of metal2 and metal3, and a lone via3 sat on metal4 below the minimum area. The gate lines were widened to 0.26 um, the gaps between via pairs filled, and a VDD line was added on metal4. The kit's transistor generator takes w per finger, places contacts at a pitch of 0.48 um at L 0.15 um rather than at L + 0.29, and alternates the gate contact between the ends of the fingers, which the switch layout follows.

Filter capacitor to VDD
-----------------------

The PD filter had one capacitor to VSS (MFN) and one to VDD (MFP), and PDB had the same pair. With PD held high, a 1 us supply ramp coupled through MFP into PDF, which is held only through 150 kOhm, and put 2.010 to 2.025 V on MFN at the 1.62 V corners. A 5 us dip with 100 ns edges under power-down gave 2.35 V. Both filters now have their capacitance to VSS only (MFN and MQN, W 8 um, L 4 um), and the same cases give 1.992 V at most on the schematic.

Fast edges on the TRIM pins
---------------------------

The TRIM pins went straight to the long first inverters, and the 0.1 ns edges of the buffers kicked their outputs 0.25 to 0.47 V beyond the rails, which put 2.36 V on MP1_0 at fast. Each TRIM pin now has the filter of the PD pin (one segment of W 0.35 um and L 80 um into an nfet capacitor of 32 um²), and the first inverter's output carries an nfet capacitor of 16 um².

Switch gates above VDD during code steps
----------------------------------------

With the filters in, the code-step bench still gives 2.0022 V at fast on the schematic (trim_step at fast, ``--schematic``), where a switch gate rises about 20 mV above VDD as the switch closes, and the section nodes fall up to 0.14 V below VSS as switches open. Three changes were simulated on the schematic with four code steps at fast, at ss, 1.98 V, -40 C, low R and at sf, 1.98 V, 85 C. A third inverter of L 2 um gave 2.005 to 2.043 V, because its weak output let the edges of its input kick the switch gate. An nfet capacitor of 16 um² on each switch gate gave 2.003 to 2.008 V. An nfet capacitor of 32 um² on each section node gave 2.000 to 2.006 V. None of them held 2.0 V, so the third inverter keeps W 1 um and W 0.5 um at L 0.5 um and no capacitor was added. The own row device_voltage_trim stays on the pending list with its best figure until the cause is found.
