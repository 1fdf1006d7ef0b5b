Layout check
============

Extraction cannot see a missing guard ring or a dummy on the wrong net, and LVS drops shorted dummies, so sign-off alone would pass a layout without them. ``make layout-check`` (``python -m hazsize.layout_check``) reads the built GDS with KLayout and checks what the plan asks of the layout. It takes the geometry from the GDS only. The sizing record gives the counts of gates that each group must hold.

The check connects the kit's layers as Magic's extraction does: diffusion and tap through licon to li, li through mcon, via, via2 and via3 up to met4, and poly outside the resistor marker (66/13) through licon. A via3 on a MiM's top plate lands on capm rather than the met3 plate under it. The PMOS devices take their well as bulk, and the NMOS devices the substrate, which the P+ taps join to vss. The port labels on met3 name the nets.

The groups are told apart by their nets. The PMOS devices whose well is vdd form the bias row and the other PMOS devices the pair, the NMOS row that drives out is M6, and the other NMOS devices are the mirror. For each group the check reports:

.. list-table::
   :header-rows: 1

   * - Item
     - Met when
   * - gates
     - the devices other than dummies are as many as the record's units
   * - ring
     - a closed tap ring of the group's type (N+ around the PMOS groups, P+ around the NMOS groups and Rc) encloses every gate, sits on the well's net or on vss, and has contacts on all four sides; the pair's ring is never on vdd
   * - row N
     - both ends of the row are dummies, whose gate, source and drain sit on the bulk's net, and no pair dummy touches vdd
   * - centroid
     - for the pair (gates on inn against inp) and the mirror (diode-connected gates against the others), the two centroids lie within a tenth of the unit pitch in x and in y

A missing or garbled GDS or record, a layer that the GDS lacks, and a port without its label stop the check with an error. It prints one line per group and item and ends with ``layout check passed`` or ``layout check failed`` and the failed items.

Three planted faults on the layout generator are sign-off [[fault]] entries that run the check:

.. list-table::
   :header-rows: 1

   * - Fault
     - The layout check
     - Sign-off's own checks
   * - pair_ring_open: the left side of the pair's ring left out
     - fails the pair's ring, gates and rows
     - LVS fails too, because the left dummies' gates lose their tie
   * - pair_dummy_vdd: the pair dummies' source and drain on vdd
     - fails the pair's gates and rows
     - LVS, DRC (the added line passes the MiM) and spec fail too
   * - mirror_dummy_missing: the right dummy of the mirror's row left out
     - fails the mirror's row
     - every check passes

The last column comes from one ``signoff run signoff/miller_opamp.toml --only drc,lvs,pex,spec`` on a patched copy of each at commit c1e0469 with this check added, before the layout code was split into its package. Only the missing mirror dummy is caught by the layout check alone.

The generator that the faults patch lives in src/hazsize/layout: geometry.py (rectangles, cuts, pins and blocks), primitives.py (rows of units with their dummies, tap rings, the MiM array and the resistor), floorplan.py (the op-amp's blocks, channel and pins) and magic.py (the Tcl and the Magic run). The kit's numbers are in src/hazsize/kit.py and the devices and nets in src/hazsize/topology.py, which the netlist writer reads as well. The split left the netlist, the LEF and the Magic script byte-identical for the committed record and the three test records.
