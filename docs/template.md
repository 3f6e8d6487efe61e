# The cinder-carry row template

Every number below is derived by `src/cells/src/template.cpp` from `tech/sg13g2.tech` (the one file
holding the kit's rule values and our template parameters). The table between the markers is printed
by `build/cinder-gen --tech tech/sg13g2.tech --template`; `make test` fails if it differs from the
generator's output. Coordinates: y from the cell's lower edge (the VSS rail centre), in um.

<!-- template:begin -->
| template number | value (um) |
|---|---|
| site width | 0.480 |
| Metal1 track pitch | 0.420 |
| row height (18 tracks) | 7.560 |
| Metal1 rail width (centred on the cell edge) | 0.480 |
| NWell lower edge | 3.780 |
| NWell upper edge (past the top edge) | 7.950 |
| pSD band | 3.780 to 7.380 |
| NMOS Activ band | 0.480 to 3.445 |
| PMOS Activ band | 4.115 to 7.080 |
| gate-pad lane (Metal1 track) | 3.780 |
| Metal1 pin/pad | 0.260 x 0.350 |
| contacted pitch, diffusion to gate | 0.255 |
| tap tie Activ height (centred on the edge) | 0.300 |
| tap cell width (2 sites) | 0.960 |
| largest tap-to-tap distance in a row | 36.000 |
<!-- template:end -->

## Height: 18 tracks of 0.42 um = 7.56 um
- Taller than the kit's 9-track 3.78 um row because the majority-not cells carry MOS capacitors with guard
  rings: a 0.7 x 0.7 um `sg13_lv_pmos` capacitor (about 6 fF, see ../shared/notes/kit-sim.md) inside an
  N+ NWell ring needs about 0.7 + 2 x (Act.b + ring) = 1.7 um of PMOS band, and the PMOS band here is
  2.97 um tall; the NMOS band holds a ring of the same size for substrate-side devices.
- Exactly two kit rows. OpenROAD mixes row heights natively only when one is a multiple of the other
  (../shared/notes/kit-flow.md: initialize_floorplan refuses others with IFP-0054, and only odb-made rows
  with ENABLE_DPO=0 worked). The test die needs kit flip-flops (3.78 um rows) beside our cells, so 7.56 um
  lets the flow use hybrid rows without hand-made rows.
- The cost is area on small cells: an inverter is twice as tall as the kit's (docs/reports/cells.md has
  the measured ratios). The adders still to come are meant to use the height for wider devices and
  two tiers of wiring; until they exist this is a plan, not a result.

## Site and pins
- SITE `cc_site`, 0.48 x 7.56 um, CLASS CORE, SYMMETRY X Y, declared in our LEF (`build/cells/cc_cells.lef`).
  0.48 um is the Metal2 vertical pitch of the kit's `sg13g2_tech.lef`, so site lines are Metal2 tracks.
- Metal1 tracks run horizontally every 0.42 um from y = 0; Metal2 tracks vertically every 0.48 um from x = 0.
- Pins are Metal1 only (shape on Metal1.pin 8/2, label on Metal1.text 8/25), and each pin holds at least one
  Via1 landing (V1.a + 2 x V1.c = 0.21 um square) centred on a track crossing (x on a site line, y on a track).
  A unit test checks this for every pin of every cell.
- Input pads sit on the gate-pad lane, the Metal1 track at y = 3.78 between the NMOS and PMOS bands. The
  pad is 0.26 x 0.35 um: wide enough for a via landing, tall enough for M1.d (0.09 um2).

## Rails
- VDD (top) and VSS (bottom) on Metal1, 0.48 um wide, centred on the cell edge so that a mirrored row
  shares them: each row pair sees one 0.48 um rail. Wider than a minimum wire because a 7.56 um row holds
  more devices per micron of rail than the kit's; Metal1 track 1 (y = 0.42) is under the rail's M1.e
  keep-out and is not used inside cells.

## NWell and pSD
- NWell from y = 3.78 to 0.39 um past the top edge (a tap's NWell tie, 0.15 um past the edge, needs NW.e
  = 0.24 around it). Mirrored rows share the well across the VDD edge; NWell spans the full cell width so
  any two cells abut, in either orientation.
- pSD covers the PMOS band, full width, from y = 3.78 to 7.38: it stops pSD.d1 (0.03) short of a tap's
  N+ tie. No nSD is drawn: N+ is Activ outside pSD, as in the kit.
- Device bands keep every rule that would fire between neighbours or across a mirrored row: NMOS from 0.48
  (pSD.j 0.30 from a substrate tie's pSD at 0.18), PMOS up to 7.08 (pSD.i 0.30 inside the pSD band), both
  0.31 or more from the NWell edge (NW.c, NW.d), and gate end caps clear of any tie by Gat.d.

## Tap policy: tapless cells between tap cells
- Logic cells carry no well or substrate ties; `cc_tap` (2 sites) carries a P+ substrate tie under VSS and
  an N+ NWell tie under VDD, each centred on the cell edge (shared by the mirrored row) and inset NW.e from
  the cell's sides so that a tap may end a row.
- Why tapless: a tie under each rail in every cell costs a contacted Activ strip per cell; at our height
  the rails are far from the devices, so in-cell ties would not shorten any well path, and a tap every
  36 um does the same job. The kit instead puts ties in every cell and has no tap.
- Spacing from latch-up rules LU.a and LU.b (20 um from any P+ in NWell / N+ in PWell to a tie): taps at most
  2 x (20 - 2) = 36 um apart, so no device is more than 18 um from a tie (the 2 um margin is `tap_margin`).
  The flow places taps with `tapcell -distance` at most this value.
- Checks follow the policy: every tapless cell is checked between two taps; device-less cells (tap, fill)
  are checked beside an inverter whose wells they must tie or leave alone.

## Ties on the cell edges
- Anything that straddles the lower or upper cell edge (a tap's ties, the MAJ-not's guard-ring tie) is
  shared with the mirrored row, where another cell may sit at any site offset. Contacts on an edge are
  therefore placed only on site lines (x = k x 0.48 um): facing contacts then coincide or stay 0.48 um
  apart, never partly overlapping (which the deck reports as contact bars, CntB.*). An edge tie's Activ
  and pSD run the cell's full width, so facing ties merge.

## Cells with their own wells (MAJ-not)
- NWell islands of other nets keep NW.b1 = 1.8 um from the row's NWell band and from each other. An island
  sits at least 0.9 um (NW.b1 / 2) above the lower edge, so a MAJ-not facing it in the mirrored row still
  keeps NW.b1; the cell raises its own NWell band over its width, and keeps its first island NW.b1 from
  the corner of a neighbour's band.
