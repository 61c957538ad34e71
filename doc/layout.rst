Active diode layout
===================

The active diode is drawn by ``layout/active_diode.tcl`` in Magic from the kit's generators. Its
device table follows ``cells/active_diode.spice`` device for device, and ``tests/test_layout_table.py``
fails when the two differ, so a resized netlist is redrawn by editing the table and running
``make layout``.

Floorplan
---------

The power NMOS sits at the bottom, with the low-side driver's rows above it and then the
comparator's. Devices are placed in table order in bands, each an NMOS row with its PMOS row above,
so that the devices of one function sit close together. Every source, drain and gate rises on met2
into a met3 channel over its row. A net that leaves its row takes a met4 trunk placed near the
middle of its columns. The 0.8 pF MIM capacitor on the input bias sits above the last channel.

The comparator's matched pairs (XMN1A/B, XMNCA/B, XMPDA/B, XMPLA/B, XMP2A/B and XMN2A/B) are drawn
one finger a device, in the order A B B A repeated, with a dummy finger at each end. The dummies have
every terminal on their body net and are dropped by LVS.

Power NMOS
----------

The 4.9 mm switch is five subarrays of 98 fingers of 10 um, each in its own guard ring, whose
left side is tied by metal to the subarray's ground band. Source and drain strips alternate, with
sources at the ends. Each strip carries met1 and met2 with via1 along
its whole length. Drain strips drop through via2 into a met3 band over the upper half of the
subarray, and source strips into a band over the lower half. Fourteen stripes of met4 and met5,
4 um wide and alternately AC and GND, cross all five subarrays, with via3 onto their own bands and
via4 along their length. The AC stripes end in a met5 bus above the switch and the GND stripes in
one below it, and the ports are labelled on these buses. The level above must connect along each
bus.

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

The extraction is capacitance only, so the switch resistance row (0.40 Ohm at tt, 0.58 Ohm at
ss_hot) leaves out the straps.

Wiring loads
------------

The extraction adds about 3.9 pF of wiring, of which 1.4 pF lies between AC and GND in the
switch's stripes and bands. The comparator's own nets carry 3 to 120 fF each, for example 41 fF
on each first-stage output (RA and RB), 28 fF on Z and 16 fF on the minimum on-time node (DLY).
These loads slow the comparator (see ``doc/failures.rst``).

The receive bench at tt (3.7 V, 50 mA) gives these figures with the schematic and with the merged
extraction (`signoff sim` on commit 803d375; the guard ring ties drawn since join only ground). Each run is one ngspice process on one thread, and its CPU time was read from the
process while it ran.

========================  =========  =========
Figure                    Schematic  Extracted
========================  =========  =========
charge_ma                 49.91      45.92
efficiency_pct            94.43      87.93
reverse_pct               3.06       12.98
battery_reverse_pct       3.35       15.67
pulse_faults              0          0
CPU time of one run (s)   241, 247   246
========================  =========  =========

The extracted run fails the bench's 5% check on the charge current, so its rows read as not
measured. The merge keeps the run at the schematic's speed; without it Magic's netlist adds 490
fingers to the receiver's 600 or so transistors.
