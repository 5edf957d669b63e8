* wire of the drawn replica core on the driver's own nets, summed from its extraction
cg1_0 g1_0 VSS 3.1f
cg1_1 g1_1 VSS 3.1f
cg1_2 g1_2 VSS 3.0f
cg1_3 g1_3 VSS 3.1f
cg1_4 g1_4 VSS 3.1f
cg2_0 g2_0 VSS 13.1f
cg2_1 g2_1 VSS 9.0f
cg2_2 g2_2 VSS 8.3f
cg2_3 g2_3 VSS 8.6f
cg2_4 g2_4 VSS 10.0f
cz z VSS 5.9f
ctrip trip VSS 2.3f
ctripb tripb VSS 3.6f
ccut cut VSS 5.5f
