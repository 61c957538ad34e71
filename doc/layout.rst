Active diode layout
===================

The active diode is drawn by ``layout/active_diode.tcl`` in Magic from the kit's generators. Every
device group is placed at coordinates written in the script, and every net is drawn as its own
wire, so the drawing changes only where the script is edited. The device table follows
``cells/active_diode.spice`` device for device, and ``tests/test_layout_table.py`` fails when the
two differ. A new device takes its line in the table and its name in a row of the floorplan, and a
new net takes a lane number in its band.

Floorplan
---------

The power NMOS sits at the bottom with its AC bus above it and its GND bus below it. Above the AC
bus four bands stack upwards: the low-side driver, the comparator's output band, its input band
and its logic band. The passives sit in one row over the logic band, and the GND and VBAT trunks
run up the right edge on met4.

A band is a row whose gates face up, a channel and a row whose gates face down. Neighbouring bands
share the tap rail between them, so the rows alternate PMOS, NMOS, NMOS, PMOS and so on, and each
rail carries one supply. Source and drain strips on the row's supply drop on met1 to the rail, and
the rail runs on met1 to its trunk.

* The driver band holds the mux at the left, under the comparator's output gate, and the taper,
  split pre-driver and output stage to its right. GN runs along the driver's channel to a met4
  riser at the right edge, which also takes the switch's gate rail and reaches the gate sense.
* The output band holds, from the left, the output gate, the decision stage, the Z hold switch,
  the second stage and its tail, the minimum on-time chain and the gate sense. The second stage
  lies under the first stage's loads, so RA and RB drop straight down on their risers.
* The input band holds the body detector, the offset current and its switch, the diode loads and
  the limiters in its PMOS row, and the cascodes, the input pair and the bias diodes in its NMOS
  row. The cascodes lie over the diode loads.
* The logic band holds the turn-on filter's logic at the left, under the filter's capacitor and
  resistor, then the AC interlock and AC-commutated inverters, the clear and power-on reset gates,
  the input bias diodes and the reset gate. The offset and hard-off latches and SETOFF sit at the
  right, near the GNS riser.

The passives row holds the 0.58 pF turn-on filter capacitor (XCON), its 23 kOhm poly resistor
(XRON, in its own guard ring) and the 0.8 pF MIM capacitor on the input bias (XCVG). Each top plate
and each resistor end meets a riser from its lanes, and the bottom plates lie on one met3 bar that
runs to the GND trunk.

Wiring
------

Every terminal that is not on its row's supply rises on met2 from one via at the channel end of
its strip, or from its gate bar, to its net's met3 lane. A lane runs only between its outermost
columns, risers and trunk. Lanes are numbered by hand in the floorplan, and two nets share a
number only where their lanes leave met3 space between them. A net in several bands takes a met4
riser at an x given in the floorplan, with a via3 on its lane in each band.

The script stops with a message when a net has no lane, when two lanes on one number overlap,
when a column from the lower row would cross a lane from the upper row, when two risers overlap
and when a device is in no row or in two. A column from the lower row must end on a lower lane
than a column from the upper row at the same place.

The comparator's matched pairs (XMN1A/B, XMNCA/B, XMPDA/B, XMPLA/B, XMP2A/B and XMN2A/B) are
interleaved in the order A B B A repeated, with a dummy finger at each end. A device with an even
finger count is drawn in units of two fingers that share their drain strip, so its drain junction
is the netlist's. The odd pairs (the five-finger input devices and the one-finger mirror XMN2A/B)
are drawn one finger a unit. The dummies have every terminal on their body net and are dropped by
LVS.

The Kelvin sense leaves the switch on one AC stripe (stripe 7, below the left end of the input
pair), which rises on met4 past the AC bus. A via3 hands it to a met3 jog and a second via3 to the
comparator's AC riser. The planted fault ``tests/faults/missing_via.patch`` removes the first
via3, and LVS finds the comparator's AC input open.

=====  =====  ==============================================
Port   Layer  Label
=====  =====  ==============================================
AC     met5   bus above the switch
GND    met5   bus below the switch
GN     met2   gate rail at the right of the switch
VBAT   met4   trunk at the right edge
PH     met3   left end of its lane in the driver band
SEL    met3   left end of its lane in the driver band
FORCE  met3   left end of its lane in the driver band
IB     met3   left end of its lane in the output band
EN     met3   left end of its lane in the logic band
GNX    met3   left end of its lane in the logic band
=====  =====  ==============================================

