# Well include off the drawing grid

## Symptom
After R and RA went to 15 MOhm the test that compares the drawn n-well with
cells/clamp_well.spice failed: the include gave a perimeter of 399.617 um, the GDS 399.620 um.

## Cause
The include took the well's height from the resistor block (101.808 um), while the drawing
snaps every edge to the 5 nm grid (101.810 um). At 20 MOhm the height happened to lie on the grid.

## Fix
The layout script's floorplan snaps the well's width and height once, and both the drawing and
the include take them from there.
