kit = "asap7"
cells = ["INVx2_R", "NAND2xp5_L", "XOR2xp5_SL"]
corners = ["tt_0p70v"]
build = "build/ci"
budget = "ci"
