# rumble-sizer

rumble-sizer sizes D-band SiGe output cells on IHP SG13G2 from equations and ngspice runs: bias current
density, emitter units, cascode stability, and the gain that extracted emitter and base parasitics cost.
Each cell is drawn in Magic Tcl and carried through layout, extraction and sign-off. The block it is proved
on is cascode135, a 135 GHz differential npn13G2 cascode with its bias network.

## Set-up on a fresh machine

1. Tools on PATH: GNU make, tclsh 8.6 with tcllib, Magic 8.3, KLayout, ngspice 45, and `signoff`.
   `.ci/run` installs the Debian packages for any of make, tclsh, tcllib and KLayout that is missing; Magic 8.3
   has no Debian 13 package and, like `signoff` and the kit, must come with the machine.
2. `signoff`, the sign-off command, is a tool this project needs and does not ship: it comes with the
   machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
   everything that failed stands in signoff/pending, the list of open items.
3. The process kit: PDK_ROOT must name the folder that holds ihp-sg13g2. The Makefile sets PDK=ihp-sg13g2.

## Commands

- `make run`: the main job, on the embedded default spec specs/cascode135.tcl (`make run SPEC=...` for
  another). For now it draws the cells' layouts (their netlists are hand-written in cells/) and runs
  signoff on them; it grows with each step of the flow.
- `make test`: runs every tests/*.test with tcltest; its last line is `N passed, N failed`.

Other targets: `make layout` (build/gds/CELL.gds, drawn in a clean run folder under build/layout/),
`make views-pre` (everything signoff reads that is built, not committed), `make signoff`, `make clean`,
and `make studies` (the design studies in studies/, each deck in its own run folder under build/studies/).

## Layout

- Cells are drawn by layout/CELL.tcl with the procs in lib/rumble/layout.tcl, in `magic -dnull` with the
  kit's Magic set-up. The npn13G2 is the kit's device cell, read after `gds readonly true`.
- Magic writes an rppd without EXTBlock (111/0); rules/add_extblock.drc, a KLayout rule script run as the
  last step of each layout, adds it 0.18 um round the resistor's GatPoly (Rppd.d). GDS is never committed.

## Folders

cells/ netlists; layout/ Magic top scripts; lib/rumble/ the Tcl package; rules/ KLayout rule scripts;
specs/ spec files; signoff/ the sign-off configuration, the locked specification and the open items;
studies/ design studies with their decks; docs/ the review table; tests/ tcltest files.
