* Belcoil transmitting to a Belcoil-like receiver at k = 0.3
.include $ROOT/cells/belcoil.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VIN vbat vbat_pin 0

* HOST PINS
* MODE high, PD low, CLK a 6.78 MHz square wave with 2 ns edges, each pin
* with 1 pF of pad and line
VHIGH high 0 {vdd}
RMODE high mode 1k
VLOW low 0 0
RPD low pd 1k
VCLOCK clock 0 pulse(0 {vdd} 20n 2n 2n 71.75n 147.49n)
RCLK clock clk 100
CMODE mode 0 1p
CPD pd 0 1p
CCLK clk 0 1p
VREFERENCE reference 0 1.20
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

* CURRENT-LIMIT LATCH
* clear at the start, as MODE's rise from receive would leave it
.ic v(xdut.xmode.limit)=0

* PRIMARY
* the series coil of the link with no termination of its own
VTANK ac1 t1 0
RTANK t1 t2 0.35
LTANK t2 t3 560n
CTANK t3 ac2 1n

* RECEIVER
* The same series tank, loaded by the full-wave rectifier's equivalent input
* resistance into a 3.7 V battery, 8 / pi^2 times 3.7 V over the charge
* current. At 400 mA (7.5 Ohm) the link's fundamentals balance with a 4.2 V
* bridge, so the primary carries what a rectifier into the battery would draw.
* The kit's diodes and the transistor receiver are too slow for this run.
.param coupling=0.3
.param icharge=0.4
.param rload={8 / 3.14159265^2 * 3.7 / icharge}
KLINK LTANK LRX {coupling}
VRX 0 r1 0
LRX r1 r2 560n
CRX r2 r3 1n
RRX r3 r4 0.35
RLOAD r4 0 {rload}

VFREQ freq 0 6.78e6

* 0.75 us of settling, then 10 cycles, as in the tx bench
.options klu
.tran 1n 2.2249u 0 1n

.control
set num_threads=1
save i(vtank) i(vrx) v(vbat) v(xdut.xmode.limit)
run

* PEAK COIL CURRENTS over the whole run and the last 5 cycles (1.49 to 2.22 us)
let vlast = v(vbat)[length(v(vbat))-1]
let icoil = abs(i(vtank))
let irx = abs(i(vrx))
meas tran peak_all max icoil
meas tran peak_late max icoil from=1.4873u to=2.2249u
meas tran rx_late max irx from=1.4873u to=2.2249u
meas tran rx_mean avg irx from=1.4873u to=2.2249u

* TRIP: the current-limit latch over the whole run
meas tran limit_v max v(xdut.xmode.limit)

let tank_peak_all_ma = 1000 * peak_all
let tank_peak_ma = 1000 * peak_late
let rx_peak_ma = 1000 * rx_late
let load_ma = 1000 * rx_mean
echo "tank_peak_ma = $&tank_peak_ma"
echo "tank_peak_all_ma = $&tank_peak_all_ma"
echo "rx_peak_ma = $&rx_peak_ma"
echo "load_ma = $&load_ma"
echo "limit_v = $&limit_v"
.endc
.end
