[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "settle"
figure = "bias_startup.settle_us"
max = 5
unit = "us"
corners = ["tt"]
reason = "a made-up row for the table's test"

[library]
cells = ["amp", "ref", "pair"]
schematic = "design/{cell}.spice"

[[cell]]
name = "amp"
layout = "build/gds/amp.gds"

[[cell]]
name = "pair"
layout = "build/gds/pair.gds"
