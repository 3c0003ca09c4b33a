from parts import Planted

planted = Planted()
cell = planted.cell("outside")
planted.mos(cell, "pmos", 0, 0)
planted.ring(cell, "ntap", planted.standard())
planted.mos(cell, "pmos", 8000, 0)
planted.write()
