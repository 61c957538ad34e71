* TOP
.include leaf.spice

.subckt top A B
XLEAF A B leaf
.ends top
