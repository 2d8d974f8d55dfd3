Floorplan of the six drawn cells
================================

The wire loads between blocks (``cw_*`` in the top, spice/lasmira.sp) are estimated from this
floorplan. Cell sizes and port positions were read from the GDS that each committed script in
layout/ writes; the placements below are chosen, not drawn: the core's own top cell is not
drawn yet.

Placement
---------

Coordinates in um, cell origin in the floorplan, then the cell's extent there.

.. list-table::
   :header-rows: 1

   * - cell
     - origin
     - extent x
     - extent y
     - ports that leave it
   * - lasmira_bias
     - 0, 0
     - -0.4 to 101.2
     - -0.1 to 83.9
     - lines on metal4 at its right edge
   * - lasmira_mode
     - 112, 0
     - 111.9 to 159.6
     - -0.1 to 44.7
     - metal3 at its left edge, facing the bias
   * - lasmira_gm
     - 112, 50
     - 111.9 to 150.9
     - 50.0 to 84.2
     - vg1, vg3 at its left, vg1h, vg5h at its right, vbp, vbph on top; op, on below, to the
       peaking inductors outside the core
   * - lasmira_lo_ac
     - 192, 1.62
     - 162.8 to 221.2
     - 0.0 to 49.4
     - lop, lon at its sides, gp, gn halfway up, vlo on top
   * - lasmira_quad
     - 187, 68
     - 183.5 to 199.9
     - 58.0 to 76.7
     - above the LO coupling, centred on it
   * - lasmira_load
     - 155, 84
     - 154.9 to 230.2
     - 83.9 to 133.8
     - ifp, ifn on its bottom edge over the quad, vbp, vbph at its left

A channel 10.7 um wide between the bias (right edge 101.2) and the mode block and gm (left
edge 111.9) carries the lines in metal4; a second, 5.3 um high between the mode block's top
(44.7) and the gm's bottom (50.0), takes vlo and the mode block's switched lines to the
right.

Wire lengths and loads
----------------------

Manhattan lengths along the channels, port to port; a line with several loads is a trunk in
the channel with a branch to each. The load is 0.1 fF/um, rounded up to a whole fF: the kit's
Magic extraction rules give metal3 0.4 um wide 12.37 aF/um² to substrate and 40.99 aF/um of
fringe an edge, 0.087 fF/um, and the rest is for the neighbouring tracks. gp and gn are routed
to equal length, the longer one's.

.. list-table::
   :header-rows: 1

   * - net
     - from
     - to
     - length (um)
     - load (fF)
   * - gp, gn
     - lasmira_lo_ac
     - lasmira_quad
     - 52 and 64, both 64
     - 7 each
   * - ifp, ifn
     - lasmira_quad
     - lasmira_load
     - 23 and 21
     - 3 each
   * - vg1
     - lasmira_bias
     - lasmira_mode, lasmira_gm
     - 50
     - 5
   * - vg3
     - lasmira_bias
     - lasmira_gm
     - 61
     - 7
   * - vg5
     - lasmira_bias
     - lasmira_mode
     - 31
     - 4
   * - vbp
     - lasmira_bias
     - lasmira_mode, lasmira_gm, lasmira_load
     - 145
     - 15
   * - vlo
     - lasmira_bias
     - lasmira_lo_ac
     - 115
     - 12
   * - vg1h
     - lasmira_mode
     - lasmira_gm
     - 83
     - 9
   * - vg5h
     - lasmira_mode
     - lasmira_gm
     - 70
     - 7
   * - vbph
     - lasmira_mode
     - lasmira_gm, lasmira_load
     - 119
     - 12
   * - pd
     - lasmira_mode
     - lasmira_bias
     - 18
     - 2
   * - en
     - lasmira_mode
     - lasmira_bias
     - 57
     - 6

op and on reach the peaking inductors, which stay a lumped model outside the core
(lasmira_lpk), so they get no wire load here. The IF pins' wires beyond the load are the
receiver's, inside the 1 pF baseband load of the benches.
