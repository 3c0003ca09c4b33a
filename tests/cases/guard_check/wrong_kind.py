from parts import Planted

planted = Planted()
pmos = planted.cell("pmos_in_ptap")
planted.mos(pmos, "pmos", 0, 0)
planted.ring(pmos, "ptap", planted.standard())

nmos = planted.cell("nmos_in_ntap")
planted.mos(nmos, "nmos", 0, 0)
planted.ring(nmos, "ntap", planted.standard(), well="pieces")
planted.write()
