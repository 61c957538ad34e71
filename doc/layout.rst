Active diode layout
===================

The active diode is drawn by ``layout/active_diode.tcl`` in Magic from the kit's generators. Its
device table follows ``cells/active_diode.spice`` device for device, and ``tests/test_layout_table.py``
fails when the two differ, so a resized netlist is redrawn by editing the table and running
``make layout``.

Floorplan
---------

The power NMOS sits at the bottom, with the low-side driver's rows above it and then the
comparator's. Devices are placed in table order in bands, each an NMOS row with its PMOS row above.
The table lists the turn-off path first. The comparator's first band holds the turn-on filter, the
output gate, the decision stage, the second stage, the cascodes, the diode loads and the input pair,
and the driver is listed from its output stage down to the mux, so the mux sits just below the
comparator's output gate and the output stage next to the switch's gate rail. Every source, drain
and gate rises on met2 into a met3 channel over its row. The turn-off path's nets (CA, CB, RA, RB,
DA, T, Z, T1, OUT and BODY) take the lowest tracks of each channel, next to their devices, and the
other nets the tracks above. A net that leaves its row takes a met4 trunk placed near the middle of
its columns.

The passives sit in one row above the last channel: the 0.8 pF MIM capacitor on the input bias
(XCVG), the 0.58 pF turn-on filter capacitor (XCON) and the filter's 23 kOhm poly resistor (XRON,
sky130_fd_pr__res_high_po_0p35 from the kit's generator, straight and in its own guard ring). Their
trunks lie to the right of the row. A bottom plate reaches its trunk on met3 and a resistor end on
met2. A top plate rises on met4 and runs right at its own level. The leftmost plate runs highest and
its trunk lies furthest right, so that no plate run crosses another plate's riser or trunk.

The comparator's matched pairs (XMN1A/B, XMNCA/B, XMPDA/B, XMPLA/B, XMP2A/B and XMN2A/B) are
interleaved in the order A B B A repeated, with a dummy finger at each end. A device with an even
finger count is drawn in units of two fingers that share their drain strip, so its drain junction
is the netlist's. The odd pairs (the five-finger input devices and the one-finger mirror XMN2A/B) are
drawn one finger a unit. The dummies have every terminal on their body net and are dropped by LVS.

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
switch's stripes and bands. The turn-off path's nets carry these loads (wiring and coupling, from
the merged extraction):

=====================  =======  =====================  =======
Net                    fF       Net                    fF
=====================  =======  =====================  =======
CA, CB                 32, 37   OUT                    59
RA, RB                 32, 49   DB                     37
Z                      21       E                      34
DA                     14       P                      93
T                      23       N                      55
T1                     17       BODY                   23
RAMP                   94       CHARGE                 60
SA, SB                 35, 38
=====================  =======  =====================  =======

The pairs drawn in two-finger units have the netlist's drain junctions (XMNCB 2.32 um2). The
five-finger input pair is still drawn one finger a unit, so CA and CB carry about 1.7 times the
netlist's drain junction (XMN1B 11.6 um2 against 6.96). The limiters XMPLA/B, 97 um wide as a
pair in two-finger units, do not fit in the band of the diode loads and sit two bands higher, with
35 to 38 fF on SA and SB. These loads still hold the
comparator above its budget (see ``doc/failures.rst``).

The adiode bench at 50 mA gives these figures with the schematic and the extraction (the deck
that signoff writes, run at each corner on the layout of commit 4803438, and the same deck with the
schematic active diode and no port wiring). Every bench of ``signoff/belcoil.toml`` runs the
merged extraction (``make pex``), so the rows that the late turn-off misses fail there
(``doc/bench_times.rst`` names the run).

============  ========  ========  =========  =========  ========  ========  ========  ========
Figure        tt sch.   tt extr.  ss_cold    ss_cold    ss_hot    ss_hot    ff_hot    ff_hot
                                  sch.       extr.      sch.      extr.     sch.      extr.
============  ========  ========  =========  =========  ========  ========  ========  ========
delay_ns      5.48      9.89      6.69       11.87      6.52      11.55     4.33      7.93
late_ns       1.86      6.43      3.22       8.65       2.96      8.21      1.02      4.70
reverse_pct   0.44      4.46      1.01       6.35       0.88      5.84      0.13      2.96
vos_mv        12.75     12.19     10.16      9.42       14.66     13.75     14.24     13.92
idd_ua        73.24     74.18     51.05      51.70      68.86     69.80     127.77    129.05
pulse_faults  0         0         0          0          0         0         0         0
============  ========  ========  =========  =========  ========  ========  ========  ========

At 5 mA every corner gives no pulse fault, with the schematic and with the extraction.
