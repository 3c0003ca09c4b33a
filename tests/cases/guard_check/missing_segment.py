from parts import Planted

planted = Planted()
cell = planted.cell("missing_segment")
planted.mos(cell, "pmos", 0, 0)
pieces = planted.standard()
del pieces[("top", 2)]
planted.ring(cell, "ntap", pieces)
planted.write()
