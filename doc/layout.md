# iq_integrator layout

One iq_integrator is drawn and used in both instances of the filter. The cell is
a block of transistor rows under a 4 x 4 array of MIM units. Every device comes
from the kit's generators, placed by `layout/iq_integrator.tcl`, and all wiring
is painted on a grid, so the drawing can be rebuilt after any size change. The
sizes sit in one table at the top of the script. `make layout` writes
`build/layout/iq_integrator.mag` and `.gds`, and `make render` draws
`doc/iq_integrator_layout.png` from the GDS.

![iq_integrator](iq_integrator_layout.png)

## Floorplan

```
   +--------------------------------------------------------+
   |     top band: metal3 lines for the top row's tabs      |
   |  +----------+----------+----------+----------+         |
 g |  | ip       | in       | qp       | qn       |         | g
 _ |  +----------+----------+----------+----------+         | _
 q |  | qp       | qn       | ip       | in       |  MIM    | i
 n |  +----------+----------+----------+----------+  array  | n
   |  | qn       | qp       | in       | ip       |         |
 g |  +----------+----------+----------+----------+         | g
 _ |  | in       | ip       | qn       | qp       |         | _
 q |  +----------+----------+----------+----------+         | i
 p |   transition: one metal4 line a G node                 | p
   |   joins of cm_i, cm_q and the lf nets                  |
   +--------------------------------------------------------+
   |    | vcasc row 2: k, leapfrog, loss casc |  |          |
   |    | vcasc row 1: followers, cm cascodes |  |          |
   |    | g_in row                            |  |          |
   |    | g_qn row                            |  | pdb row  |
   |    | g_qp row                            |vs| cm_q row |
   |    | g_ip row                            |s | cm_i row |
   |    | pd row (clamps)                     |  | vbst row |
   |    |                                     |  | vbp row  |
   +----+-------------------------------------+--+----------+
  n-only          n-channel stack     shared   p-channel    p-only
  trunks                              trunks   stack        trunks
```

The transistors sit in horizontal rows, in two stacks side by side under the
array: the n-channel rows on the left and the p-channel rows on the right. Every
row has one gate net, so its devices only differ in their drain and source nets.
Devices are bottom-aligned, each in its own guard ring, with 0.6 um between
rings. The p-channel rows share one painted n-well.

## Matching

| group | row pattern, left to right |
|---|---|
| G row of g_ip (g_qp alike) | dummy, k, k, f, shunt, cm, l, k, k, dummy |
| G row of g_in (g_qn alike) | mirror of the g_ip row |
| rows, bottom to top | g_ip, g_qp, g_qn, g_in |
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
copy's width.

Dummies are drawn like their neighbours, with gate, source, drain and body on
the row's supply. LVS drops them as shorted devices, and it matched 100 devices
(84 transistors and 16 MIM units) with 16 dummies drawn.

The MIM array is a Latin square: every half has one unit in every row and every
column, and each half's four units have their centroid at the array's centre.
Every half also has one corner unit, two edge units and one inner unit, so edge
effects act alike on all four G nodes. The two right columns are mirrored, so
that the bottom-plate contact strips face the array's centre and no strip blocks
a tab on the right edge.

## Wiring

| layer | use |
|---|---|
| metal1 | inside the devices, stubs from drains, sources and guard rings down into the channel below the row, gate risers up into the channel above |
| metal2 | horizontal tracks in the channels between rows, one per net and channel |
| metal3 | vertical trunks beside the stacks, the G lines around the array and the vss trunk |
| metal4 | MIM top plates, their tabs, the G lines from the array's bottom row to the trunks and the joins of the shared nets |

A channel holds, from the bottom, the gate track of the row below and then the
drain and source tracks of the row above, so gate risers and drain stubs never
meet. Each track runs to its net's trunk, and a via2 joins them. Nets that only
the n-channel stack uses have their trunks on its left, and those that only the
p-channel stack uses on the right of the block. The nets that both stacks use
(the G nodes, cm_i, cm_q and the four lf outputs) have one trunk on each side of
the gap between the stacks, and each stack's tracks only reach its own trunks,
so tracks of the two stacks never meet in the gap. The two trunks of a shared
net are joined by a metal4 line above the rows. The vss trunk sits in the gap.

Around the array, metal3 keeps 1.34 um from every MIM and 1.2 um from the bottom
plates. The top row's tabs land on four nested metal3 lines above the array,
which join the G lines along the array's sides. The side units' tabs run straight
out, and each inner unit reaches its side line through the gap between two rows
of units. The bottom row's tabs drop on metal3 to one metal4 line a G node, which
also picks up that node's side line and its two trunks in the gap. The bottom
plates form one metal3 sheet, which continues down into the gap as the vss trunk.

The G trunks are 2 um apart, and so are the G lines above and below the array,
because the coupling between the two G nodes of one pair counts twice on the
differential signal. The other trunks are on a 0.8 um pitch. Every port is
labelled on metal2 at the lower end of its trunk.

## Results

The table is written by `doc/results.py` (`make results`) from the last
`signoff run signoff/iq_integrator.toml`, with the layout that the script in this
commit draws, on Magic's capacitance-only extraction of the cell, and the G-node
capacitance from `signoff extract`. The filter's own figures with the drawn pair in
both instances are in the README's results table.

<!-- layout results: generated by doc/results.py from its runs; edit the script, not this block -->
| item | value |
|---|---|
| cell size | 162.6 um x 269.6 um, 43,843 um2 |
| DRC, KLayout and Magic (full) | no error |
| LVS | pass, 100 devices and 15 ports match |
| extracted wiring capacitance, whole cell | 3297 fF |
| extracted capacitance on g_ip, g_in, g_qp, g_qn (`signoff extract`) | 620, 614, 623, 625 fF |
| image rejection at tt, ss_cold, ff_hot | 36.1, 35.5, 35.8 dB |
| layout fault (one MIM unit of ip strapped to g_qp) | caught by LVS |
<!-- end of layout results -->

The drawn pair reads about 6 % more G-node capacitance than the schematic did, and
at a fixed code fc falls by about 5.7 %. The trim table's base is set for the
extracted pair, so the codes at the corners and crossings stay clear of 0 and 15.

Note that about 440 fF of each G node's extracted capacitance is Magic's metal4
to metal3 overlap under the four MIM top plates (about 110 fF a unit, or
0.084 fF/um2 over 35.5 um x 35.5 um). The kit's MIM model already holds the
capacitance between the plates, and the capacitor's own top metal shields the
metal4 from the bottom plate, so this part is counted twice. The real wiring on a
G node is about 180 fF once that part is taken off, and the extracted netlist reads
about 4 % more G-node capacitance than the silicon should have. It is left in, which
is the slow side, and the trim absorbs it.
