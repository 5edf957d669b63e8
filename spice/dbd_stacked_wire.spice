* the proposed driver's gate wire; the stacked branches have no shared node z
cg1_0 g1_0 VSS 2f
cg1_1 g1_1 VSS 2f
cg1_2 g1_2 VSS 2f
cg1_3 g1_3 VSS 2f
cg1_4 g1_4 VSS 2f
cg2_0 g2_0 VSS 8.7f
ctrip trip VSS 2f
ctripb tripb VSS 4.7f
