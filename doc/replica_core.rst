Replica core layout
===================

The replica core holds the dummy bitline driver, the 16-cell dummy column, the
column's precharge, one sense amplifier and the drains of an idle write driver,
so that the dummy bitline carries the load of a real column. It is the one
drawn cell of the macro. ``layout/rcore.tcl`` draws it in Magic on the sky130A
technology by painting each device and straight wire from a few short
procedures, and ``make layout`` writes ``build/layout/rcore.gds`` and the LVS
netlist ``build/lvs/rcore.spice``. No GDS or extraction is kept in the
repository.

.. image:: rcore_layout.png
   :width: 600

The plot is written by ``make plots`` (``layout/plot.py``, KLayout's layer
properties of the kit) from the GDS of the build.

Floorplan
---------

The dummy column stands at the top, 16 rows of one drawn bitcell of 5.6 by
1.21 um, every other row mirrored so that neighbours share their bitline and
supply contacts. The cell's wordline is tied to VSS inside it. The bitlines run
straight down the column in metal 2, and a strap at each end of the column
holds the well taps on VDD and the substrate taps on VSS.

Below the column, four device rows alternate with five routing channels over
ten column pitches (56.0 um). From the top: the pfets of the sense amplifier,
the precharge, the trip inverter, its buffer, the SAE_RAW driver and the
cut-off inverter on VVDD; the sense amplifier's nfets, the write-driver drains
and the nfets of those stages; the pfets of the driver's gates g1 and g2; and
the nfets of g1 and g2 with the row of the driver's pass and pull-down units.
The units and the reset of ``z`` take the five middle pitches, from below the
column rightwards. The base branch's gates stand in the pitch left of them,
IADJ1 and IADJ2 further left, and IADJ3 and IADJ4 in the two pitches on the
right. The SAE_RAW driver is drawn as two gates of half its width each about a
shared SAE_RAW contact, and the cut-off inverter stands to its right beyond a
pair of taps. Each device terminal reaches one metal 2 track of its channel by a
straight metal 1 stub, and metal 3 joins the tracks of one net between
channels; the metal 3 line of ``dbl`` runs from the column's bitline down to a
metal 2 line of its own along the units, and that of ``cut`` from the cut-off
inverter's channel down to the channel over the right end of the unit row. The array's pfets sit
in an nwell on VDD and every other pfet in wells on VVDD. The core's bounding
box is 56.0 by 44.1 um: the row of twenty units made it two pitches wider than
the eleven-unit driver's 44.8 um, at the same height.

Matching
--------

The driver's pass and pull-down devices are twenty identical units in one row,
at a pitch of 1.2 um. Each unit is the bitcell's access and pull-down strip: a
0.42/0.15 pass gate and a 0.64/0.15 pull-down in one diffusion, with ``dbl`` at
the bottom, ``z`` between the gates and VSS at the top. The units stand in the
order 0 4 0 3 0 0 2 0 0 1 4 0 0 2 0 0 3 0 4 0 of the branch that gates their
pass gate: twelve on the base branch, one on IADJ1, two each on IADJ2 and
IADJ3 and three on IADJ4. The row is mirrored about its centre but for the
middle pair, so the base branch, IADJ2 and IADJ3 have the centre as their
centroid, IADJ1's single unit lies 0.6 um left of it and IADJ4's centroid
0.2 um right. ``z`` is one straight metal 1 wire
over the units' middle contacts and the reset's drain, VSS a second one over
their top contacts, and ``dbl`` one straight metal 2 line over their bottom
contacts. The pull-down gates are one poly line on ``cut``, contacted at the
right end of the row, and dummy poly continues the pass-gate row at both ends.
The trip inverter sits directly under its buffer in one strip of each row, so
that ``dbl``, ``trip`` and ``tripb`` each cross the channel as one straight
metal 1 line; ``trip`` joins the buffer's gate to the inverter's drain inside
each strip and has no track. The two halves of the sense amplifier are mirror
images about its centre with one orientation for each pair, and dummy poly
stands outside them.

Sign-off
--------

``signoff/rcore.toml`` judges the drawn core at tt, ss_cold and ff_hot: the
kit's KLayout DRC deck and Magic's rules, LVS by Magic and Netgen, extraction of
capacitance only, and the core's own row, the delay from WLSUM rising to
SAE_RAW rising with the band's IADJ code (``benches/rcore_trip.sp``). The LVS
netlist is the core's level and its leaf cells without the estimated wire loads
of the schematics, which the extraction replaces. The macro's benches simulate
the extracted netlist in place of ``spice/rcore.spice`` (the layout key of
``rcore`` in ``signoff/vicrep.toml``).

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
WLSUM to SAE_RAW, ps              319.1     517.5     229.9
================================  ========  ========  ========

The row holds the trip between 150 and 550 ps, and the twenty-unit driver
meets it at all three corners. The core's bounding box is 56.0 by 44.1 um
(``rcore.area_um2`` 2471), and its extraction holds 207 fF of wiring in all
(``rcore.wiring_fF``). The driver's inner nets carry 3.0 to 3.1 fF on each g1
net, 13.1 fF on ``g2_0``, 8.3 to 10.0 fF on ``g2_1`` to ``g2_4``, 5.9 fF on
``z``, 5.5 fF on ``cut``, 2.3 fF on ``trip`` and 3.6 fF on ``tripb``
(``spice/dbd_wire.spice``, summed from the extraction of commit e8b0dfe's layout, before the trip inverter and the unit order were last changed), and the dummy bitline
20.8 fF and WLSUM 13.0 fF, which the path-B cores carry as wire. The figures
are from ``signoff run signoff/rcore.toml`` in the clean-clone CI run of
commit 53c754b, the same as on commit 352c9c6's tree: DRC had no marker, LVS
matched 201 devices and 10 ports, the planted layout fault was caught, and the
configuration ended in SIGNOFF PASS.
Antenna and density rules were not run.

A planted fault (``tests/faults/rcore_bitline_via.patch``) leaves out the via
from one bitline contact of the drawn cell to the metal 2 bitline, so that no
cell reaches the dummy bitline. LVS must fail on it.
