# Report case manifest: a tap, one differential cell, one clocked cell and a planned cell, which has no
# rows in the run

[[cell]]
name = "ipv_tap"
class = "tap"
central = true
kit_peer = ""
generator = "cells.tap"
state = "built"

[[cell]]
name = "ipv_dbuf_2"
class = "cvsl"
central = true
kit_peer = "sg13g2_buf_2"
generator = "cells.dbuf"
state = "built"

[[cell]]
name = "ipv_dxor4_1"
class = "cvsl"
central = true
kit_peer = "sg13g2_xor2_1"
generator = "cells.dxor4"
state = "built"

[[cell]]
name = "ipv_dxor2_1"
class = "cvsl"
central = false
kit_peer = "sg13g2_xor2_1"
state = "planned"
step = 12
