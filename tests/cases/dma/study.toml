bench = "tests/cases/dma/small.toml"
build = "build/test_dma_study"
array = "3x4"
duts = ["n_R", "p_R"]
gate = [0.20, 0.80]
switches = ["p_SL"]
mean_ohm = [100.0]
spread_percent = [30.0]

[table_check]
dut = "p_R"
gate = 0.20
percent = 2.0

[hand]
dut = "n_R"
gate = 0.80
mean_ohm = 100.0
spread_percent = 30.0

[budget]
study = 16
