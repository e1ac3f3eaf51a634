# INVx2_R alone, for summaries written by hand in the tests
kit = "asap7"
cells = ["INVx2_R"]
corners = ["tt_0p70v"]
build = "build/small"
budget = "small"
