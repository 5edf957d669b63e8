Vicrep datasheet
================

Vicrep is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, in
SKY130 for the sensor hub of a wearable patch monitor. A read or write starts
on the rising edge of CLK and times itself. Sense-enable comes from a replica
bitline: a 16-cell dummy column discharged by a dummy bitline driver whose
pass-gate branches are unstacked and share one pull-down, so that its current
tracks a real cell's read current under mismatch. The static IADJ pins set the
driver's branch count for the supply band. In power-down a PMOS header gates
the periphery while the array and the output latches stay on VDD, and a
clockless sequencer raises RDY once a Schmitt-trigger detector has seen the
gated rail settle.

The macro runs from 1.62 to 1.98 V and from -20 to 85 C. Its own cells use
nfet_01v8 and pfet_01v8 only, with bit cells drawn under logic rules. The
sequencer is synthesised to sky130_fd_sc_hd.

Pins
----

==============  =====  ===================================================================
Pin             Dir    Function
==============  =====  ===================================================================
CLK             in     Rising edge starts an access when CEN is low and RDY was high
                       for the RDY to CLK setup
CEN             in     Chip enable, active low, sampled on CLK with RDY
WEN             in     Write enable, active low, registered on CLK
A[3:0]          in     Word address, registered on CLK
D[15:0]         in     Write data, registered on CLK
Q[15:0]         out    Read data, held until the next read and through power-down
PD              in     Power-down request, active high. It is also the sequencer's
                       reset and must be high while VDD ramps and for at least
                       5 ns after VDD has reached 1.62 V
RDY             out    High when the periphery is powered and accesses are accepted
IADJ[4:1]       in     Static replica-branch enables, tied for the supply band
                       (table below)
VDD, VSS        power  1.62 to 1.98 V. Array, output latches, header driver, detector
                       and sequencer stay on VDD
==============  =====  ===================================================================

Every input pin reaches the gated periphery on transistor gates only, so a pin
may sit at either level in power-down without drawing current.

Operation
---------

Read. With CEN low and RDY high, a rising CLK edge registers A, WEN and D and
sets the cycle flop. The control block raises PRE_N and releases the selected
row. The replica row, launched ahead of the real row by the fixed part of the
sense-enable path, drives WLSUM into the dummy bitline driver, which
discharges the dummy column. When the dummy bitline crosses the trip
inverter, SAE_RAW resets the cycle flop and one buffer stage fires SAE into
the 16 sense amplifiers. SAE_RAW also sets a latched wordline-off, so the
wordline falls soon after the trip. The output latches take the sensed data
and drive Q. Precharge returns only once a copy of a real row has fallen.

Write. The registered data drive the write drivers while WE is high. The
cycle ends on the replica trip plus a short extension in the control block,
sized so that the wordline flips a cell at fs_cold. The wordline falls before
WE ends and before precharge returns.

Power-down. PD high clamps every wordline low, freezes the output latches,
holds the control block idle, turns the header off and lets a weak clamp pull
the gated rail to VSS. Q keeps its last value.

Wake-up. PD low turns on the header's weak stage and then its main stage. The
gated rail charges through the precharge devices to the bitlines. A linear RC
filter on the rail feeds a Schmitt trigger whose rising threshold is at least
0.6 VDD, so that PGOOD rises after the rail has passed 95% of VDD. The
sequencer then drops ISO, and RDY rises once ISO has come back low from the
control block (ISO_FB). Once PD has been high for 5 ns after VDD reached
1.62 V (power-up, below), a PD pulse of any width returns RDY within the wake
time once PD falls.

Power-up. While the gated rail is down the control block does not drive
ISO_FB, which floats. After a fast power-up it sits at about 0.6 V and leaks
low slowly, and the sequencer's in-flight latch, which can power up set, is
cleared only once the sequencer reads ISO_FB low. PD must therefore stay high
for at least 5 ns after VDD has reached 1.62 V. In the power-up bench the
latch cleared within 1.92 ns at ss_cold and 0.58 ns at fs_cold in every one
of 24 samples (``make powerup-holds`` on the circuits of commit d512526, the
failure note on the power-up PD hold).

