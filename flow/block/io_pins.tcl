# PRE_IO_PLACEMENT_TCL of the block flow (flow/block/config.mk).
# IO pins are met3 (horizontal edges) and met2 (vertical) rectangles on the die
# edge. With the default length the met3 pin plus its short wire stays below
# the kit's met3 minimum area (m3.6, 0.24 um2; found by the KLayout deck on a
# first run). 1 um long pins (met3 0.3 um wide: 0.3 um2) meet it.
set_pin_length -hor_length 1.0 -ver_length 1.0
