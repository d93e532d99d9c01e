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

The first injector (W 2 um, L 0.5 um) pulled VBP down to about 0.37 V before the sensor turned it off, so every output peaked at 120 to 330 uA during start-up and the supply saw a spike of several milliamperes. The injector was made W 0.5 um and L 2 um. The peak output current is now 24 to 39 uA, and VBP still passes VDD - |Vtp| within 0.65 us of power-down release at slow.
