* a bench of the cells below
.include cells/top.spice
.include parts/link.spice
VSUP vbat 0 {vdd}
.end
