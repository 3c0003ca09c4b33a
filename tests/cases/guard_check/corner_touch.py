from parts import Planted, THICKNESS

planted = Planted()
cell = planted.cell("corner_touch")
planted.mos(cell, "pmos", 0, 0)
pieces = planted.standard()
for (side, _), piece in pieces.items():
    shift = {"left": -THICKNESS, "right": THICKNESS}.get(side, 0)
    piece[0] += shift
    piece[2] += shift
planted.ring(cell, "ntap", pieces)
planted.write()
