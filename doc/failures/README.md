# Design failure notes

Each note gives one failure met while a block was designed, its cause and its fix. The figures
in the notes come from ngspice runs on the schematics (the `coil-*` notes from the channel
model), made in the block's own scratch benches while it was designed. Those runs are recorded,
with their CPU time, as failed attempts in the block's record: `runs/coil.md`, `runs/delay.md`,
`runs/rx.md`, `runs/rxclk.md`, `runs/tx.md`, `runs/model.md` (the `model-*` notes, model and
schematic), `runs/logic.md` (the `logic-*` notes, model with logic), `runs/lane.md` (whose
numbered runs the `lane-*` notes name), `runs/wire2.md` (the `wire2-*` notes), `runs/crossings.md`
(the `crossing-*` notes), `runs/drift.md` (the `drift-*` notes, and `drift-blend-clock-thresholds`, whose run is run 21 in `runs/ci.md`) and `runs/coupling.md` (the `coupling-*` notes, model and schematic).
