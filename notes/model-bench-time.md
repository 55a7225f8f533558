# model bench: timed out under signoff, ran in 2 minutes by hand

**Seen.** `signoff sim signoff/scrpwl.toml model --corner tt` stopped at its 10-minute limit twice, while
the same command with the same header and netlist, run from the shell, finished in 1 min 55 s
(delta_db 0.0115). Under signoff, the rect sweep took 24 s for 31 points and the cell sweep 2.7 min.

**Cause.** signoff gives ngspice its own start-up file (SPICE_USERINIT_DIR, build/signoff/*/spice/
.spiceinit: `set ngbehavior=hsa`, `numdgt=10`); in that mode every DC point of the one big block deck
(bias, rect, two DACs, two cells, summer: all solved at every point of every sweep) cost about 1 s.

**Fix.** One block a deck (benches/model_rect.sp, model_cell.sp, model_summer.sp), so a DC point solves
only that block, and coarser sweeps where the tables are smooth (the cell in 50 nA steps with 4 nA
steps about its knee, the summer in 0.25 uA steps). The bench keeps signoff's start-up file, so its
figures come from the same simulator settings as every other bench. Now 5 min 22 s under signoff
(with the sine bench beside it), delta_db 0.0196 dB at tt.
