* STARTING STATE OF A RECEIVE RUN
* The coil current starts at its peak out of AC1, through MN1 and the PMOS
* of the other leg, with the comparators enabled. The mode control's release
* latch is set to match. Without these the operating point fails gmin and
* source stepping and falls back to a transient one, which leaves the latches
* in arbitrary states. The comparators' own latches are inside the drawn cell,
* whose extracted nets carry other names, and settle in the first cycle.
.ic v(xdut.gn1)={vstart} v(xdut.gn2)=0 v(xdut.xmode.seen)={vstart} v(xdut.xmode.seenb)=0

.include start_eoc.spice