IADJ code per supply band
-------------------------

The IADJ pins are tied once for the band that the supply lies in. Each code
was chosen by the trim bench, which runs the split netlist at every driver
strength and picks the code whose split at SAE, and that of both neighbouring
codes, lies between 10% of VDD and 300 mV (raised to 218 to 356 mV at ss,
1.62 V, -20 C for the split row's three sigma, from its sigma of 39.4 mV in
the 50 samples of the run on commit 163ff2a). The driver's base branch has
twelve cell-sized units and IADJ1 to IADJ4 add one, two, two and three.

=========  ===============  =========  ===============================
Band       Supply           IADJ4..1   Corners that chose it
=========  ===============  =========  ===============================
low        1.62 to 1.74 V   0111       ss_cold, sf_hot, fs_cold
mid        1.74 to 1.86 V   0111       tt
high       1.86 to 1.98 V   0111       ff_hot
=========  ===============  =========  ===============================

The trim bench's split at SAE in mV at each strength, with the band's code in
bold and its room in the window (the clean-clone CI run of commit 53c754b):

=========  ======  ======  ======  =========  ======  ========
Corner     0000    0001    0011    0111       1111    Room, mV
=========  ======  ======  ======  =========  ======  ========
tt         452     362     279     **229**    189     9.4
ss_cold    539     442     350     **290**    241     5.8
ff_hot     436     353     279     **236**    202     4.3
sf_hot     492     386     291     **238**    197     8.6
fs_cold    411     335     262     **214**    174     11.8
=========  ======  ======  ======  =========  ======  ========

One step of IADJ moves the split by 97.5, 91.5, 60.3 and 49.6 mV at ss_cold
and by 90.4, 82.5, 50.4 and 39.6 mV at tt.

The codes hold the window with room both ways at the five sign-off corners and
at ff with 1.62 V and 85 C, but not at ss with 1.98 V and -20 C, ss with 1.74 V
and -20 C or ff with 1.98 V and -20 C, where the weaker neighbour 0011 leaves
319.8, 334.8 and 303.4 mV, over 300 mV (``make crossings`` on the circuits of
commit d512526, the crossings record). These are listed as open.

Figures
-------

The figures below come from ``bash .ci/run`` in a clean clone of commit
725aa0b (the run named in the README), whose figures are those of the run of
commit 53c754b on the same circuits wherever both were compared, unless a row
or paragraph names another run; the register rows and the plots are from
earlier commits, as named there.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ff_hot (1.98 V,
85 C), sf_hot (sf, 1.62 V, 85 C) and fs_cold (fs, 1.62 V, -20 C); in this kit
sf is fast nfet and slow pfet. Macro figures are transistor simulations of the
whole macro with the drawn replica core extracted (capacitance only) and every
other block from its schematic with estimated wire loads. The benches feed the
inputs through sky130_fd_sc_hd__buf_2 cells with 100 ps source edges and load
each Q with a buf_2 input and 10 fF.

Timing
~~~~~~

Access is CLK rising to the slowest Q bit at 50% of VDD in the read bench,
whose last three reads change every Q bit. The cycle, setup and hold rows
state what the benches ran and the register characterisation measured.

====================================  ======  =======  ======  ======  =======  ================================
Figure                                tt      ss_cold  ff_hot  sf_hot  fs_cold  Source and run
====================================  ======  =======  ======  ======  =======  ================================
Read access, ns (limit 5)             1.56    2.26     1.20    1.93    1.87     extracted core, read bench
Model access, ns                      1.54    2.27     1.20    1.94    1.87     model, model bench
Cycle run at every corner, ns         7       7        7       7       7        read bench, 64 of 64 bits
Cycle run at tt, ns                   4                                         checker, 512 of 512 bits
Register setup, ps                    147     261      93      204     155      dff alone, ``dff_char``
Register hold, ps                     -43     -61      -33     -43     -59      dff alone, ``dff_char``
Register CLK to Q, ps                 232     360      173     273     285      dff alone, ``dff_char``
RDY to first CLK in the bench, ns     0.25    0.39     0.16    0.31    0.32     read bench
====================================  ======  =======  ======  ======  =======  ================================

