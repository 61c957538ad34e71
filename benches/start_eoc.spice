* STARTING STATE OF THE END-OF-CHARGE LOGIC
* VREF has been present for longer than the validity filter's delay, so the filter
* and the validity logic start settled, with EOC low, and the run sees the VREF trip,
* not the coarse one. Without these the operating point at ff_hot failed gmin stepping
* and started on the coarse trip. vstart is the battery's voltage at t = 0.
.ic v(xdut.xeoc.filt)={vstart} v(xdut.xeoc.valid)={vstart} v(xdut.xeoc.validd)={vstart} v(xdut.xeoc.dly)={vstart}
.ic v(eoc)=0
