from parts import Planted

planted = Planted()
pmos = planted.cell("good_pmos")
planted.mos(pmos, "pmos", 0, 0)
planted.ring(pmos, "ntap", planted.standard())

nmos = planted.cell("good_nmos")
planted.mos(nmos, "nmos", 0, 0)
planted.ring(nmos, "ptap", planted.standard())
planted.write()
