* LINK
.include start.spice
RLINK a b 1
