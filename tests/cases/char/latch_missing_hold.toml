[udpix_hitlatch_1]
kit = "sg13g2_dlhrq_1"
inputs = ["HIT", "RESET_B"]
output = "Q"
function = "IQ"
latch = { enable = "HIT", data_in = "1", clear = "!RESET_B" }
write = { "1" = [{ HIT = 1 }], "0" = [{ RESET_B = 0 }] }
slews_ns = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
loads_pf = [0.001, 0.0234, 0.0648, 0.18, 0.3]
constraint_slews_ns = [0.0186, 2.5074]
pulse_slews_ns = [0.0186, 0.51636, 1.263, 2.5074]
