* scaled from dbd_wire.spice by unit count (g2_0 0.4 fF, cut 0.1 fF a unit), each inner node one unit's middle contact without a strap
cg1_0 g1_0 VSS 3.1f
cg1_1 g1_1 VSS 3.1f
cg1_2 g1_2 VSS 3.0f
cg1_3 g1_3 VSS 3.1f
cg1_4 g1_4 VSS 3.1f
cg2_0 g2_0 VSS 11.5f
cg2_1 g2_1 VSS 9.0f
cg2_2 g2_2 VSS 8.3f
cg2_3 g2_3 VSS 8.6f
cg2_4 g2_4 VSS 10.0f
ctrip trip VSS 2.3f
ctripb tripb VSS 3.6f
ccut cut VSS 5.1f
cz0 z0 VSS 0.1f
cz1 z1 VSS 0.1f
cz2 z2 VSS 0.1f
cz3 z3 VSS 0.1f
cz4 z4 VSS 0.1f
cz5 z5 VSS 0.1f
cz6 z6 VSS 0.1f
cz7 z7 VSS 0.1f
cz8 z8 VSS 0.1f
cz9 z9 VSS 0.1f
cz10 z10 VSS 0.1f
cz11 z11 VSS 0.1f
cz12 z12 VSS 0.1f
cz13 z13 VSS 0.1f
cz14 z14 VSS 0.1f
cz15 z15 VSS 0.1f
