# bench descriptions of the test netlists in this folder

[qcrit_cap]
figure = "cap"
hold = {}
read = "N"
initial = { "1" = { N = 1 }, "0" = { N = 0 } }
nodes = { N = "value" }

# the hit latch schematic with its internal node misspelt
[udpix_hitlatch_1]
figure = "hitlatch"
hold = { HIT = 0, RESET_B = 1 }
read = "Q"
write = { "1" = [{ HIT = 1 }], "0" = [{ RESET_B = 0 }] }
nodes = { Q = "value", qbx = "complement" }
