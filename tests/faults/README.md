# Fault patches

Patches that `signoff run` applies to a copy of the project for its `[[fault]]` entries. Each begins by saying that it is a deliberate test bug. The plan's three faults come with the cells that they test, and stand in `signoff/pending` until then.
