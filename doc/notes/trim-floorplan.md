# Trim register floorplan

The trim register goes through the stock flow on a die of 30.36 x 35.36 um. Its core of 11 rows, 29.92 um tall, spans the die's full width and sits one row in from the top and the bottom. The stock grid then builds one pair of met4 stripes and one pair of met5 stripes, and the met5 stripes and the met1 rails end on the left and right edges as the VDD and VSS pins.

The first floorplan put a 34.5 um core 2.76 um inside a 40 um die. The grid built, but its met5 stripes, which are the supply pins, stopped at the core, 2.76 um short of the edge where the regulator's top level would reach them. With the core grown to the whole die (30.36 x 29.92 um) the stripes reached the edge, but the bottom and top rails lie on the rows' outer boundaries, so half of each (0.24 um) stood outside the die.

A margin of 0.48 um above and below the core then failed in the grid step with PDN-0185, "Insufficient width (27.20 um) to add straps on layer met5 ... offset 13.6 um". The floorplan snaps the core's lower corner to the row height (IFP-0028, 0.48 to 2.72 um), which left 10 rows, and 27.2 um is too short for the met5 pair at the stock offset and pitch. The margin is therefore a whole row, 2.72 um, at the top and the bottom, and 11 rows fit again. These runs were flow/run.sh into build/trim.
