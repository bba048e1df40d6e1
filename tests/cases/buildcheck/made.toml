[library]
cells = ["cell_a"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "block"
schematic = "build/lvs/block.spice"
layout = ""

[[bench]]
name = "read"
deck = "benches/read.sp"
