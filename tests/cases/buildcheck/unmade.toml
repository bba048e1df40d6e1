[library]
cells = ["cell_a", "cell_b"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "block"
schematic = "build/lvs/block.spice"
layout = "build/gds/block.gds"

[[bench]]
name = "write"
deck = "benches/write.sp"
