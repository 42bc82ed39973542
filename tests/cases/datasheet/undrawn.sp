* a deck whose only block has no layout script, for the datasheet's table generator
vin vin 0 1.8
xdut vin 0 ferrule_undrawn
.end
