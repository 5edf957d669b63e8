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
order 0 4 3 0 1 4 0 2 0 3 4 0 2 0 4 1 0 3 4 0 of the branch that gates their
pass gate, mirrored about the centre of the row. The base branch, IADJ1 and
IADJ2 come in mirrored pairs and have the centre as their centroid; IADJ3 and
IADJ4 have three and five units and share the middle pair, so their centroids
lie 0.2 um left and 0.12 um right of it. ``z`` is one straight metal 1 wire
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
WLSUM to SAE_RAW, ps              480.9     745.7     353.6
================================  ========  ========  ========

The row holds the trip between 150 and 550 ps. It was set for the earlier
driver, whose trip inverter drove SAE_RAW directly from a strong pull-up. The
present trip passes two buffer stages, and the driver is sized for the race
with the lead built of copies of the fixed gates, so the trip at ss_cold lies
above the row's limit. The row is kept as it stands and listed in
``signoff/pending``. The core's bounding box is 44.8 by 44.1 um
(``rcore.area_um2`` 1976.8). Its extraction holds 15.6 fF on the dummy
bitline, 7.3 fF on ``z`` (2.4 fF of it to ``g2_0``), 8.7 fF on ``g2_0``,
12.2 fF on ``WLSUM``, 2.0 fF on ``trip`` and 4.7 fF on ``tripb``, read from
``signoff extract`` on the layout of commit f7258d4, before the pull-down was
widened from 1.1 to 1.35 um. The lead in ``ctrl`` carries the ``trip`` and
``tripb`` wire on its copies, and the path-B cores carry these values as
estimates. The trip figures are from ``signoff run signoff/rcore.toml`` in the
sign-off run named in the README, where DRC had no marker and LVS matched.
Antenna and density rules were not run.

A planted fault (``tests/faults/rcore_bitline_via.patch``) leaves out the via
from one bitline contact of the drawn cell to the metal 2 bitline, so that no
cell reaches the dummy bitline. LVS must fail on it.
