# Drawing the core

The OTA, the switched-capacitor network and the pixel pair are drawn by `layout/hinlog_core.py`
from the kit's PCells. These are the failures met on the way, each found by the kit's DRC deck
(run directly with `run_drc.py`), by `signoff extract`, or by `signoff run` on the cell's own
configuration.

- pSD.b in the OTA: PMOS units placed 0.6 um apart left their own pSD regions 0.24 um apart,
  where the rule asks for 0.31 um. One pSD region now covers each PMOS row.
- TGO.a in the OTA: the thick-oxide frame, drawn on the cell's bounding box, covered the left
  substrate tie by only 0.03 um. The frame now reaches 0.3 um further on that side only, so the
  ports on the bottom edge stay on the edge.
- M2.b in the pixel pair: the Metal2 landing of pd, moved between the vdd line and the MOS
  capacitor, came 0.14 um from the vdd line. It sits on the capacitor's source again.
- Load cells in a drawn cell's own configuration: with hinlog_bias, hinlog_sink and hinlog_cal
  listed beside hinlog_pix2 without a layout, its row failed as met on the schematic only. A
  row of kind analog is judged only when every listed cell is drawn, so the cells' own benches
  bias them from bench fixtures (a 1 uA source on col, the bias netlist included in the OTA's
  deck) and list the drawn cell alone.

Two things the extraction does are worth knowing when reading its netlists.

- The S1 dummy in hinlog_sc has its source and drain on inm. Magic gives its source terminal
  the area and perimeter of inm's Metal1 (as = 2.38 pm2, ps = 19.95 um, against 0.12 pm2 on
  its drain), so the extracted inm carries a few femtofarads of junction capacitance more than
  the layout holds. That errs towards a slower loop and more droop, and every row still holds.
- Of the two MOS capacitors of the pixel pair, whose diffusions are all on gnd, one gets the
  whole gnd junction area and the other none. No voltage stands across that junction, so it
  changes nothing.

# Drawing the rest of the column

The sink, the calibration source, the bias block, the break-before-make stage and the level
shifter are drawn by `layout/hinlog_column.py`, which takes its primitives from
`layout/hinlog_core.py`. Two DRC failures were met on the way, both in `hinlog_nov`, both found
by the kit's deck on one thread and both mended in the script.

- M2.b: two Via1 pads close together on Metal2 left a notch narrower than the Metal2 spacing
  rule between them.
- NW.e1: a well tie sat 0.35 um from the edge of the well. The well now reaches 0.62 um past
  the left tie, which shares the long PMOS's vdd riser.

Things worth knowing when reading the new extractions:

- The bias block's extraction holds four nets that signoff ties off through 1e15 ohm (`Rfloat`).
  They are the bodies of the rhigh resistors and their dummies, each carrying a few femtofarads
  of coupling. They carry no current, so the bias copies are the same as on the schematic.
- The shifter's extraction keeps the schematic's net names (inb, nset, nreset), so the ls
  bench's probes of inner nodes read the extraction unchanged.

## hinlog_sc with the trim units

The first drawing of the trimmed network ran the bottom-plate tracks of f and col side by side on
one metal layer under the array, and the extraction coupled 196 fF from f to col, as much as
three quarters of Cf, loading out in the amplify phase and col at every code. The tracks now
alternate between Metal4 and Metal3, with f and col in the outer slots and the collectors on
Metal2, which brought it to 76.8 fF; most of what is left is between neighbouring units' bottom
plates (extraction of the drawn cell, commit d1a55ab against f4afebd).
