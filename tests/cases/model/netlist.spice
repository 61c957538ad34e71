.subckt leaf A B
RLEAF A B 2k
.ends leaf
