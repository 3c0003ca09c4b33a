import os
import sys

from parts import Planted

planted = Planted()
cell = planted.cell("truncated")
planted.mos(cell, "pmos", 0, 0)
planted.ring(cell, "ntap", planted.standard())
planted.write()
size = os.path.getsize(sys.argv[1])
with open(sys.argv[1], "r+b") as stream:
    stream.truncate(size // 2)
