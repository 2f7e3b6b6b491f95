import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit
import interstage
import rgc_input
import trim_array

os.makedirs("build", exist_ok=True)
for block in (rgc_input, interstage, trim_array):
    kit.write(block.draw())
