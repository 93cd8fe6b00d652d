ladder16
========

``ladder16`` is the first block tiled by the ladder library. It holds one row of 16 ``res_unit`` leaves in series from VREFL to VREFH, a ``res_dummy`` at each end of the row, a dummy row of 18 above and below, and a closed ptap guard ring. It is built from source by ``make layout`` (``designs/ladder16/build.tcl``) and its schematic is ``netlist/ladder16.spice``.

Floorplan
---------

The unit resistor is drawn by the kit's generator (``sky130_fd_pr__res_high_po_2p85``, l = 3.19 um, the pick of ``sizing/sizing.tcl``) standing upright, with head A at the bottom and head B at the top. Its metal 1 jumper leaves head A towards the left edge of the cell and head B towards the right edge. Units in odd columns are placed upside down, so the B jumper of unit k meets the A jumper of unit k + 1 on their shared edge, at the top after an upright unit and at the bottom after a turned one. Every unit therefore has the same heads, contacts, jumpers and poly neighbours.

The dummy carries the same resistor drawing and a 0.5 um metal 1 bar over its centre from the bottom to the top of its cell, which ties both heads. The bars of the end columns and the dummy rows join and reach the edge of the array. The ring's metal 1 lip abuts that edge, and ``ladder::ring`` fills with metal 1 the gap that is left because the ring is a whole number of 1 um segments.

.. list-table::
   :header-rows: 1

   * - dimension
     - value
   * - unit pitch (x by y)
     - 3.33 um by 7.87 um
   * - resistor body to body in a row
     - 0.48 um
   * - head to head between rows
     - 0.52 um
   * - ptap stripe, metal lip
     - 0.34 um, 0.30 um
   * - ring segment length
     - 1.00 um
   * - cell extent, with implants
     - 61.53 um by 25.53 um (1570.9 um²)

Ports
-----

All ports are labelled on metal 1 in the top cell. Tap k is the node between unit k - 1 and unit k, counted from VREFL, so T0 is VREFL and T16 is VREFH, and neither is a separate port.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VREFH
     - top of the string, jumper B of unit 15
   * - VREFL
     - bottom of the string, jumper A of unit 0
   * - VSS
     - guard ring, dummies and substrate
   * - T1 to T15
     - taps, jumper A of units 1 to 15

Sign-off
--------

The results below come from ``taskset -c 0,1 signoff run signoff/rstring8.toml`` at commit d81bda2, on two cores. The run ends with ``SIGNOFF OPEN``, because every row of the specification belongs to ``rstring8`` and its benches, which are not built yet. Those rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - check
     - result
     - time
   * - drc
     - no violation in the KLayout deck or in Magic's full rules
     - 5.7 s
   * - lvs
     - pass, 18 ports
     - 1.5 s
   * - pex
     - pass, R-C, 32.7 fF and 1903 resistors of wiring
     - 2.3 s
   * - faults
     - cut_res_spacing caught by poly.2
     - 5.6 s
   * - whole run
     - SIGNOFF OPEN
     - 12.2 s

Note that LVS drops the 38 dummies on both sides, because their heads are shorted, so it cannot see a dummy that floats. The tcltest ``ties-ladder16`` holds Magic's flat extraction of the built cell to ``checks/ties.tcl`` instead, which requires every dummy to have both heads and its substrate on VSS and the 16 units to form one string from VREFL to VREFH. Density and antenna rules were not run.

Extracted string
----------------

``ngspice -b bench/ladder16_taps.sp`` runs an operating point of the extracted netlist at tt with VREFH at 1.8 V. At commit d81bda2 the string drew 218.53 uA, which is 514.8 ohm per unit against 506.6 ohm for the bare device, so wiring and contacts add 1.6 %. The steps alternate between 113.03 mV across an upright unit and 111.97 mV across a turned one, a DNL of +0.0047 and -0.0047 LSB of this 16-unit string. The two orientations extract with different contact resistance, and because they alternate the error does not accumulate along the string.
