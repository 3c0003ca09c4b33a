from parts import Planted

planted = Planted()
cell = planted.cell("gap")
planted.mos(cell, "nmos", 0, 0)
pieces = planted.standard()
pieces[("top", 1)][2] -= 5
planted.ring(cell, "ptap", pieces)
planted.write()
