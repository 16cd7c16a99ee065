drive = 2

[udpix_ebufn_2]
kit = "sg13g2_ebufn_2"
