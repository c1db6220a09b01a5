* drop from the cell's own supply vddb to node vrefo
let vrefo_drop_v = v(vddb) - v(vrefo)
print vrefo_drop_v
