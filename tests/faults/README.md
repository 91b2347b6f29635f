# Fault patches

Patches that `signoff run` applies to a copy of the project for its `[[fault]]` entries. Each begins by saying that it is a deliberate test bug. The plan's faults come with the cells that they test, and stand in `signoff/pending` until then.

| patch | part | must fail |
|---|---|---|
| `liberty_swapped_edges.patch` | the Liberty writer, which then puts each arc's fall delay and slew tables under the rise names and the rise tables under the fall names | arcs |
| `schmitt_feedback_half.patch` | the `iv_schmitt_1` column order, which then leaves out one N2 finger, with the placer's check that every device is placed and the generator's comparison with the netlist both switched off, so that the layout reaches `signoff` | lvs, and the spec row `hysteresis_iv_schmitt_1` at ss (two `[[fault]]` entries) |
