# The band-order check as a bench of its own, appended by tests/test_vco_band_order.py to a copy of
# signoff/pll.toml. Sign-off does not run it.

[[bench]]
name = "band_order"
command = "python3 bench/vco.py order"
cell = ["vco", "cml2cmos", "vset", "bias", "lpf", "div23", "BUFx2_ASAP7_75t_L"]
minutes = 10