The register rows come from ``signoff sim benches/dff_char.toml dff_char
--corner CORNER`` on commit 8f256da, one flop driven by a sky130_fd_sc_hd__buf_2,
and include none of the pin wiring. At the pins the local clock buffer delays
every register's clock by its own CLK to CLKL delay (164, 111 and 88 ps at
ss_cold, tt and ff_hot, from runs made while the buffer was sized and not
repeated in CI), so
setup at the pin is shorter and hold longer by that much. A and D must be
stable from 0.3 ns before to 0.2 ns after the CLK edge at the pin, and the
benches change them half a period before the edge.

PD may rise only after the last cycle has ended. The slowest write, one that
flips every cell of its word, ends 2.901 ns after CLK at ss_cold (BUSY falling,
after WE, in the write-busy bench at the five corners; ``make crossings`` on
the circuits of commit d512526, the crossings record), so the PD setup after
CLK of a write is 3.5 ns. PD at that setup, after such a write, was run at
ss_cold and fs_cold, and the word read back after the wake. A read ends sooner,
on SAE without the write's extension.
After RDY rises, the first CLK may come 1 ns later. The read bench launches
its first read after a wake-up from RDY through a kit delay cell, 0.16 to
0.39 ns after RDY, and reads the word correctly at every corner.

The CLK pin drives only the input stage of the local clock buffer. The read
bench measures the charge into the pin over a rising edge and prints 4.1, 4.7,
5.1, 4.8 and 4.2 fF at tt, ss_cold, ff_hot, sf_hot and fs_cold, with 2 fF of
pin wire in the schematic.

Power, retention and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================================  ======  =======  ======  ======  =======
Figure                                      tt      ss_cold  ff_hot  sf_hot  fs_cold
==========================================  ======  =======  ======  ======  =======
Power at 50 MHz, writes and reads, uW       372.9
Retention current, VDD and every pin, uA                     0.210
Array read back after power-down, bits                       256
Wake-up, PD falling to RDY, ns (limit 20)   4.06    5.78     3.08    4.56    4.63
Gated rail at RDY, % of VDD                 99.97   99.99    99.94   99.97   99.98
First read after wake-up, bits              16      16       16      16      16
Gated rail as PD falls, mV                  1.9     1.9      1.4     2.8     1.9
Peak VDD current in wake-up, mA             8.8     5.1      13.2    6.0     6.6
Gated-rail drop during reads, % of VDD      1.8     1.7      2.1     1.9     1.6
Model wake-up from power-up, ns             3.96    5.72     3.07    4.54    4.56
Power-up wake, PD 5 ns after VDD, ns                5.96                     4.71
Power-up first read, bits                           16                       16
Power-up in-flight latch at PD fall, %              0.046                    0.022
Power-up wake, PD 3 ns after VDD, ns                5.87
==========================================  ======  =======  ======  ======  =======

The power-up rows take the slowest wake-up, and the highest in-flight latch
level as a share of VDD, of 8 samples at each corner after a supply step with
PD high. The 3 ns row lies below the minimum PD time and is printed only.

Power is measured at the macro's VDD pin over four cycles of the power bench
(``benches/power.seq``). It misses the specification's 200 uW, and the
failure note on power over the limit gives the split by block. Retention is
taken with every input pin but PD held high, after the clamp has collapsed the
gated rail, and counts the VDD pin and every input pin together. Every figure
of this table is a transistor simulation with the extracted core except the
model's wake-up.

Cell, sense amplifier and logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================================  ======  =======  ======  ======  =======  =========
Figure                                          tt      ss_cold  ff_hot  sf_hot  fs_cold  Netlist
==============================================  ======  =======  ======  ======  =======  =========
Read noise margin, mV (limit 130)               344     366      279     240     397      schematic
Sense-amplifier offset sigma, 50 samples, mV    6.30                                      schematic
Wordline 10% to precharge, ps (own row)         85      161      56      117     114      extracted
SAE_RAW to wordline at 10%, ps                  251     355      201     306     308      extracted
Band code's room in the split window, mV        9.4     5.8      4.3     8.6      11.8     extracted
==============================================  ======  =======  ======  ======  =======  =========

