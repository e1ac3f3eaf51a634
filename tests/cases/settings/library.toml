kit = "asap7"
cells = ["INVx2", "NAND2xp5", "NOR3xp33", "AOI21xp5", "XOR2xp5", "MAJIxp5"]
flavours = ["R", "L", "SL"]
corners = ["tt_0p70v"]
build = "build/library"
budget = "library"
