Layout check
============

Extraction cannot see a missing guard ring or a dummy on the wrong net, and LVS drops shorted dummies, so sign-off alone would pass a layout without them. ``make layout-check`` (``hazsize layout-check SPEC``) reads the built GDS with KLayout and checks what the plan asks of the layout. It takes the geometry from the GDS only. The sizing record gives the counts of gates that each group must hold.

The check connects the kit's layers as Magic's extraction does: diffusion and tap through licon to li, li through mcon, via, via2 and via3 up to met4, and poly outside the resistor marker (66/13) through licon. A via3 on a MiM's top plate lands on capm rather than the met3 plate under it. The PMOS devices take their well as bulk, and the NMOS devices the substrate, which the P+ taps join to vss. The port labels on met3 name the nets.

Because every P+ tap joins the one substrate, a P+ ring with no wire of its own would take the name vss from the other rings. The check therefore reads a P+ ring's own net from a second extraction, in which the P+ taps reach only licon and the li and metal above it. For example, a ring around M6 whose via to the vss trunk is missing reads as an unnamed net such as ``$12``, while in the first extraction it reads as vss. An N+ ring is read in the first extraction, where its net is compared with the well's net of the PMOS devices inside it.

The groups are told apart by their nets. The PMOS devices whose well is vdd form the bias row and the other PMOS devices the pair, the NMOS row that drives out is M6, and the other NMOS devices are the mirror. Gates whose centres lie within 1 um in y of the top gate of a row belong to that row. For each group the check reports:

.. list-table::
   :header-rows: 1

   * - Item
     - Met when
   * - gates
     - the devices other than dummies are as many as the record's units
   * - ring
     - a closed tap ring of the group's type (N+ around the PMOS groups, P+ around the NMOS groups and Rc) encloses every gate and has contacts on all four sides. An N+ ring sits on the well's net, and the pair's ring is never on vdd. A P+ ring's own net is vss. Where rings are nested, the one with the smallest opening that still encloses every gate is judged
   * - row N
     - both ends of the row are dummies, whose gate, source and drain sit on the bulk's net, and no pair dummy touches vdd
   * - centroid
     - for the pair (gates on inn against inp) and the mirror (diode-connected gates against the others), the two centroids lie within a tenth of the unit pitch in x and in y

A missing or garbled GDS or record, a layer that the GDS lacks, and a port without its label stop the check with an error. Two port labels on one net (KLayout names such a net by both, joined with a comma) fail the item ``ports shorts`` instead, because that is a finding about the layout. It prints one line per group and item and ends with ``layout check passed`` or ``layout check failed`` and the failed items.

Four planted faults on the layout generator (tests/faults) must each fail the check:

.. list-table::
   :header-rows: 1

   * - Fault
     - The layout check
     - Sign-off's own checks
   * - pair_ring_open: the left side of the pair's ring left out
     - fails the pair's ring, gates and rows
     - LVS fails too, because the left dummies' gates lose their tie
   * - pair_dummy_vdd: the pair dummies' source and drain on vdd
     - fails the pair's gates and rows, or where the added line crosses M6's output wire (buffer_1p, amp_20p and heavy_load) stops at the ports with out and vdd on one net
     - LVS, DRC (the added line passes the MiM) and spec fail too
   * - mirror_dummy_missing: the right dummy of the mirror's row left out
     - fails the mirror's row
     - every check passes
   * - p_ring_floating: the via between M6's vss trunk and its P+ ring left out
     - fails M6's ring, whose own net is unnamed
     - every check passes

The last column of the first three rows comes from one ``signoff run signoff/miller_opamp.toml --only drc,lvs,pex,spec`` on a patched copy of each at commit c1e0469 with this check added, before the layout code was split into its package. The row of p_ring_floating comes from the same command on a patched copy of commit b8273a3 with the own-net reading above. There LVS matched 64 devices and 6 ports, DRC found no violation, and the spec table's eight items passed. In Magic's extraction of the patched layout, M6's dummies still have all four terminals on vss, because the ring joins vss through the substrate, so LVS cannot see the fault. The fault moved the worst phase margin from 68.34 to 68.06 deg and the worst unity-gain frequency from 11.67 to 11.63 MHz, both at ss_hot_low_rc_low (the same command on an unpatched copy of b8273a3). The missing mirror dummy and the floating ring are caught by the layout check alone. With the own-net reading, ``make layout-check`` on patched copies of b8273a3 still fails each of the first three faults on the items listed above.

The generator that the faults patch lives in src/hazsize/layout: geometry.py (rectangles, cuts, pins and blocks), primitives.py (rows of units with their dummies, tap rings and the tap strips between rows, the MiM array and the resistor), floorplan.py (the op-amp's blocks, channel and pins) and magic.py (the Tcl and the Magic run). The kit's numbers are in src/hazsize/kit.py and the devices and nets in src/hazsize/topology.py, which the netlist writer reads as well. The split left the netlist, the LEF and the Magic script byte-identical for the committed record and the three test records.