The sequencer's Icarus bench and reset test made 5620 checks with no failure,
on the RTL and on the synthesised netlist. After the stock OpenROAD flow on
sky130hd the sequencer routed with no violation, with a worst setup slack of
0.188 ns at the slow corner and a worst hold slack of 0.232 ns at the fast
corner, each with a 5% derate.

Read race margin
~~~~~~~~~~~~~~~~

The race margin row reads B - A from the split row's 50 samples at ss_cold:
the split netlist (CLK through the registers, the control block, a
predecoder, the replica row and a fully loaded real row, the extracted core,
one column and the SAE stage with 15 more sense-amplifier loads) with the
kit's mismatch models and signoff's seeds. Path A is CLK to a 10% VDD split
on the selected column and path B is CLK to SAE. The other figures below
follow A Novel Dummy Bitline Driver for Read Margin Improvement in an eSRAM,
Section 2, Section 4 and Appendix A, from ``python3 -m vicrep.margin`` on a
table of the same samples' path A and path B, written from the CI run's logs.

==================================================  =============  =============
Figure, 50 samples                                  ss_cold        fs, 1.98 V,
                                                                   85 C
==================================================  =============  =============
Path A mean and sigma, ps                           1704.1, 11.5   1027.9, 5.3
Path B mean and sigma, ps                           1740.2, 7.8    1028.2, 3.0
Correlation of A and B                              0.46           0.35
Mean margin mu_D, ps                                36.1           0.3
Sigma of the difference sigma_D, ps                 10.5           5.1
Margin for 3-sigma yield, 3 sigma_D, ps             31.4           15.3
Mean margin less 3 sigma_D, ps (own row, min 0)     4.8 (met)      -15.0
Probability of meeting the race (equation 2)        0.999874       0.526
Criterion mu_A mu_B / (mu_B - mu_A)^2               2270           9175171
Split at SAE, mean and sigma, mV                    288.6, 41.7    200.5, 23.5
Split at SAE, mean minus 3 sigma, mV (limit 100)    163.5 (met)    130.1 (met)
==================================================  =============  =============

The criterion over supply and temperature at every process corner, from the
split deck without mismatch at 60 points (``make critical-point`` on the
circuits of commit d512526, the crossings record), is largest at fs with
1.98 V and 85 C (2426420, B - A 0.7 ps), and ss_cold's is the smallest of the
60 (2135). The race is won in the mean at all 60 points. The sign-off
configuration's own split row at that point, ``split_critical``, is met
(second column), but no row judges the race's own margin there: its mean
margin is 0.3 ps, and the margin module gives a probability of 0.526 that the
race is met. The same statistic is -8.5 ps at ff with 1.62 V and 85 C
(split 119.2 mV, own row met) and -4.1 ps at sf_hot (134.7 mV, own row met).
The lead's copies of path B's gates scale with process unlike their originals
(the pending list), which is what leaves the critical point at fs.

Real-number model
~~~~~~~~~~~~~~~~~

``model/vicrep_model.sv`` is a real-number SystemVerilog model of access
time, bitline split and wake-up. The model bench simulates the blocks at the
corner it runs in (the trip inverter, the core's driver and dummy bitline,
the column, the gate segments of both paths, the header, the gated rail's
load, the detector and the wake path), runs the model in Icarus Verilog with
those figures, and runs the macro for two writes and two reads. With m the
driver's current in cell currents:

============ =================================================================
Figure       Equation
============ =================================================================
t_DBL        C_DBL (VDD - V_trip) / (m I_cell)
t_SAE        t_CLK-BUSY + t_lead + t_driver + t_DBL + t_trip + t_SAE stage
t_access     t_SAE + the larger of t_sense + t_dout over the two Q edges
split        I_cell (t_SAE - t_WL) / C_BL, t_WL = t_CLK-BUSY + t_wordline
t_wake       t_sleep + t_rail + t_filter + t_detect + t_ISO-RDY
============ =================================================================

