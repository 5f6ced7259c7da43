# iq_integrator layout

One iq_integrator is drawn and used in both instances of the filter. The cell is
a block of transistor rows under a 4 x 4 array of MIM units. Every device comes
from the kit's generators, placed by `layout/iq_integrator.tcl`, and all wiring
is painted on a grid, so the drawing can be rebuilt after any size change.

## Floorplan

```
        +---------------------------------------------+
        |  top band: m3 lines for the top row's tabs  |
        |   +-------+-------+-------+-------+         |
  g_qn  |   | ip    | in    | qp    | qn    |         |  g_in
  g_qp  |   +-------+-------+-------+-------+         |  g_ip
  (m3)  |   | qp    | qn    | ip    | in    |  MIM    |  (m3)
        |   +-------+-------+-------+-------+  array  |
        |   | qn    | qp    | in    | ip    |         |
        |   +-------+-------+-------+-------+         |
        |   | in    | ip    | qn    | qp    |         |
        |   +-------+---+---+-------+-------+         |
        |  transition: m4 lines from the bottom tabs  |
        +--+------------+ vss +-------------------+---+
        |  |  pdb row (cmoff)                     |   |
        |  |  cm_q row: images of Q, diode        |   |
   left |  |  cm_i row: images of I, diode        |   | right
 trunks |  |  vbst row: boost x 4                 |   | trunks
  (m3)  |  |  vbp row: sources x 4                |   | (m3)
        |  |  vcasc row 2: k, leapfrog, loss casc |   |
        |  |  vcasc row 1: followers, cm cascodes |   |
        |  |  g_in row                            |   |
        |  |  g_qn row                            |   |
        |  |  g_qp row                            |   |
        |  |  g_ip row                            |   |
        |  |  pd row (clamps)                    |   |
        +--+--------------------------------------+---+
```

The transistors sit in horizontal rows. Every row has one gate net, so its
devices only differ in their drain and source nets. Devices are bottom-aligned,
each in its own guard ring, with 0.6 um between rings. Rows of p-channel devices
share one painted n-well.

## Matching

| group | row pattern, left to right |
|---|---|
| G row of g_ip (g_qp alike) | dummy, k, k, f, shunt, cm, l, k, k, dummy |
| G row of g_in (g_qn alike) | mirror of the g_ip row |
| rows top to bottom | g_in, g_qn, g_qp, g_ip |
| vbp sources | dummy, ip, qp, qn, in, dummy |
| vbst boosts | ip, qp, qn, in |
| cm_i images | dummy, f_ip, l_ip, k_qp, k_qn, diode_i, k_qn, k_qp, l_in, f_in, dummy |
| cm_q images | as cm_i, with the Q diode and the I images |
| MIM array | Latin square, see the sketch |

In a G row, k is a k copy that the G node drives, cm the common-mode copy, f the
leapfrog copy and l the loss-cancel copy of the opposite half. The four k copies
and the pair of shunt and cm copy share the row's centre, and the two odd copies
sit next to the shunt. The g_in row is the mirror image of the g_ip row, so the
two shunts of one pair are a common-centroid pair about the block's axis. The
four G rows are stacked g_ip, g_qp, g_qn, g_in from the bottom, so the I rows and
the Q rows share one centroid in height as well. The L = 3 um devices of a G row
all have the same footprint width, so the row is on an even pitch whatever the
copy's width. Dummies are drawn like the k copies with gate, source and drain on
the row's supply, so LVS drops them.

The MIM array is a Latin square: every half has one unit in every row and every
column, and each half's four units have their centroid at the array's centre.
Every half also has one corner unit, two edge units and one inner unit, so edge
effects act alike on all four G nodes.

## Wiring

| layer | use |
|---|---|
| metal1 | inside the devices, stubs from drains, sources and guard rings down into the channel below the row, gate risers up into the channel above |
| metal2 | horizontal tracks in the channels between rows, one per net and channel |
| metal3 | vertical trunks at the block's sides, one per net, the G lines around the array and the central vss trunk |
| metal4 | MIM top plates, their tabs and the lines from the array to the G trunks |

A channel holds, from the bottom, the gate tracks of the row below and then the
drain and source tracks of the row above, so gate risers and drain stubs never
meet. Each track runs to its net's trunk, and a via2 joins them. The nets of the
Q halves have their trunks on the left and those of the I halves on the right,
so the G lines leave the array on the side of their own trunks. Metal3 keeps
1.34 um from every MIM and 1.2 um from the bottom plates. The bottom plates form
one metal3 sheet, which continues down the block's centre as the vss trunk.

Every port is labelled on metal2 at the lower end of its trunk.
