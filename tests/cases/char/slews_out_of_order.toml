[udpix_ebufn_2]
kit = "sg13g2_ebufn_2"
inputs = ["A", "TE_B"]
output = "Z"
function = "A"
three_state = "TE_B"
slews_ns = [0.0186, 0.3294, 0.0966, 1.263, 2.5074]
loads_pf = [0.0054993, 0.0512993, 0.134099, 0.364499, 0.604499]
