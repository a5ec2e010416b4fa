# bias layout picture

import os
import sys

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_helpers import save_picture

GDS = globals().get("gds", "build/layout/bias.gds")
PNG = globals().get("png", "doc/bias_layout.png")

# colours of the drawn layers, lowest first
STYLE = [((31, 0), 0x80c080, 1), ((1, 0), 0x40a040, 0), ((14, 0), 0xd0a040, 1), ((5, 0), 0xd04040, 0),
         ((128, 0), 0xff8080, 0), ((8, 0), 0x4060ff, 0), ((10, 0), 0xa060e0, 0),
         ((30, 0), 0x40c0e0, 0), ((50, 0), 0xe0c000, 0)]

save_picture(GDS, STYLE, PNG)
print(f"plot_bias: wrote {PNG}")
