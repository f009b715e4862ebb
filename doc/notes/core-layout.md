# Design failure: ring contacts in the corners

The first cut of layout/output_core.tcl had 79 errors in Magic's full rules. Most were in the guard rings. The kit's generator, asked for metal on all four sides of its ring (viagb, viagt, viagl and viagr at 100) with the ring moved 1.5 um out (set_x_to_guard, set_y_to_guard), drew the mcon strips of two sides into the same corner. This gave mcon spacing (mcon.2) and met1 width (met1.1) errors at every corner of the three rings. The n-well ring around M2, drawn by the script the same way, broke licon.7, li.5 and met1.5 at its corners.

Cause: contact strips that run the full length of each side meet in the corners, where the diffusion, li and met1 no longer enclose them in the direction along the strip.

Fix: the generator now draws only its diffusion and li ring. The script draws the li, met1 and contact strips of every ring itself, with the contacts ending 0.35 um before each corner and the li and met1 running round it.

# Design failure: via2 on the M4 drains

The same run found met3 width (met3.1) and via2 enclosure (met3.4) errors over M4. The strip procedure put a via2 at the upper end of every drain strip, as M2 and M3 need for the D2 band. The M4 drains end on the D1 collector in met2, where no met3 lies.

Fix: the strip procedure takes a flag for the drain via2, which is off for M4.

# Design failure: notch between a gate exit and the PD riser

The M4 gate exit in met2 stopped at the edge of the PD riser, and the riser stopped 0.46 um short of the top of the exit. The step between them left a met2 sliver under the minimum width (met2.1).

Fix: the exit runs 0.5 um into the riser, and both risers reach the far side of their exits.

# Design failure: one M4 drain strip off D1

The first extraction gave four nfet_g5v0d10v5 groups against three in the schematic, and a fifth net on one drain strip of M4.

Cause: the D1 collector over M4 started at the device's centre, 0.4 um to the right of the first drain strip, so that strip and its finger were left on a net of their own.

Fix: the collector starts left of the first drain strip. `signoff extract signoff/output_core.toml output_core` then matched.

# Design failure: a stale cell in the layout build

A second `make layout` in the same folder stopped with an I/O error and left a truncated GDS, which make then took as up to date. Magic loaded the output_core.mag of the first run, whose generated devices had no files of their own, instead of starting a new cell.

Fix: the rule clears build/layout before each run, the script writes only the GDS, and the rule deletes the GDS when the log holds an error.
