# layout: a second run drew the cell over the first

Seen: `make layout` run twice gave thousands of DRC errors (overlapping contacts, subcells that abut) in a
cell that was clean on its first run.
Cause: Magic's `load trimdac` reads build/layout/trimdac.mag when it exists, so the script drew the new
layout on top of the old one (381 instances where 141 were meant).
Fix: each script deletes its own CELL.mag before `load`.
