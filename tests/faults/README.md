# Fault patches

Patches that `signoff run` applies to a copy of the project for its `[[fault]]` entries. Each begins by saying that it is a deliberate test bug. The plan's three faults come with the cells that they test, and stand in `signoff/pending` until then.

| patch | part | must fail |
|---|---|---|
| `liberty_swapped_edges.patch` | the Liberty writer, which then puts each arc's fall delay and slew tables under the rise names and the rise tables under the fall names | arcs |