Power NMOS
----------

The 4.9 mm switch is five subarrays of 98 fingers of 10 um, each in its own guard ring, whose
left side is tied by metal to the subarray's ground band. Source and drain strips alternate, with
sources at the ends. Each strip carries met1 and met2 with via1 along its whole length. Drain
strips drop through via2 into a met3 band over the upper half of the subarray, and source strips
into a band over the lower half. Fourteen stripes of met4 and met5, 4 um wide and alternately GND
and AC, cross all five subarrays, with via3 onto their own bands and via4 along their length. The
AC stripes end in a met5 bus above the switch and the GND stripes in one below it, and the ports
are labelled on these buses. The level above must connect along each bus. The gate bars run to a
1 um met2 rail at the right, which rises past the AC bus to the GN riser.

The straps are sized for the parked receiver under a strong field, 0.7 A peak and 0.5 A RMS,
against the kit's RMS current limits at 90 C (met1 and met2 6.1 mA/um, met3 and met4 14.9 mA/um,
met5 22.3 mA/um) and its per-via average limits, which we apply to the RMS current.

==============================  ================  ==============  =======
Conductor                       RMS current       Capacity        Margin
==============================  ================  ==============  =======
met2 strip, 0.32 um             1.0 mA            2.0 mA          2.0
via1 on one strip, 30 cuts      2.0 mA            8.7 mA          4.3
via2 into a band, 10 cuts       2.0 mA            4.8 mA          2.4
via3 at one crossing, 90 cuts   14 mA             43 mA           3.0
met4 and met5 stripe, 4 um      71 mA             149 mA          2.1
via4 on one stripe, 80 cuts     71 mA             199 mA          2.8
==============================  ================  ==============  =======

The extraction is capacitance only, so the switch resistance row (0.58 Ohm at ss_hot in the
sign-off run) leaves out the straps.

Wiring loads
------------

The extraction adds about 3.4 pF of wiring, of which 1.4 pF lies between AC and GND in the
switch's stripes and bands. The comparator's and driver's nets carry these loads (wiring and
coupling to every other net, from ``build/pex/active_diode.spice``, the merged extraction of the
layout of commit 0d100f0).

=====================  =======  =====================  =======
Net                    fF       Net                    fF
=====================  =======  =====================  =======
CA, CB                 23, 24   OUT                    21
RA, RB                 12, 16   DB                     19
Z                      9        E                      22
DA                     5        P                      71
T                      15       N                      39
T1                     7        BODY                   9
RAMP                   46       CHARGE                 11
SA, SB                 26, 20   DLY                    5
GNS                    36       GNLATE                 7
MINON                  17
=====================  =======  =====================  =======

Much of what is left lies in the devices' own strips, gate contacts and gate bars, and in lanes
that must span an interleaved array:

* SA and SB each run the full 85 um of the interleaved limiters, and SA couples 12 fF to IB through
  the limiters' gate bars and its lane beside IB.
* CA and CB run the 45 um of the interleaved input pair, and each couples 4 to 7 fF to VG along
  the input devices' 8 um strips.
* P and N are the gates of the 40-finger and 20-finger output devices, whose gate bars and contacts
  alone span 32 um and 16 um. P couples 31 fF to VBAT and 20 fF to GN.
* The kit's MIM cell counts the fringe between its plates as wiring, 26 fF in a bare 17 um by
  17 um capacitor, so RAMP (and VG, with 51 fF to GND) carries it.
* GNS reaches the body detector's pull-up switch in the input band and the latches in the logic
  band. About 9 fF of it lies in the field poly and gate contacts of the two long delay devices.

Every bench of ``signoff/belcoil.toml`` runs this extraction (the cell's layout key, on the merged
netlist of ``make pex``), so the sign-off run's turn-off figures are those of the drawn core. On
this drawing the adiode bench at 50 mA gives 6.9 ns of turn-off delay at tt, 8.0 ns at ss_cold and
8.1 ns at ss_hot, with 1.3, 2.2 and 2.3 ns of lateness, no more than 0.5% reverse charge, and 3.1
to 4.3 ns of lateness at three sigma of 30 samples (adiode, extracted, two-unit offset, run
outside CI). The first drawing took 11.9 ns at ss_cold.
