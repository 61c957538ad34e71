.subckt leaf A B
RLEAF A B 1k
.ends leaf