==================================  ======  =======  ======  ======  =======
Figure                              tt      ss_cold  ff_hot  sf_hot  fs_cold
==================================  ======  =======  ======  ======  =======
Model access, ns                    1.541   2.268    1.199   1.941   1.867
Macro access in the model bench     1.540   2.256    1.206   1.921   1.866
Access error, % (limit 10)          0.07    0.56     0.63    1.01    0.04
Model split at SAE, mV              282     370      298     339     266
Cell read current I_cell, uA        118.0   76.2     163.2   101.8   78.7
Bitline capacitance C_BL, fF        24.6    25.0     24.4    24.3    25.1
Driver strength m, cell currents    18.78   18.54    18.83   18.68   18.79
Dummy bitline C_DBL, fF             50.9    48.0     52.6    48.8    51.6
Trip threshold V_trip, mV           885     755      1032    780     828
Schmitt rising threshold, mV        1360    1258     1432    1186    1282
==================================  ======  =======  ======  ======  =======

The model is within 1.01% of the macro at every corner, high at tt, ss_cold,
sf_hot and fs_cold and low at ff_hot. The model bench takes each segment from
transistor decks of the same read path that the macro runs, so the row shows
that the model's equations add the segments up as the macro does, not that the
segments were predicted. The planted fault with the
bitcell pass gates at 0.25 um moves the model's split at tt from 249 to 179 mV
(I_cell 118 to 107 uA, one ``signoff sim`` run of the model bench on a patched
copy of commit e8c9745), and its access by 0.5%.

Area
~~~~

The drawn replica core is 56.0 by 44.1 um, 2471 um2 (``rcore.area_um2``).
The rest of the macro is not drawn. ``make area`` estimates it from the
netlists: every bitcell at the drawn cell's 5.6 by 1.21 um, every other
transistor at the drawn core's periphery density (22.5 um2 a transistor,
the core's area outside its column over its devices outside its cells), and
the sequencer's kit cells at their Liberty area (on the tree of commit
53c754b).

===========  ===========  ========  =========  ======
Block        Transistors  Bitcells  Kit cells  um2
===========  ===========  ========  =========  ======
clock        4                                 90
registers    630                               14176
ctrl         147                               3308
decoder      276                               6210
array        1968         256                  11455
replica      201          16                   2471
dout         256                               5760
header       24                                540
detector     11                                248
sequencer                           13         96
macro        3517         272       13         44353
===========  ===========  ========  =========  ======

The periphery density is that of a core laid out with a routing channel
between each device row, so the estimate of about 0.044 mm2 is an upper bound
for a macro drawn the same way rather than a floorplan.

Plots
-----

The waveform plots and the histogram were written on earlier trees and not
again for this landing: the two waveforms on commit 5d42647, before the replica
tracking was rebuilt, so they show the old driver and lead, and the histogram
on commit 6e783e9, from the margin bench's samples at ss_cold there. The
layout plot is of the core named in the README's run.

The read below is the last read of ``benches/waves.sp`` at tt, word 1 after
a wake-up, whose cell on column 0 holds 1, so BLB falls and Q0 rises. The
dummy bitline falls from WLSUM, SAE follows its trip, and the wordline falls
soon after SAE.

.. image:: read_waveform.png
   :width: 600

The wake-up of the same run starts from a gated rail that the clamp has
collapsed during 25 ns of power-down. The dashed line is 95% of VDD.

.. image:: wake_waveform.png
   :width: 600

Path A (CLK to a 10% split on the selected column) and path B (CLK to SAE) of
the margin bench's 50 samples at ss_cold:

.. image:: path_histogram.png
   :width: 600

The drawn replica core, 56.0 by 44.1 um:

.. image:: rcore_layout.png
   :width: 500

``make plots`` writes all four (``vicrep/plots.py`` from the waveform run and
the margin bench's samples, ``layout/plot.py`` from the GDS).
